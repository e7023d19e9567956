"""Column block flow: timing script, stream script and the block stage."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from opwor import template as slice_template
from opwor.block.__main__ import BlockError, frame
from tests.extracted_run import write_case
from tests.test_make import SOURCES, VENV, copy_project, make, messages

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
DESIGN = "opwor_column_block"
CASES = ROOT / "tests" / "cases" / "block_flow"
CELLS = ["opwor_tap_1", "opwor_domino_or8_1", "opwor_pseudo_nor8_1", "opwor_hit_latch_1", "opwor_count_bit_1"]


def built(name):
    path = BLOCK / name
    assert path.is_file(), f"{path} is missing: run `make block` first"
    return path


def tech_lef():
    pdk = os.environ.get("PDK_ROOT", "")
    assert pdk, "PDK_ROOT is not set"
    return Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def timing(folder, sdc=None):
    """Run flow/timing.tcl on the block in folder, under the project's or another SDC."""
    environment = dict(os.environ, OPWOR_BLOCK_DIR=str(folder))
    if sdc:
        environment["OPWOR_BLOCK_SDC"] = str(sdc)
    result = subprocess.run(["openroad", "-no_init", "-exit", "flow/timing.tcl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith(("timing:", "Error"))]
    print(f"timing: exit {result.returncode}")
    print("\n".join(lines))
    return result


@pytest.fixture
def block_copy(tmp_path):
    """The routed block's database in a folder of its own."""
    shutil.copy2(built(f"{DESIGN}.odb"), tmp_path / f"{DESIGN}.odb")
    return tmp_path


def sdc_case(name):
    path = CASES / name
    assert path.is_file(), f"{path} is missing"
    return path


def path_points(path):
    return [line.split()[1:] for line in path.read_text().splitlines() if line.startswith("point ")]


def arrival(path):
    return float(next(line.split()[1] for line in path.read_text().splitlines() if line.startswith("arrival_ns ")))


# frame

def template_case(name, old, new):
    text = (ROOT / "template" / "slice.toml").read_text()
    assert text.count(old) == 1, f"{old!r} is not once in the template"
    return slice_template.load(write_case(CASES, name, text.replace(old, new).splitlines()))


def test_frame_follows_template():
    template = slice_template.load()
    text = frame(template)
    print(text)
    assert "set buses {PCLK CK RD HCLR_N RST_N EN_N}" in text
    assert "set bus_x {0.96 1.44 1.92 2.4 2.88 3.36}" in text
    assert "set spines {VDD {7.68 8.64} VSS {9.12 10.08}}" in text
    assert f"set slice_width {template.site('opwor_slice').width}" in text
    assert f"set rail_width {template.rail_width}" in text


def test_frame_refuses_metal3_bus():
    template = template_case("dbus_drawn.toml", 'x = 10.56\nwidth = 0.30\ndrawn = false',
                             'x = 10.56\nwidth = 0.30\ndrawn = true')
    with pytest.raises(BlockError, match="DBUS are drawn on other layers"):
        frame(template)


def test_frame_refuses_missing_spine():
    template = template_case("no_vss_spine.toml", '[[spine]]\nnet = "VSS"', '[[spine]]\nnet = "VDD"')
    with pytest.raises(BlockError, match="one Metal3 spine each of VDD and VSS"):
        frame(template)


# timing

def test_timing_reports_hit_path(block_copy):
    result = timing(block_copy)
    assert result.returncode == 0
    for corner in ["tt", "ss"]:
        points = path_points(block_copy / f"path_{corner}.txt")
        assert points[0][0].startswith("HIT") and points[-1][0] == "ANY_N"
        assert [edge for _, edge, _ in points] == ["rise", "rise", "rise", "rise", "fall", "fall"]

        # through one domino OR's input and output, then the NOR's
        instances, pins = zip(*(point[0].split("/") for point in points[1:-1]))
        assert instances[0] == instances[1] and instances[0].startswith("u_or")
        assert instances[2:] == ("u_nor", "u_nor")
        assert pins[0].startswith("A") and pins[2].startswith("A") and pins[1] == pins[3] == "Y"
        assert (block_copy / f"timing_{corner}.rpt").stat().st_size > 0
    assert arrival(block_copy / "path_ss.txt") > arrival(block_copy / "path_tt.txt") > 0


def test_timing_refuses_constant_pclk(block_copy):
    result = timing(block_copy, sdc_case("pclk_constant.sdc"))
    assert result.returncode != 0
    printed = result.stdout + result.stderr
    assert "72 unconstrained" in printed, "the nine domino ORs' 72 inputs lose their setup checks"
    assert "unconstrained endpoints: u_event/A0" in printed and " u_or7/A7" in printed
    assert not (block_copy / "path_tt.txt").exists()


def test_timing_refuses_unconstrained_output(block_copy):
    result = timing(block_copy, sdc_case("no_output_delay.sdc"))
    assert result.returncode != 0
    assert "unconstrained endpoints: ANY_N" in result.stdout + result.stderr


def test_timing_refuses_missing_hit_path(block_copy):
    result = timing(block_copy, sdc_case("hit_arcs_disabled.sdc"))
    assert result.returncode != 0
    assert "0 unconstrained" in result.stdout
    assert "tt: no path from a HIT input to ANY_N" in result.stdout + result.stderr


def test_timing_refuses_garbled_sdc(block_copy):
    result = timing(block_copy, sdc_case("garbled.sdc"))
    assert result.returncode != 0
    assert not (block_copy / "path_tt.txt").exists()


def test_timing_refuses_missing_odb(tmp_path):
    result = timing(tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path}/{DESIGN}.odb is missing" in result.stdout + result.stderr


# stream

def stream(tmp_path, gds_dir, def_path):
    out = tmp_path / "out" / f"{DESIGN}.gds"
    out.parent.mkdir(exist_ok=True)
    out.write_text("an older stream\n")
    command = [str(VENV / "bin" / "python"), "flow/stream.py", "--def", str(def_path), "--out", str(out),
               "--gds-dir", str(gds_dir), "--lef", str(tech_lef()), "--lef", "lef/opwor_sites.lef"]
    for cell in CELLS:
        command += ["--lef", f"lef/{cell}.lef"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"stream: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result, out


def test_stream_merges_every_slice(tmp_path):
    result, out = stream(tmp_path, ROOT / "build" / "gds", built(f"{DESIGN}.def"))
    assert result.returncode == 0
    assert "5 slices merged" in result.stdout
    assert out.stat().st_size > 100000


def test_stream_refuses_missing_slice(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    for cell in CELLS[:-1]:
        shutil.copy2(ROOT / "build" / "gds" / f"{cell}.gds", gds)
    result, out = stream(tmp_path, gds, built(f"{DESIGN}.def"))
    assert result.returncode == 1
    assert "opwor_count_bit_1.gds is missing" in result.stdout + result.stderr
    assert not out.exists()


def test_stream_refuses_missing_def(tmp_path):
    result, out = stream(tmp_path, ROOT / "build" / "gds", tmp_path / "none.def")
    assert result.returncode == 1
    assert "none.def is missing" in result.stdout + result.stderr
    assert not out.exists()


# the block stage

@pytest.fixture
def project(tmp_path):
    """The sources that the block stage reads as well."""
    return copy_project(tmp_path, SOURCES + ["blocks", "flow", "lef", "lib"])


def test_failed_block_leaves_nothing(project):
    # plant an older block, then break the netlist
    block = project / "build" / "block"
    block.mkdir(parents=True)
    for suffix in [".odb", ".def", ".gds", ".spef"]:
        (block / f"{DESIGN}{suffix}").write_text("an older block\n")
    verilog = project / "blocks" / "column_block.v"
    verilog.write_text(verilog.read_text().replace("opwor_pseudo_nor8_1 u_nor (", "opwor_pseudo_nor8_1 u_nor ((", 1))

    result = make(project, "block", venv=VENV)
    assert result.returncode != 0
    assert messages(result, "block: place and route failed")
    assert not block.exists()


def test_layout_clears_block(project):
    result = make(project, "-n", "gds", "CELL=opwor_tap_1")
    assert result.returncode == 0
    assert messages(result, "build/block'")
