"""Makefile runs in a copy of the project."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from opwor import template as slice_template

ROOT = Path(__file__).resolve().parent.parent
VENV = ROOT / "build" / "venv"
SOURCES = ["Makefile", "requirements.txt", "opwor", "cells", "template", "signoff", "benches"]
TAP = "opwor_tap_1"
DOMINO = "opwor_domino_or8_1"
CELLS = ["opwor_tap_1", "opwor_domino_or8_1", "opwor_pseudo_nor8_1", "opwor_hit_latch_1", "opwor_count_bit_1"]

# made later than the layout, planted to see that a failed layout removes them
LATER = ["build/extracted/{cell}.spice", "build/char/tt/{cell}.json", "build/char/ss/{cell}.json",
         "build/lib/opwor_typ_1p20V_25C.lib", "build/verilog/{cell}.v"]


def interpreter():
    """The PYTHON_EXE that made build/venv, from its stamp."""
    stamp = VENV / "interpreter"
    assert stamp.is_file(), f"{stamp} is missing: run make venv first"
    return stamp.read_text().split()[0]


def copy_project(tmp_path, names=SOURCES):
    """The project's sources in a folder of their own, timestamps kept so that make sees the same ages."""
    copy = tmp_path / "project"
    copy.mkdir()
    for name in names:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    print(f"make: project copied to {copy}")
    return copy


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path)


def make(folder, *words, venv=None):
    """Run make in folder; with venv, the built venv of the project stands in and must be current."""
    command = ["make", "--no-print-directory", "-C", str(folder)]
    if venv:
        command += [f"VENV={venv}", f"PYTHON_EXE={interpreter()}"]

        # Refuse to go on if make would rebuild the shared venv.
        current = subprocess.run(command + ["-q", f"{venv}/done"], capture_output=True, text=True)
        assert current.returncode == 0, f"{venv} is not current for {folder}: run make venv first"
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(command + list(words), capture_output=True, text=True, env=environment, timeout=600)
    print(f"make {' '.join(words)}: exit {result.returncode}")
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    return result


def messages(result, word):
    return [line for line in (result.stdout + result.stderr).splitlines() if word in line]


def stage_rows(folder):
    lines = (folder / "build" / "stages.tsv").read_text().splitlines()
    return [line.split("\t")[0] for line in lines if not line.startswith("#")]


# CELL

def test_empty_cell_named(project):
    result = make(project, "-n", "gds", "CELL=")
    assert result.returncode != 0
    assert messages(result, "CELL is empty")
    assert not messages(result, "arguments are required")


def test_unknown_cell_named(project):
    result = make(project, "-n", "gds", "CELL=nokit_cell_1")
    assert result.returncode != 0
    assert messages(result, "CELL names nokit_cell_1")


def test_extract_takes_cell(project):
    result = make(project, "-n", "extract", f"CELL={TAP}")
    assert result.returncode == 0
    assert messages(result, f"signoff extract signoff/opwor.toml {TAP}")
    assert messages(result, f"-m opwor.layout {TAP}")


@pytest.mark.parametrize("target", ["char", "test", "check"])
def test_later_targets_take_every_cell(project, target):
    result = make(project, "-n", target, f"CELL={TAP}")
    assert result.returncode == 0
    everything = " ".join(CELLS)
    assert messages(result, f"-m opwor.layout {everything}")
    assert messages(result, f"signoff extract signoff/opwor.toml {everything}")
    assert messages(result, f"-m opwor.char {everything}")


# venv

@pytest.mark.parametrize("stamp, rebuilt", [("nokit-python /nokit 3.11.7", True), (None, False)])
def test_venv_follows_interpreter(project, stamp, rebuilt):
    venv = project / "build" / "venv"
    venv.mkdir(parents=True)
    (venv / "interpreter").write_text(stamp + "\n" if stamp else (VENV / "interpreter").read_text())
    (venv / "done").touch()
    result = make(project, "-n", "venv", f"PYTHON_EXE={interpreter()}")
    assert result.returncode == 0
    assert bool(messages(result, "-m venv")) == rebuilt


# stage log

def test_stage_log_holds_one_run(project):
    assert make(project, "gds", f"CELL={TAP}", venv=VENV).returncode == 0
    assert make(project, "gds", f"CELL={TAP}", venv=VENV).returncode == 0
    assert stage_rows(project) == ["layouts"]
    assert make(project, "lef", f"CELL={TAP}", venv=VENV).returncode == 0
    assert stage_rows(project) == ["layouts", "lef"]


# failed builds

