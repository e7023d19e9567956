"""CI stage timer."""

import sys
from pathlib import Path

import pytest

from opwor import stage


def rows(folder):
    lines = (Path(folder) / "build/stages.tsv").read_text().splitlines()
    assert lines[0].startswith("# run "), lines[0]
    return [line.split("\t") for line in lines[1:]]


def test_core_time_of_a_busy_child(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    burn = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
    assert stage.run("burn", [sys.executable, "-c", burn]) == 0
    [(name, wall, core, code)] = rows(tmp_path)
    print(f"stage: burn wall {wall} core {core}")
    assert name == "burn" and code == "0"
    assert 0.5 <= float(core) <= 1.5
    assert float(wall) >= 0.5


def test_sleeping_child_costs_no_core(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert stage.run("sleep", [sys.executable, "-c", "import time; time.sleep(0.5)"]) == 0
    [(name, wall, core, code)] = rows(tmp_path)
    assert float(wall) >= 0.5 and float(core) < 0.3


def test_exit_code_passes_through(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert stage.run("fail", [sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert rows(tmp_path)[-1][-1] == "3"


def test_usage_without_command(capsys):
    assert stage.main(["stage", "lonely"]) == 2


# one run in the log

def test_same_run_appends(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv(stage.RUN, "first")
    for name in ("one", "two"):
        assert stage.run(name, [sys.executable, "-c", "pass"]) == 0
    assert [row[0] for row in rows(tmp_path)] == ["one", "two"]


def test_next_run_starts_afresh(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for run, name in (("first", "one"), ("first", "two"), ("second", "three")):
        monkeypatch.setenv(stage.RUN, run)
        assert stage.run(name, [sys.executable, "-c", "pass"]) == 0
    assert [row[0] for row in rows(tmp_path)] == ["three"]


def test_no_run_name_keeps_one_stage(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv(stage.RUN, raising=False)
    for name in ("one", "two"):
        assert stage.run(name, [sys.executable, "-c", "pass"]) == 0
    assert [row[0] for row in rows(tmp_path)] == ["two"]


# outputs of a stage

WRITE = "import pathlib, sys; pathlib.Path('build/out/a.txt').write_text('new'); sys.exit(int(sys.argv[1]))"


def test_outputs_cleared_before_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stale = tmp_path / "build/old/stale.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("old")
    check = "import pathlib, sys; sys.exit(3 if pathlib.Path('build/old/stale.json').exists() else 0)"
    assert stage.run("fresh", [sys.executable, "-c", check], ["build/old/*.json"]) == 0
    assert not stale.exists()


@pytest.mark.parametrize("code, kept", [(0, True), (1, False)])
def test_failed_stage_leaves_no_output(tmp_path, monkeypatch, code, kept):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/out").mkdir(parents=True)
    assert stage.run("write", [sys.executable, "-c", WRITE, str(code)], ["build/out/*.txt"]) == code
    assert (tmp_path / "build/out/a.txt").exists() == kept


def test_folder_cleared(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/char/tt").mkdir(parents=True)
    (tmp_path / "build/char/tt/cell.json").write_text("{}")
    assert stage.run("folder", [sys.executable, "-c", "pass"], ["build/char/tt"]) == 0
    assert not (tmp_path / "build/char/tt").exists()


@pytest.mark.parametrize("pattern", ["build", "build/../keep.txt", "keep.txt", "/nokit/build/x"])
def test_clear_outside_build_refused(tmp_path, monkeypatch, pattern):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "keep.txt").write_text("kept")
    code = stage.main(["stage", "guard", "--clear", pattern, sys.executable, "-c", "pass"])
    assert code == 2
    assert (tmp_path / "keep.txt").exists() and (tmp_path / "build").is_dir()


@pytest.mark.parametrize("argv", [["stage"], ["stage", "--clear", "x"], ["stage", "name", "--clear"],
                                  ["stage", "name", "--clear", "build/x"]])
def test_usage_refused(argv):
    assert stage.main(argv) == 2
