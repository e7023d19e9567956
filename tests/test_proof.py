"""Ratio and static proof tests."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from opwor.char import corners
from opwor.char.runner import spiceinit
from opwor.proof import ratio, static, threshold
from opwor.proof.run import ProofError, deck, header_text, simulate, standalone
from tests.extracted_run import built, kit, printed, run_case, typical, write_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "proof"
CELL = "opwor_pseudo_nor8_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
PORTS = "A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS"

# The bench and the reference find the same criterion, so they agree to well under 1 mV.
# A doubled W/L moves the threshold by about 29 mV at tt, and 50 mV across the device by far more.
TOLERANCE_V = 5e-3

RATIO_FIGURES = [f"low_a{index}_mv" for index in range(8)] + ["low_max_mv", "threshold_mv", "margin_mv"]
STATIC_FIGURES = ["idd_off_na", "idd_off_state", "idd_on_ua", "idd_on_input"]
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+\.?\d*)$")


def case(name, lines):
    return write_case(CASES, f"{name}.spice", lines)


def cell_case(name, devices, subckt=".subckt", cell=CELL):
    return case(name, [f"* {name}", f"{subckt} {cell} {PORTS}", *devices, ".ends"])


# threshold search

def test_search_just_past():
    target = 1e-6
    gate = [0.100, 0.101, 0.102, 0.103]
    current = [0.5 * target, 0.98 * target, 1.02 * target, 0.99 * target]
    expected = 0.101 + 0.001 * math.log(1 / 0.98) / math.log(1.02 / 0.98)
    print(f"one point past the target: expect {expected * 1e3:.6f} mV")
    assert threshold.search(gate, current, target) == pytest.approx(expected, abs=1e-12)


def test_search_just_short():
    target = 1e-6
    gate = [0.100, 0.101, 0.102, 0.103]
    current = [0.5 * target, 0.98 * target, 0.999 * target, 0.99 * target]
    print("peak 0.1% short of the target: must fail")
    with pytest.raises(ProofError, match="never reaches|starts at"):
        threshold.search(gate, current, target)


def test_search_starts_above():
    target = 1e-6
    gate = [0.0, 0.001, 0.002]
    current = [1.001 * target, 2 * target, 3 * target]
    print("first point above the target: must fail")
    with pytest.raises(ProofError, match="starts at"):
        threshold.search(gate, current, target)


# highest low level and worst current

def ratio_output(levels):
    return "\n".join(f"low_a{index} = {value:.10e}" for index, value in levels) + "\n"


def off_output(currents, skip=None, repeat=None, garble=None):
    lines = []
    for state in range(256):
        name = f"off_{state:08b}"
        if state == skip:
            continue
        value = "1.2e-1O" if state == garble else f"{currents.get(state, 1e-10):.10e}"
        lines.append(f"{name} = {value}")
        if state == repeat:
            lines.append(f"{name} = {value}")
    lines += [f"on_a{index} = {5e-5:.10e}" for index in range(8)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [range(8), reversed(range(8))])
def test_ratio_highest_level(order):
    levels = {index: 0.1 + 0.001 * index for index in range(8)}
    levels[5] = 0.2
    order = list(order)
    print(f"levels printed in order {order}: A5 is highest")
    found = ratio.low_levels(ratio_output([(index, levels[index]) for index in order]))
    worst, level, margin = ratio.lowest_margin(found, 0.4)
    assert (worst, level) == ("a5", pytest.approx(0.2))
    assert margin == pytest.approx(0.2)


@pytest.mark.parametrize("state", [0, 37, 255])
def test_static_worst_state(state):
    for neighbour in (state - 1, state + 1):
        currents = {state: 3e-10}
        if 0 <= neighbour < 256:
            currents[neighbour] = 2.9e-10
        print(f"state {state} at 0.3 nA beside {neighbour} at 0.29 nA")
        assert static.worst(static.off_currents(off_output(currents))) == (state, pytest.approx(3e-10))


@pytest.mark.parametrize("first, second", [(0, 7), (7, 0)])
def test_static_worst_input(first, second):
    currents = {first: 4e-5, second: 6e-5}
    text = off_output({}).replace(f"on_a{first} = {5e-5:.10e}", f"on_a{first} = {currents[first]:.10e}")
    text = text.replace(f"on_a{second} = {5e-5:.10e}", f"on_a{second} = {currents[second]:.10e}")
    print(f"A{second} draws the most with EN_N low")
    assert static.worst(static.on_currents(text)) == (second, pytest.approx(6e-5))


# broken bench output

def test_ratio_missing_level():
    text = ratio_output([(index, 0.1) for index in range(8) if index != 3])
    print("A3's level left out: must fail")
    with pytest.raises(ProofError, match="low_a3"):
        ratio.low_levels(text)


def test_ratio_duplicated_level():
    text = ratio_output([(index, 0.1) for index in range(8)] + [(6, 0.1)])
    print("A6's level printed twice: must fail")
    with pytest.raises(ProofError, match="twice"):
        ratio.low_levels(text)


@pytest.mark.parametrize("raw", ["9.2e-O2", "nan", "inf", "", "0.1V"])
def test_ratio_garbled_level(raw):
    text = ratio_output([(index, 0.1) for index in range(8)]).replace("low_a2 = 1.0000000000e-01", f"low_a2 = {raw}")
    print(f"A2's level reads {raw!r}: must fail")
    with pytest.raises(ProofError, match="low_a2"):
        ratio.low_levels(text)


def test_static_missing_state():
    print("state 37 left out: must fail")
    with pytest.raises(ProofError, match="off_00100101"):
        static.off_currents(off_output({}, skip=37))


def test_static_duplicated_state():
    print("state 200 printed twice: must fail")
    with pytest.raises(ProofError, match="twice"):
        static.off_currents(off_output({}, repeat=200))


def test_static_garbled_current():
    print("state 9 reads a letter for a digit: must fail")
    with pytest.raises(ProofError, match="off_00001001"):
        static.off_currents(off_output({}, garble=9))


def test_static_missing_input():
    text = "\n".join(line for line in off_output({}).splitlines() if not line.startswith("on_a4"))
    print("A4 with EN_N low left out: must fail")
    with pytest.raises(ProofError, match="on_a4"):
        static.on_currents(text)


# driven-device finder

def test_finder_sums_fingers():
    path = cell_case("fingers", [
        "X1 RATIO EN_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u",
        "X2 RB RATIO VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=0.5u l=0.13u pre_layout=0",
        "X3 VSS RATIO RB VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=0.5u l=0.13u pre_layout=0",
        "X4 RB RATIO VSS VSS sg13_lv_nmos w=1u l=130n m=2",
        "X5 RB RATIO VDD VDD sg13_lv_pmos w=1.5u l=0.13u",
        "Cw0 RATIO RB 1e-16",
    ])
    driven = threshold.find(path, CELL)
    print(f"found {[item.name for item in driven.fingers]}, W {driven.width}, L {driven.length}")
    assert [item.name for item in driven.fingers] == ["X2", "X3", "X4"]
    assert (driven.drain, driven.source) == ("rb", "vss")
    assert driven.width == pytest.approx(3e-6)
    assert driven.length == pytest.approx(0.13e-6)
    assert driven.target == pytest.approx(100e-9 * 3 / 0.13)

    # keep each finger's orientation in the deck
    deck = threshold.deck_text(driven)
    assert "X2 drain gate 0 0 sg13_lv_nmos ad=0.19p" in deck
    assert "X3 0 gate drain 0 sg13_lv_nmos ad=0.34p" in deck


def test_finder_none():
    path = cell_case("no_driven", [
        "X1 RATIO EN_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u",
        "X2 RB RATIO VDD VDD sg13_lv_pmos w=1.5u l=0.13u",
        "X3 RB RBX VSS VSS sg13_lv_nmos w=1u l=0.13u",
    ])
    print("no NMOS on RATIO: must fail")
    with pytest.raises(ProofError, match="no sg13_lv_nmos"):
        threshold.find(path, CELL)


def test_finder_mismatched_nets():
    path = cell_case("mismatched", [
        "X1 RB RATIO VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "X2 RC RATIO VSS VSS sg13_lv_nmos w=1u l=0.13u",
    ])
    print("RATIO drives NMOS onto RB and onto RC: must fail")
    with pytest.raises(ProofError, match="different nets"):
        threshold.find(path, CELL)


def test_finder_mismatched_length():
    path = cell_case("mismatched_length", [
        "X1 RB RATIO VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "X2 RB RATIO VSS VSS sg13_lv_nmos w=1u l=0.26u",
    ])
    print("two lengths on RATIO: must fail")
    with pytest.raises(ProofError, match="length"):
        threshold.find(path, CELL)


def test_finder_case():
    path = cell_case("lower_case", [
        "x9 rb ratio vss vss SG13_LV_NMOS W=1U L=0.13U",
        "+ pre_layout=0",
    ], subckt=".SUBCKT", cell=CELL.upper())
    driven = threshold.find(path, CELL, gate="RATIO")
    print(f"lower-case nets found {driven.fingers[0].name} from {driven.drain} to {driven.source}")
    assert (driven.drain, driven.source, driven.width) == ("rb", "vss", pytest.approx(1e-6))


# threshold against an independent ngspice measure

def schematic_size():
    match = re.search(r"^\S+ RB RATIO VSS VSS sg13_lv_nmos (.*)$", SCHEMATIC.read_text(), re.MULTILINE)
    assert match, f"{SCHEMATIC} has no NMOS from RB to VSS on RATIO"
    values = dict(word.split("=") for word in match[1].split())
    return values["w"], values["l"], threshold.number(values["w"]) / threshold.number(values["l"])


def inner_instance(pdk):
    text = (Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib").read_text()
    body = text.split(".subckt sg13_lv_nmos", 1)[1].split(".ends", 1)[0]
    return re.search(r"^\s*(N\w+) d g s b sg13g2_lv_nmos_psp\s*$", body, re.MULTILINE)[1]


def reference(setup, pdk, found):
    """ngspice's own search for the same criterion, and PSP's vth at the found bias."""
    width, length, squares = schematic_size()
    target = 100e-9 * squares
    inner = f"n.xref.{inner_instance(pdk)}".lower()
    body = "\n".join([
        "* Reference threshold with the kit's device",
        "vdrain drain 0 {vdd}",
        "vgate gate 0 0",
        f"xref drain gate 0 0 sg13_lv_nmos w={width} l={length} ng=1 m=1",
        ".dc vgate 0 {vdd} 1m",
        ".control",
        "run",
        f"meas dc reference find v(gate) when i(vdrain)={-target:.10e}",
        "print reference",
        f"alter vgate dc = {found:.10e}",
        "op",
        f"print @{inner}[vth]",
        ".endc",
    ]) + "\n"
    output = simulate(setup, "reference", deck(setup, "reference", body))
    measured = float(re.search(r"^reference = (\S+)$", output, re.MULTILINE)[1])
    vth = float(re.search(rf"^@{re.escape(inner)}\[vth\] = (\S+)$", output, re.MULTILINE)[1])
    return measured, vth


def test_threshold_against_reference(tmp_path):
    pdk = kit()
    setup = standalone(typical(), pdk, SCHEMATIC, tmp_path)
    driven = threshold.find(SCHEMATIC, CELL)
    found = threshold.measure(setup, driven)

    # PSP's vth reads about 76 mV above this criterion at this bias, more than a W/L slip moves it.
    # So the reference is a second deck that finds the same current with ngspice's own measure.
    measured, vth = reference(setup, pdk, found)
    print(f"bench {found * 1e3:.3f} mV, ngspice measure {measured * 1e3:.3f} mV, PSP vth {vth * 1e3:.3f} mV")
    assert abs(found - measured) < TOLERANCE_V

    # check a doubled W/L falls outside
    doubled = threshold.measure(setup, dataclasses.replace(driven, width=2 * driven.width), "doubled")
    print(f"W/L doubled: {doubled * 1e3:.3f} mV")
    assert abs(doubled - measured) > TOLERANCE_V

    # check 50 mV across the device falls outside
    text = threshold.deck_text(driven).replace("vdrain drain 0 {vdd}", "vdrain drain 0 0.05")
    simulate(setup, "low_drain", deck(setup, "low drain", text))
    low = threshold.search(*threshold.read_sweep(tmp_path / "low_drain" / "sweep.txt"), driven.target)
    print(f"50 mV across: {low * 1e3:.3f} mV")
    assert abs(low - measured) > TOLERANCE_V

    # check the supply on the source side fails, since the bulk junction then conducts from the start
    text = threshold.deck_text(driven).replace("XN9 drain gate 0 0", "XN9 0 gate drain drain")
    assert "XN9 0 gate drain drain" in text
    simulate(setup, "swapped", deck(setup, "swapped", text))
    with pytest.raises(ProofError, match="never reaches|starts at"):
        threshold.search(*threshold.read_sweep(tmp_path / "swapped" / "sweep.txt"), driven.target)

    # Renaming the ends alone moves nothing, because the device is symmetric and its bulk stays at 0 V.
    renamed = threshold.measure(setup, dataclasses.replace(driven, drain=driven.source, source=driven.drain), "renamed")
    print(f"ends renamed: {renamed * 1e3:.3f} mV")
    assert renamed == pytest.approx(found, abs=1e-4)


# end to end under a signoff-like environment

def signoff_run(command, netlist, folder):
    pdk = kit()
    corner = typical()
    folder.mkdir(parents=True)
    init = folder / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text(spiceinit(corners.osdi_lines(pdk)))
    run = folder / "run"
    run.mkdir()
    (run / "header.spice").write_text(header_text(corner, pdk))
    (run / "cells.spice").write_text(f"* The cells of bench {command}\n" + Path(netlist).read_text())
    environment = dict(os.environ) | {
        "SIGNOFF_DIR": str(run),
        "SIGNOFF_NETLIST": str(run / "cells.spice"),
        "SIGNOFF_HEADER": str(run / "header.spice"),
        "SIGNOFF_CORNER": corner.name,
        "SIGNOFF_PROCESS": corner.process,
        "SIGNOFF_VDD": str(corner.vdd),
        "SIGNOFF_TEMP": str(corner.temp),
        "SPICE_USERINIT_DIR": str(init),
    }

    # run as signoff does, from the root
    print(f"{command} on {Path(netlist).name} in {run}")
    result = subprocess.run([sys.executable, "-m", "opwor.proof", command], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # every line is a figure or a progress line without " = "
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match[1] not in figures, f"{match[1]} printed twice"
            figures[match[1]] = float(match[2])
        else:
            assert "=" not in line, f"progress line looks like a figure: {line!r}"
    return figures


def check_ratio(figures):
    assert sorted(figures) == sorted(RATIO_FIGURES)
    levels = [figures[f"low_a{index}_mv"] for index in range(8)]
    assert figures["low_max_mv"] == max(levels)
    assert figures["margin_mv"] == pytest.approx(figures["threshold_mv"] - figures["low_max_mv"], abs=2e-3)
    assert 200 < figures["threshold_mv"] < 600
    assert 0 < figures["low_max_mv"] < figures["threshold_mv"]
    assert figures["margin_mv"] > 0


def check_static(figures):
    assert sorted(figures) == sorted(STATIC_FIGURES)
    assert 0 < figures["idd_off_na"] < 100
    assert 10 < figures["idd_on_ua"] < 500
    assert figures["idd_off_state"] in range(256)
    assert figures["idd_on_input"] in range(8)


def netlists():
    return [pytest.param(SCHEMATIC, id="schematic"), pytest.param(EXTRACTED, id="extracted")]


@pytest.mark.parametrize("netlist", netlists())
def test_ratio_end_to_end(tmp_path, netlist):
    assert netlist.is_file(), f"{netlist.relative_to(ROOT)} is missing; run make extract"
    check_ratio(signoff_run("ratio", netlist, tmp_path / "ratio"))


@pytest.mark.parametrize("netlist", netlists())
def test_static_end_to_end(tmp_path, netlist):
    assert netlist.is_file(), f"{netlist.relative_to(ROOT)} is missing; run make extract"
    check_static(signoff_run("static", netlist, tmp_path / "static"))


# bench figures against a separate operating point

def separate_point(tmp_path, name, levels, enable):
    """RATIO and the supply current of the extracted cell in one state, from a deck of its own."""
    sources = [f"va{index} A{index} 0 {{{levels.get(index, 0)}*vdd}}" for index in range(8)]
    path = write_case(CASES, f"{name}.sp", [
        f"* {CELL} operating point, inputs {sorted(levels)} high, EN_N at {enable}",
        f"xdut A0 A1 A2 A3 A4 A5 A6 A7 Y LOW LOW LOW LOW LOW EN_N VDD VSS {CELL}",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "vlow LOW 0 0",
        f"ven EN_N 0 {{{enable}*vdd}}",
        *sources,
        ".control",
        "op",
        "let ratio_mv = v(xdut.ratio) * 1e3",
        "let supply_na = -i(vvdd) * 1e9",
        "print ratio_mv supply_na",
        ".endc",
    ])
    output = run_case(tmp_path, name, path, EXTRACTED, {})
    return printed(output)


def test_ratio_level_against_operating_point(tmp_path):
    figures = signoff_run("ratio", built(EXTRACTED, "extract"), tmp_path / "ratio")
    found = separate_point(tmp_path, "point_a5_high", {5: 1}, 0)
    print(f"A5 high: bench {figures['low_a5_mv']:.3f} mV, operating point {found['ratio_mv']:.3f} mV")
    assert figures["low_a5_mv"] == pytest.approx(found["ratio_mv"], abs=0.01)


def test_static_currents_against_operating_point(tmp_path):
    figures = signoff_run("static", built(EXTRACTED, "extract"), tmp_path / "static")

    # the worst state with EN_N high, as the bench names it
    state = int(figures["idd_off_state"])
    found = separate_point(tmp_path, "point_off_worst", {bit: 1 for bit in range(8) if state >> bit & 1}, 1)
    print(f"state {state}, EN_N high: bench {figures['idd_off_na']:.4f} nA, operating point {found['supply_na']:.4f} nA")
    assert figures["idd_off_na"] == pytest.approx(found["supply_na"], rel=0.01)

    # the worst input high with EN_N low
    index = int(figures["idd_on_input"])
    found = separate_point(tmp_path, "point_on_worst", {index: 1}, 0)
    print(f"A{index} high, EN_N low: bench {figures['idd_on_ua']:.4f} uA, operating point {found['supply_na'] / 1e3:.4f} uA")
    assert figures["idd_on_ua"] == pytest.approx(found["supply_na"] / 1e3, rel=0.01)