def plant_later(project, cells):
    """Files as an earlier, complete run would have left them."""
    planted = []
    for cell in cells:
        for pattern in LATER:
            path = project / pattern.format(cell=cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("earlier run\n")
            planted.append(path)
    return planted


def test_garbled_template_leaves_nothing(project):
    built = [project / "build/gds" / f"{TAP}.gds", project / "build/lef" / f"{TAP}.lef",
             project / "build/lef/opwor_sites.lef"]
    assert make(project, "lef", f"CELL={TAP}", venv=VENV).returncode == 0
    assert all(path.is_file() for path in built)
    planted = plant_later(project, [TAP])

    # garble the template and build again
    template = project / "template" / "slice.toml"
    template.write_text(template.read_text().replace("grid = ", "grid = = ", 1))
    result = make(project, "lef", f"CELL={TAP}", venv=VENV)
    assert result.returncode != 0
    assert messages(result, "template:")
    assert not messages(result, "Traceback")
    left = [str(path.relative_to(project)) for path in built + planted if path.exists()]
    assert not left, f"left after the failed build: {left}"


def edit_recipe(project, edit):
    """Apply edit(lines, index) to the domino's recipe, index being its build line; returns that index."""
    recipe = project / "cells" / DOMINO / "layout.py"
    lines = recipe.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("def build("))
    edit(lines, start)
    recipe.write_text("\n".join(lines) + "\n")
    return start


def test_syntax_error_in_recipe(project):
    assert make(project, "gds", f"CELL={TAP} {DOMINO}", venv=VENV).returncode == 0
    planted = plant_later(project, [TAP, DOMINO])

    # break one line of one recipe
    def garble(lines, index):
        lines[index] = lines[index].replace("def build(", "def build((")
    broken = edit_recipe(project, garble)

    # the failed step leaves no GDS, not even the good cell's
    result = make(project, "gds", f"CELL={TAP} {DOMINO}", venv=VENV)
    assert result.returncode != 0
    assert not messages(result, "Traceback")
    found = messages(result, f"cells/{DOMINO}/layout.py:{broken + 1}:")
    assert len(found) == 1, found
    gds = [project / "build/gds" / f"{cell}.gds" for cell in (TAP, DOMINO)]
    left = [str(path.relative_to(project)) for path in gds + planted if path.exists()]
    assert not left, f"left after the failed build: {left}"


def test_error_raised_in_recipe(project):
    start = edit_recipe(project, lambda lines, index: lines.insert(index + 1, "    raise ValueError('deliberate test fault')"))

    result = make(project, "gds", f"CELL={DOMINO}", venv=VENV)
    assert result.returncode != 0
    assert not messages(result, "Traceback")
    found = messages(result, f"cells/{DOMINO}/layout.py:{start + 2}: ValueError: deliberate test fault")
    assert len(found) == 1, found


def test_missing_schematic(project):
    assert make(project, "gds", f"CELL={DOMINO}", venv=VENV).returncode == 0
    schematic = project / "cells" / DOMINO / f"{DOMINO}.spice"
    schematic.unlink()

    result = make(project, "lef", f"CELL={DOMINO}", venv=VENV)
    assert result.returncode != 0
    assert not messages(result, "Traceback")
    found = messages(result, f"cells/{DOMINO}/{DOMINO}.spice is missing")
    assert len(found) == 1 and DOMINO + ":" in found[0], found
    assert not (project / "build/lef" / f"{DOMINO}.lef").exists()
    assert (project / "build/gds" / f"{DOMINO}.gds").is_file()


def test_missing_model(project):
    assert make(project, "gds", f"CELL={TAP}", venv=VENV).returncode == 0
    (project / "cells" / TAP / "model.v").unlink()

    result = make(project, "lef", f"CELL={TAP}", venv=VENV)
    assert result.returncode != 0
    assert not messages(result, "Traceback")
    assert len(messages(result, f"cells/{TAP}/model.v is missing")) == 1


def test_views_recipe_reads_signoff_list(project):
    result = make(project, "-n", "views")
    assert result.returncode == 0
    assert messages(result, "-m opwor.views.publish")
    assert not messages(result, "cp build/")


def test_template_message_same_for_lef(tmp_path):
    bad = tmp_path / "slice.toml"
    bad.write_text(slice_template.DEFAULT.read_text().replace("grid = ", "grid = = ", 1))
    messages_seen = []
    for module in ("opwor.layout", "opwor.views.lef"):
        result = subprocess.run([str(VENV / "bin" / "python"), "-m", module, TAP, "--out", str(tmp_path / module),
                                 "--template", str(bad)], cwd=ROOT, capture_output=True, text=True, timeout=120)
        print(f"{module}: exit {result.returncode}, {result.stderr.strip()}")
        assert result.returncode != 0
        assert "Traceback" not in result.stderr
        messages_seen.append(result.stderr.strip())
    assert messages_seen[0] == messages_seen[1]
    assert messages_seen[0].startswith("template:")


def test_lef_without_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([str(VENV / "bin" / "python"), "-m", "opwor.views.lef", TAP, "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)
    print(f"lef: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stderr.strip() == "lef: PDK_ROOT is not set"
    assert not any(tmp_path.iterdir())
