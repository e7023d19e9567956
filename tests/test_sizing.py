"""Sizing runner tests."""

import os
from pathlib import Path

import pytest

from opwor import sizing
from opwor.char import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"


def deck(name, lines):
    path = CASES / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    print(f"case {path.relative_to(ROOT)}")
    return path


def rc_deck(name, threshold):
    """An RC step whose delay to the threshold is printed as one sweep point per resistor."""
    return deck(name, [
        f"* {name}, an RC sweep",
        "v1 a 0 pwl(0 0 0.1n {vdd})",
        "r1 a b 1k",
        "c1 b 0 1p",
        ".csparam supply={vdd}",
        ".control",
        f"let level = {threshold}*supply",
        "foreach resistance 1k 2k",
        " alter r1 = $resistance",
        " tran 1p 8n",
        " meas tran delay when v(b)=$&level rise=1",
        ' echo "point r $resistance delay $&delay"',
        "end",
        ".endc",
        ".end",
    ])


@pytest.fixture
def driver(monkeypatch):
    """A stand-in for the extracted kit buffer, which only make study extracts; the RC decks do not use it."""
    path = deck("driver", ["* stand-in driver", ".subckt sg13g2_buf_1 X A VDD VSS", "r1 A X 1k", ".ends"])
    monkeypatch.setattr(sizing, "DRIVER", path)
    return path


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


def test_rc_points(driver):
    corner = corners.load()["tt"]
    path = rc_deck("rc", 0.5)
    lines = sizing.run("case", path, corner, kit())
    print("\n".join(lines))
    assert len(lines) == 2
    first, second = (float(line.split()[-1]) for line in lines)

    # 0.05 ns of ramp to 50%, then RC ln 2
    assert first == pytest.approx(0.05e-9 + 1e-9 * 0.6931, rel=0.02)
    assert second == pytest.approx(0.05e-9 + 2e-9 * 0.6931, rel=0.02)


def test_failed_measure_refused(driver):
    corner = corners.load()["tt"]
    path = rc_deck("rc_unreached", 1.01)
    with pytest.raises(sizing.SizingError) as caught:
        sizing.run("case", path, corner, kit())
    print(f"refused: {caught.value}")
    assert "rc_unreached" in str(caught.value)


def test_no_points_refused(driver):
    corner = corners.load()["tt"]
    path = deck("silent", ["* silent, prints no point", "r1 a 0 1k", ".op", ".end"])
    with pytest.raises(sizing.SizingError, match="no sweep point"):
        sizing.run("case", path, corner, kit())


def test_title_and_missing_deck():
    untitled = deck("untitled", ["r1 a 0 1k", ".end"])
    with pytest.raises(sizing.SizingError, match="title line"):
        sizing.body(untitled)
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.body(CASES / "absent.sp")
    print("refused: a deck with no title and a deck that is missing")


def test_own_corners():
    assert sizing.own_corners(ROOT / "cells" / "opwor_pseudo_nor8_1" / "sizing.sp")
    assert not sizing.own_corners(ROOT / "cells" / "opwor_domino_or8_1" / "sizing.sp")
    print("own corners: the NOR's deck loads its models, the domino's takes the runner's header")


def test_missing_driver(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "DRIVER", CASES / "absent_driver.spice")
    assert sizing.main(["opwor_domino_or8_1"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "absent_driver.spice is missing" in message
