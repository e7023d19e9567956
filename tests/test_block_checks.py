"""Checks of the routed block's DEF."""

import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from opwor import template as slice_template
from opwor.block import checks, def_read, lef_read, shapes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
GOOD = CASES / "good.def"
ROW = CASES / "row.def"
ODB = CASES / "block.odb"
CELL_LEFS = [ROOT / "lef" / name for name in
             ("opwor_sites.lef", "opwor_tap_1.lef", "opwor_domino_or8_1.lef", "opwor_pseudo_nor8_1.lef")]
CHECK_NAMES = [name for name, _ in checks.CHECKS]
BUS_OFFSETS = [round(bus.x * 1000) for bus in slice_template.load().drawn_buses if bus.layer == "Metal2"]


def tech_lef():
    pdk = os.environ.get("PDK_ROOT", "")
    assert pdk, "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"
    path = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    assert path.is_file(), f"{path} is missing"
    return path


def case(name, text):
    """Write one input under tests/cases/block, and return its path."""
    path = CASES / name
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    print(f"case {path.relative_to(ROOT)}")
    return path


def absent(name):
    path = CASES / name
    assert not path.exists(), f"{path} must not exist"
    return path


def edited(base, *edits):
    """base's text with each (old, new, count) replaced, count being how often old must occur."""
    text = base.read_text()
    for old, new, count in edits:
        found = text.count(old)
        assert found == count, f"{old!r} is in {base.name} {found} times, expected {count}"
        text = text.replace(old, new)
    return text


def variant(name, *edits, base=GOOD):
    return case(f"{name}.def", edited(base, *edits))


def slice_moved(old_x, new_x, y=6720, orient="N"):
    """Edits that move the slice at (old_x, y) to new_x, with the bus straps and via stacks of its column."""
    edits = [(f"( {old_x} {y} ) {orient}", f"( {new_x} {y} ) {orient}", 1)]
    for offset in BUS_OFFSETS:
        # the Via2, the Via3, the Via4 and both ends of the strap
        edits.append((f"( {old_x + offset} ", f"( {new_x + offset} ", 5))
    return edits


def without_entry(text, section, name):
    """text without the '- name' entry of section, its count lowered by one."""
    lines = text.splitlines(keepends=True)
    header = next(index for index, line in enumerate(lines) if line.startswith(f"{section} "))
    start = next(index for index in range(header, len(lines)) if lines[index].startswith(f"    - {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].rstrip().endswith(";"))
    count = int(lines[header].split()[1])
    lines[header] = f"{section} {count - 1} ;\n"
    return "".join(lines[:start] + lines[end + 1:])


def without_section(text, keyword):
    lines = text.splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{keyword} "))
    end = lines.index(f"END {keyword}\n")
    return "".join(lines[:start] + lines[end + 1:])


def run_checks(definition, odb=ODB, lefs=None, template=None):
    lefs = lefs if lefs is not None else [tech_lef(), *CELL_LEFS]
    command = [sys.executable, "-m", "opwor.block.checks", "--odb", str(odb), "--def", str(definition)]
    for lef in lefs:
        command += ["--lef", str(lef)]
    if template:
        command += ["--template", str(template)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"checks on {Path(definition).name}: exit {result.returncode}")
    print(result.stdout, end="")
    print(result.stderr, end="")
    assert "Traceback" not in result.stderr, result.stderr
    return result


def failed(result):
    """The checks that printed FAIL."""
    return set(re.findall(r"^checks: (\w+): FAIL,", result.stdout, re.M))


def passes(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    for name in CHECK_NAMES:
        assert re.search(rf"^checks: {name}: (?!FAIL)", result.stdout, re.M), f"no progress line of {name}"
    assert result.stdout.splitlines()[-1] == f"checks: PASS, all {len(CHECK_NAMES)} checks"
    return result.stdout


def fails(result, check, *words, only=True):
    """The stderr lines of check; one of them must hold every word."""
    assert result.returncode == 1, f"exit {result.returncode}"
    lines = [line for line in result.stderr.splitlines() if line.startswith(f"checks: {check}: ")]
    assert any(all(word in line for word in words) for line in lines), \
        f"no '{check}' line names {words}: {result.stderr}"
    if check not in CHECK_NAMES:
        assert not re.search(r"^checks: (cells|PASS)", result.stdout, re.M), "checks ran on unread inputs"
    elif only:
        assert failed(result) == {check}, f"failed checks {failed(result)}, expected only {check}"
    return lines


def progress(result, check):
    return next(line for line in result.stdout.splitlines() if line.startswith(f"checks: {check}: "))


# passing blocks

def test_good_block():
    output = passes(run_checks(GOOD))
    assert "checks: cells: 7 components of 3 masters" in output
    assert "checks: bus_tracks: 42 bus pins on Metal2 tracks" in output
    assert "checks: bus_special: 6 bus nets" in output
    assert ("checks: bus_vias: 42 bus pins up through a Via2 and a Via3 to a Metal4 strap of its net, "
            "24 straps down through a Via4 to a Metal5 trunk") in output
    assert "checks: supply_vias: 8 supply vias below Metal4" in output
    assert "checks: spine_vias: 4 taps with a Via3 from each spine up to a Metal4 strap of its net" in output
    assert ("checks: followpins: 3 row boundaries with a 0.440 um Metal1 followpin of its supply over the full rows "
            "(2 VSS, 1 VDD)") in output
    assert "checks: taps: 2 rows with taps on sites 0 3, 3 slices" in output


def test_row_block():
    output = passes(run_checks(ROW))
    assert "bus_vias: 24 bus pins up through a Via2 and a Via3" in output
    assert "followpins: 2 row boundaries" in output
    assert "taps: 1 row with taps on sites 0 5, 2 slices" in output


def test_via_across_rows():
    print("a VDD Via3 on the row boundary, half on each row's spine of one tap column")
    path = variant("via_across_rows", ("( 12960 10500 ) spine_via3", "( 12960 14280 ) spine_via3", 1))
    passes(run_checks(path))


# cells

def test_unknown_cell():
    print("cells reports the unknown master, and the other checks pass over u_nor without a line")
    path = variant("unknown_cell", ("u_nor opwor_pseudo_nor8_1", "u_nor opwor_nand2_1", 1))
    result = run_checks(path)
    fails(result, "cells", "component u_nor has master opwor_nand2_1, which no LEF defines")
    assert [line for line in result.stderr.splitlines() if "u_nor" in line or "opwor_nand2_1" in line] == \
        ["checks: cells: component u_nor has master opwor_nand2_1, which no LEF defines (DEF line 32)"]
    assert result.stdout.splitlines()[-1] == f"checks: FAIL, 1 of {len(CHECK_NAMES)} checks failed (cells)"


# bus_tracks

@pytest.mark.parametrize("x, centre", [(18245, "19.205"), (18235, "19.195")], ids=["right", "left"])
def test_bus_off_track(x, centre):
    print(f"u_or1 moved to x = {x}, its PCLK 5 DEF units off the track at 19.200 um")
    path = variant(f"bus_off_track_{x}", ("( 18240 6720 ) N", f"( {x} 6720 ) N", 1))
    lines = fails(run_checks(path), "bus_tracks", "u_or1 pin PCLK", f"centre x {centre} um", "off the Metal2 tracks",
                  "nearest 19.200 um")
    assert len(lines) == 6, "every bus of u_or1 is off its track"


def test_bus_off_template():
    text = slice_template.DEFAULT.read_text()
    old = 'net = "PCLK"\nlayer = "Metal2"\nx = 0.96\n'
    assert text.count(old) == 1
    template = case("pclk_moved.toml", text.replace(old, 'net = "PCLK"\nlayer = "Metal2"\nx = 0.48\n'))
    result = run_checks(GOOD, template=template)
    lines = fails(result, "bus_tracks", "macro opwor_domino_or8_1 pin PCLK", "0.960 um in the slice",
                  "template's PCLK at 0.480 um")
    assert len(lines) == 3, "one line for each macro"


def test_no_tracks():
    text = "".join(line for line in GOOD.read_text().splitlines(keepends=True) if not line.startswith("TRACKS "))
    path = case("no_tracks.def", text)
    fails(run_checks(path), "bus_tracks", "has no TRACKS")


def test_no_metal2_tracks():
    path = variant("no_metal2_tracks", ("STEP 480 LAYER Metal2 ;", "STEP 480 LAYER Metal4 ;", 2))
    fails(run_checks(path), "bus_tracks", "no X TRACKS on Metal2")


@pytest.mark.parametrize("orient, words", [
    ("R0", ["u_or1 has an unknown orientation R0"]),
    ("E", ["u_or1 orientation E is not handled"]),
], ids=["unknown", "turned"])
def test_orientation_refused(orient, words):
    path = variant(f"orientation_{orient}", ("( 18240 6720 ) N", f"( 18240 6720 ) {orient}", 1))
    result = run_checks(path)
    fails(result, "bus_tracks", *words, only=False)
    fails(result, "taps", *words, only=False)
    assert failed(result) == {"bus_tracks", "taps"}


@pytest.mark.parametrize("orient", ["FN", "S"])
def test_mirrored_placement_refused(orient):
    print(f"u_or1 placed {orient} would put PCLK at 13.44 - 0.96 um in the slice, off the column's strap")
    path = variant(f"orientation_{orient}", ("( 18240 6720 ) N", f"( 18240 6720 ) {orient}", 1))
    lines = fails(run_checks(path), "bus_tracks", f"u_or1 is placed {orient}, which puts each bus at the slice width "
                  "less its x, off the column's straps")
    assert len(lines) == 1


@pytest.mark.parametrize("orient, expected", [
    ("N", (19100, 6720, 19300, 14280)),
    ("FS", (19100, 6720, 19300, 14280)),
    ("FN", (30620, 6720, 30820, 14280)),
    ("S", (30620, 6720, 30820, 14280)),
])
def test_placement_transform(orient, expected):
    """The PCLK bus of opwor_domino_or8_1 at (18240, 6720) in each upright orientation."""
    block = checks.Block(def_read.read(GOOD), lef_read.read_all(CELL_LEFS), slice_template.load())
    component = def_read.Component("u_test", "opwor_domino_or8_1", "PLACED", 18240, 6720, orient, 0)
    (rect,) = block.macro(component).pin_rects("PCLK", "Metal2")
    placed = block.place(component, rect)
    print(f"{orient}: PCLK at {[int(value) for value in placed]}")
    assert placed == expected


def test_turn_keeps_corner():
    """Every orientation of a 10 by 4 outline starts at the placement point."""
    for orient in shapes.ORIENTATIONS:
        placed = shapes.place((0, 0, 10, 4), orient, (10, 4), 100, 200)
        assert placed[:2] == (100, 200), orient
        assert {placed[2] - 100, placed[3] - 200} == {10, 4}, orient
    assert shapes.place((1, 0, 2, 1), "FN", (10, 4), 100, 200) == (108, 200, 109, 201)
    assert shapes.place((1, 0, 2, 1), "S", (10, 4), 100, 200) == (108, 203, 109, 204)
    assert shapes.place((1, 0, 2, 1), "FS", (10, 4), 100, 200) == (101, 203, 102, 204)


# bus_special

def test_bus_not_special():
    text = without_entry(GOOD.read_text(), "SPECIALNETS", "RD")
    fails(run_checks(case("bus_not_special.def", text)), "bus_special", "bus net RD is not in SPECIALNETS")


def test_bus_special_unrouted():
    text = without_entry(GOOD.read_text(), "SPECIALNETS", "RD")
    text = text.replace("    - RST_N ( PIN RST_N ) + USE SIGNAL\n", "    - RD ( PIN RD ) + USE SIGNAL ;\n"
                        "    - RST_N ( PIN RST_N ) + USE SIGNAL\n").replace("SPECIALNETS 7 ;", "SPECIALNETS 8 ;")
    fails(run_checks(case("bus_unrouted.def", text)), "bus_special", "bus net RD", "no routed shape")


def test_bus_pin_unconnected():
    path = variant("bus_pin_unconnected", ("( u_or0 CK ) ", "", 1))
    fails(run_checks(path), "bus_special", "u_or0 pin CK is not connected to net CK in NETS")


def test_bus_pin_on_other_net():
    path = variant("bus_pin_other_net", ("( u_or0 CK ) ", "", 1), ("\nNETS 8 ;", "\nNETS 9 ;", 1),
                   ("END NETS\n", "    - CK_LOCAL ( u_or0 CK ) + USE SIGNAL ;\nEND NETS\n", 1))
    fails(run_checks(path), "bus_special", "u_or0 pin CK is not connected to net CK", "it is on net CK_LOCAL")


def test_bus_without_block_pin():
    text = without_entry(GOOD.read_text(), "PINS", "RD")
    fails(run_checks(case("bus_no_pin.def", text)), "bus_special", "bus net RD has no block pin RD in PINS")


# bus_vias

PCLK_VIA2 = "      NEW Metal2 0 + SHAPE STRIPE ( 19200 10500 ) bus_via2\n"
PCLK_PIN = "(x 19.100 to 19.300, y 6.720 to 14.280 um)"


def test_bus_via2_missing():
    path = variant("bus_via2_missing", (PCLK_VIA2, "", 1))
    lines = fails(run_checks(path), "bus_vias", f"u_or1 bus PCLK: no Via2 of PCLK lands on its Metal2 pin {PCLK_PIN}")
    assert len(lines) == 1


def test_bus_via2_on_other_net():
    print("u_or1's PCLK Via2 drawn in net CK")
    anchor = "      NEW Metal2 0 + SHAPE STRIPE ( 19680 10500 ) bus_via2\n"
    path = variant("bus_via2_other_net", (PCLK_VIA2, "", 1), (anchor, anchor + PCLK_VIA2, 1))
    fails(run_checks(path), "bus_vias", "u_or1 bus PCLK: no Via2 of PCLK lands on its Metal2 pin", "only a Via2 of CK")


@pytest.mark.parametrize("x", [19195, 19205])
def test_bus_via2_at_pin_edge(x):
    print(f"u_or1's PCLK Via2 at x = {x}, its cut ending on the edge of the 0.2 um pin")
    passes(run_checks(variant(f"bus_via2_{x}", ("( 19200 10500 ) bus_via2", f"( {x} 10500 ) bus_via2", 1))))


@pytest.mark.parametrize("x", [19190, 19210])
def test_bus_via2_past_pin_edge(x):
    print(f"u_or1's PCLK Via2 at x = {x}, its cut 0.005 um past the edge of the pin")
    path = variant(f"bus_via2_{x}", ("( 19200 10500 ) bus_via2", f"( {x} 10500 ) bus_via2", 1))
    fails(run_checks(path), "bus_vias", f"u_or1 bus PCLK: no Via2 of PCLK lands on its Metal2 pin {PCLK_PIN}")


@pytest.mark.parametrize("y, good", [(10685, True), (10690, False), (10315, True), (10310, False)])
def test_bus_via3_on_via2_pad(y, good):
    print(f"u_or1's PCLK Via3 at y = {y}, its cut {'inside' if good else '0.005 um past'} the end of the Via2's Metal3")
    path = variant(f"bus_via3_y_{y}", ("( 19200 10500 ) bus_via3", f"( 19200 {y} ) bus_via3", 1))
    result = run_checks(path)
    if good:
        passes(result)
    else:
        fails(result, "bus_vias", "u_or1 bus PCLK: its Via2 bus_via2 at (19.200, 10.500) um has no Via3 of PCLK "
              "stacked on it")


@pytest.mark.parametrize("x, good", [(19205, True), (19210, False), (19195, True), (19190, False)])
def test_bus_via3_under_strap(x, good):
    print(f"u_or1's PCLK Via3 at x = {x}, its cut {'inside' if good else '0.005 um past'} the side of the strap")
    path = variant(f"bus_via3_x_{x}", ("( 19200 10500 ) bus_via3", f"( {x} 10500 ) bus_via3", 1))
    result = run_checks(path)
    if good:
        passes(result)
    else:
        fails(result, "bus_vias", f"u_or1 bus PCLK: its Via3 bus_via3 at ({x / 1000:.3f}, 10.500) um is under no "
              "PCLK Metal4 strap")


@pytest.mark.parametrize("top, good", [(18155, True), (18150, False)])
def test_bus_strap_end(top, good):
    print(f"the PCLK strap of the u_or columns cut back to y = {top}, u_or0's Via3 cut ending at 18.155 um")
    path = variant(f"bus_strap_top_{top}", ("( 19200 1050 ) ( 19200 21840 )", f"( 19200 1050 ) ( 19200 {top} )", 1))
    result = run_checks(path)
    if good:
        passes(result)
    else:
        lines = fails(result, "bus_vias", "u_or0 bus PCLK: its Via3 bus_via3 at (19.200, 18.060) um is under no "
                      "PCLK Metal4 strap")
        assert len(lines) == 1


def test_bus_strap_without_via4():
    path = variant("bus_strap_no_via4", ("      NEW Metal4 0 + SHAPE STRIPE ( 19200 1260 ) bus_via4\n", "", 1))
    lines = fails(run_checks(path), "bus_vias",
                  "bus net PCLK Metal4 strap at x 19.200 um, y 1.050 to 21.840 um, has no Via4")
    assert len(lines) == 1


@pytest.mark.parametrize("y, good", [(1375, True), (1380, False)])
def test_bus_via4_on_trunk(y, good):
    print(f"the Via4 of the u_or columns' PCLK strap at y = {y}, its cut ending at or past the top of the trunk")
    path = variant(f"bus_via4_y_{y}", ("( 19200 1260 ) bus_via4", f"( 19200 {y} ) bus_via4", 1))
    result = run_checks(path)
    if good:
        passes(result)
    else:
        fails(result, "bus_vias", "bus net PCLK Metal4 strap at x 19.200 um",
              f"has its Via4 bus_via4 at (19.200, {y / 1000:.3f}) um on no PCLK Metal5 trunk")


@pytest.mark.parametrize("end, good", [(46175, True), (46170, False)])
def test_bus_trunk_end(end, good):
    print(f"the PCLK trunk cut back to x = {end}, the last strap's Via4 cut ending at 46.175 um")
    path = variant(f"bus_trunk_end_{end}", ("( 0 1260 ) ( 46225 1260 )", f"( 0 1260 ) ( {end} 1260 )", 1))
    result = run_checks(path)
    if good:
        passes(result)
    else:
        lines = fails(result, "bus_vias", "bus net PCLK Metal4 strap at x 46.080 um",
                      "has its Via4 bus_via4 at (46.080, 1.260) um on no PCLK Metal5 trunk")
        assert len(lines) == 1


# supply_vias

@pytest.mark.parametrize("old, new, words", [
    ("( 12960 10500 ) spine_via3", "( 12965 10500 ) spine_via3",
     ["VDD via spine_via3 at (12.965, 10.500) um", "x 12.485 to 13.445, y 10.020 to 10.980 um",
      "nearest tap_0_0, x 12.480 to 13.440, y 6.720 to 14.280 um"]),
    ("( 53280 18060 ) spine_via3", "( 53275 18060 ) spine_via3",
     ["VDD via spine_via3 at (53.275, 18.060) um", "x 52.795 to 53.755, y 17.580 to 18.540 um",
      "nearest tap_1_3, x 52.800 to 53.760, y 14.280 to 21.840 um"]),
    ("( 12960 18060 ) spine_via3", "( 12960 21365 ) spine_via3",
     ["VDD via spine_via3 at (12.960, 21.365) um", "x 12.480 to 13.440, y 20.885 to 21.845 um",
      "nearest tap_1_0, x 12.480 to 13.440, y 14.280 to 21.840 um"]),
], ids=["right-of-tap_0_0", "left-of-tap_1_3", "above-the-top-row"])
def test_via_outside_spine(old, new, words):
    print("a Via3 0.005 um past its spine, with the nearest spine on either side")
    path = variant("via_outside_" + new.split()[1], (old, new, 1))
    fails(run_checks(path), "supply_vias", *words)


def test_via_at_spine_top():
    print("the same Via3 0.005 um lower ends exactly on the top of the spine, so passes")
    passes(run_checks(variant("via_spine_top", ("( 12960 18060 ) spine_via3", "( 12960 21360 ) spine_via3", 1))))


def test_vdd_via_on_vss_spine():
    path = variant("vdd_on_vss", ("( 12960 10500 ) spine_via3", "( 14400 10500 ) spine_via3", 1))
    result = run_checks(path)
    fails(result, "supply_vias", "VDD via spine_via3 at (14.400, 10.500) um", "lies on the VSS spine of tap_0_0",
          only=False)
    fails(result, "spine_vias", "tap_0_0 has no Via3 on its VDD spine", only=False)
    assert failed(result) == {"supply_vias", "spine_vias"}


@pytest.mark.parametrize("net, line, words", [
    ("VDD", "NEW Metal2 0 + SHAPE STRIPE ( 12960 10500 ) Via2_YX",
     ["VDD via Via2_YX at (12.960, 10.500) um", "is not a Via3 via", "Metal2 Via2 Metal3"]),
    ("VSS", "NEW Metal1 0 + SHAPE STRIPE ( 10080 6720 ) Via1_XY",
     ["VSS via Via1_XY at (10.080, 6.720) um", "is not a Via3 via", "Metal1 Via1 Metal2"]),
], ids=["via2-on-vdd", "via1-on-vss"])
def test_low_via_on_supply(net, line, words):
    anchor = "( 53280 9240 )" if net == "VDD" else "( 54720 11340 )"
    old = f"      NEW Metal4 0 + SHAPE STRIPE {anchor} via4_5_960_1260_3_2_480_480\n"
    path = variant(f"low_via_{net}", (old, f"      {line}\n{old}", 1))
    fails(run_checks(path), "supply_vias", *words)


def test_unknown_supply_via():
    path = variant("unknown_via", ("( 12960 10500 ) spine_via3", "( 12960 10500 ) spine_via9", 1))
    result = run_checks(path)
    fails(result, "supply_vias", "net VDD via spine_via9 at (12.960, 10.500) um",
          "not defined in the DEF VIAS or in the LEFs", only=False)
    fails(result, "spine_vias", "tap_0_0 has no Via3 on its VDD spine", only=False)
    assert failed(result) == {"supply_vias", "spine_vias"}


def test_vias_section_missing():
    path = case("no_vias.def", without_section(GOOD.read_text(), "VIAS"))
    result = run_checks(path)
    assert fails(result, "supply_vias", "has no VIAS section, and the LEFs do not define spine_via3",
                 only=False) == [f"checks: supply_vias: the DEF {path} has no VIAS section, and the LEFs do not define "
                                 "spine_via3 via4_5_960_1260_3_2_480_480"]
    for check in ("bus_special", "bus_vias"):
        assert len(fails(result, check, "has no VIAS section",
                         "and the LEFs do not define bus_via2 bus_via3 bus_via4", only=False)) == 1
    assert len(fails(result, "spine_vias", "has no VIAS section", "and the LEFs do not define spine_via3",
                     only=False)) == 1
    assert failed(result) == {"supply_vias", "bus_special", "bus_vias", "spine_vias"}


def test_spine_off_template():
    text = slice_template.DEFAULT.read_text()
    old = 'net = "VDD"\nlayer = "Metal3"\nleft = 7.68\n'
    assert text.count(old) == 1
    template = case("spine_moved.toml", text.replace(old, 'net = "VDD"\nlayer = "Metal3"\nleft = 7.20\n'))
    result = run_checks(GOOD, template=template)
    fails(result, "supply_vias", "macro opwor_tap_1 pin VDD Metal3 7.680 to 8.640 um is no spine of the template")
    fails(result, "supply_vias", "macro opwor_tap_1 has no VDD Metal3 pin at 7.200 to 8.640 um")


# spine_vias

def test_tap_without_vss_spine_via():
    path = variant("spine_no_vss_via", ("      NEW Metal3 0 + SHAPE STRIPE ( 14400 10500 ) spine_via3\n", "", 1))
    lines = fails(run_checks(path), "spine_vias", "tap_0_0 has no Via3 on its VSS spine")
    assert len(lines) == 1


@pytest.mark.parametrize("width, good", [(670, True), (660, False)])
def test_spine_strap_width(width, good):
    print(f"the VDD strap over the first tap column {width / 1000:.3f} um wide; the Via3 cuts span 0.670 um")
    old = "NEW Metal4 960 + SHAPE STRIPE ( 12960 6500 ) ( 12960 22060 )"
    path = variant(f"spine_strap_{width}", (old, old.replace("960", str(width), 1), 1))
    result = run_checks(path)
    if good:
        passes(result)
    else:
        for tap, y in (("tap_0_0", "10.500"), ("tap_1_0", "18.060")):
            fails(result, "spine_vias", f"{tap} VDD spine: its Via3 spine_via3 at (12.960, {y}) um is under no VDD "
                  "Metal4 strap")


@pytest.mark.parametrize("top, good", [(18395, True), (18390, False)])
def test_spine_strap_end(top, good):
    print(f"the VDD strap over the first tap column cut back to y = {top}; tap_1_0's Via3 cuts end at 18.395 um")
    path = variant(f"spine_strap_top_{top}", ("( 12960 6500 ) ( 12960 22060 )", f"( 12960 6500 ) ( 12960 {top} )", 1))
    result = run_checks(path)
    if good:
        passes(result)
    else:
        lines = fails(result, "spine_vias", "tap_1_0 VDD spine: its Via3 spine_via3 at (12.960, 18.060) um is under "
                      "no VDD Metal4 strap")
        assert len(lines) == 1


# followpins

VDD_RAIL = "      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 14280 ) ( 58560 14280 )\n"
VSS_RAIL = "      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4800 6720 ) ( 58560 6720 )\n"


def test_followpin_missing():
    path = variant("followpin_missing", (VDD_RAIL, "", 1))
    lines = fails(run_checks(path), "followpins", "y 14.280 um (top of row_0, bottom of row_1) has no VDD followpin")
    assert len(lines) == 1


@pytest.mark.parametrize("side, new, bare", [
    ("left", "( 4805 6720 ) ( 58560 6720 )", "4.800 to 4.805"),
    ("right", "( 4800 6720 ) ( 58555 6720 )", "58.555 to 58.560"),
], ids=["left", "right"])
def test_followpin_short(side, new, bare):
    print(f"the VSS followpin under row_0 0.005 um short of the row's {side} end")
    path = variant(f"followpin_short_{side}", ("( 4800 6720 ) ( 58560 6720 )", new, 1))
    lines = fails(run_checks(path), "followpins", "the VSS followpin at y 6.720 um (bottom of row_0)",
                  f"leaves x {bare} um of the rows without a rail")
    assert len(lines) == 1


def test_followpin_longer():
    print("a VSS followpin 0.005 um past the rows at both ends passes")
    passes(run_checks(variant("followpin_longer", ("( 4800 6720 ) ( 58560 6720 )", "( 4795 6720 ) ( 58565 6720 )", 1))))


@pytest.mark.parametrize("first, second, gap", [
    ("( 4800 6720 ) ( 30000 6720 )", "( 30000 6720 ) ( 58560 6720 )", None),
    ("( 30000 6720 ) ( 58560 6720 )", "( 4800 6720 ) ( 30000 6720 )", None),
    ("( 4800 6720 ) ( 30000 6720 )", "( 30005 6720 ) ( 58560 6720 )", "30.000 to 30.005"),
    ("( 30005 6720 ) ( 58560 6720 )", "( 4800 6720 ) ( 30000 6720 )", "30.000 to 30.005"),
], ids=["joined", "joined-listed-backwards", "gap", "gap-listed-backwards"])
def test_followpin_in_two(first, second, gap):
    print(f"the VSS followpin under row_0 drawn in two pieces, {first} then {second}")
    pieces = "".join(VSS_RAIL.replace("( 4800 6720 ) ( 58560 6720 )", piece) for piece in (first, second))
    name = f"followpin_in_two_{first.split()[1]}_{second.split()[1]}"
    result = run_checks(variant(name, (VSS_RAIL, pieces, 1)))
    if gap is None:
        passes(result)
    else:
        fails(result, "followpins", "the VSS followpin at y 6.720 um (bottom of row_0)",
              f"leaves x {gap} um of the rows without a rail")


def test_followpin_wrong_net():
    print("the VDD followpin between the rows drawn in net VSS")
    path = variant("followpin_wrong_net", (VDD_RAIL, "", 1), (VSS_RAIL, VSS_RAIL + VDD_RAIL, 1))
    lines = fails(run_checks(path), "followpins", "y 14.280 um (top of row_0, bottom of row_1) carries a VSS followpin",
                  "where the rows need VDD")
    assert len(lines) == 1


@pytest.mark.parametrize("y", [6725, 6715])
def test_followpin_off_boundary(y):
    path = variant(f"followpin_off_{y}", ("( 4800 6720 ) ( 58560 6720 )", f"( 4800 {y} ) ( 58560 {y} )", 1))
    lines = fails(run_checks(path), "followpins", f"runs at y {y / 1000:.3f} um, 0.005 um off the row boundary at "
                  "y 6.720 um (bottom of row_0)")
    assert len(lines) == 1


@pytest.mark.parametrize("width", [430, 450])
def test_followpin_width(width):
    path = variant(f"followpin_width_{width}", (VSS_RAIL, VSS_RAIL.replace("440", str(width)), 1))
    fails(run_checks(path), "followpins", f"at y 6.720 um (bottom of row_0) is {width / 1000:.3f} um wide, "
          "not the template's 0.440 um rail")


def test_rows_disagree():
    print("row_1 flipped to N puts VSS on its bottom, where row_0 has VDD on its top")
    path = variant("rows_disagree", ("ROW row_1 opwor_slice 4800 14280 FS", "ROW row_1 opwor_slice 4800 14280 N", 1))
    result = run_checks(path)
    fails(result, "followpins", "the rows disagree on the rail at y 14.280 um (top of row_0, bottom of row_1): "
          "top of row_0 needs VDD, bottom of row_1 needs VSS")
    fails(result, "followpins", "y 21.840 um (top of row_1) carries a VSS followpin", "where the rows need VDD")


def test_double_row_over_r0_row():
    print("a double-height row from row_0 up finds VSS, VDD and VSS where the rows have them")
    path = variant("double_row", ("ROW row_1 opwor_slice 4800 14280 FS DO 4 BY 1 STEP 13440 0 ;",
                                  "ROW row_1 opwor_slice 4800 14280 FS DO 4 BY 1 STEP 13440 0 ;\n"
                                  "ROW double_0 opwor_slice2 4800 6720 N DO 4 BY 1 STEP 13440 0 ;", 1))
    result = run_checks(path)
    passes(result)
    assert "(and 1 double-height row over them)" in progress(result, "taps")


def test_double_row_over_mx_row():
    print("a double-height row from row_1 up puts VSS on row_1's bottom, where row_0 has VDD on its top")
    path = variant("double_row_odd", ("ROW row_1 opwor_slice 4800 14280 FS DO 4 BY 1 STEP 13440 0 ;",
                                      "ROW row_1 opwor_slice 4800 14280 FS DO 4 BY 1 STEP 13440 0 ;\n"
                                      "ROW double_1 opwor_slice2 4800 14280 N DO 4 BY 1 STEP 13440 0 ;", 1))
    result = run_checks(path)
    fails(result, "followpins", "the rows disagree on the rail at y 14.280 um", only=False)
    fails(result, "taps", "row double_1 runs outside the DIEAREA", only=False)


# taps

@pytest.mark.parametrize("slice_name, old, new, tap", [
    ("u_far", 18240, 24805, "tap_0_0"),
    ("u_near", 58560, 51995, "tap_0_5"),
], ids=["left-tap", "right-tap"])
def test_tap_just_too_far(slice_name, old, new, tap):
    print(f"{slice_name} with its far edge 20.005 um from {tap}")
    path = variant(f"tap_far_{slice_name}", *slice_moved(old, new), base=ROW)
    fails(run_checks(path), "taps", f"{slice_name} reaches 20.005 um from the nearest tap {tap} in row row_0",
          "past the 20.000 um")


@pytest.mark.parametrize("slice_name, old, new, tap", [
    ("u_far", 18240, 24800, "tap_0_0"),
    ("u_near", 58560, 52000, "tap_0_5"),
], ids=["left-tap", "right-tap"])
def test_tap_at_limit(slice_name, old, new, tap):
    print(f"{slice_name} with its far edge exactly 20 um from {tap}; the other slice is 13.44 um from a tap")
    path = variant(f"tap_limit_{slice_name}", *slice_moved(old, new), base=ROW)
    result = run_checks(path)
    passes(result)
    assert progress(result, "taps").endswith(f"(farthest {slice_name}, 20.000 um from {tap})")


def test_row_without_last_tap():
    path = variant("row_without_last_tap", ("tap_1_3 opwor_tap_1", "tap_1_3 opwor_domino_or8_1", 1))
    result = run_checks(path)
    fails(result, "taps", "row row_1 has no opwor_tap_1 on its last site, at (45.120, 14.280) um", only=False)
    fails(result, "taps", "row row_1 has taps on sites 0, row row_0 on sites 0 3", only=False)


def test_row_unknown_orientation():
    path = variant("row_orientation", ("ROW row_1 opwor_slice 4800 14280 FS", "ROW row_1 opwor_slice 4800 14280 MX", 1))
    fails(run_checks(path), "taps", "row row_1 has an unknown orientation MX (DEF line 9)", only=False)


def test_tap_off_site():
    path = variant("tap_off_site", ("( 45120 14280 ) FS", "( 45125 14280 ) FS", 1))
    fails(run_checks(path), "taps", "tap tap_1_3 at (45.125, 14.280) um is not on a site of row row_1", only=False)


@pytest.mark.parametrize("taps, left, right, expected", [
    ([(0, 10, "a"), (50, 60, "b")], 20, 45, (20, "a")),
    ([(0, 10, "a"), (50, 60, "b")], 12, 26, (16, "a")),
    ([(0, 10, "a"), (50, 60, "b")], 34, 48, (16, "b")),
    ([(50, 60, "b"), (0, 10, "a")], 12, 26, (16, "a")),
], ids=["across-the-middle", "near-left", "near-right", "taps-listed-backwards"])
def test_farthest_point(taps, left, right, expected):
    found = checks.farthest(left, right, taps)
    print(f"slice {left} to {right}, taps {taps}: farthest {found}")
    assert found == expected
    assert isinstance(found[0], (int, Fraction))


# missing sections

@pytest.mark.parametrize("keyword, expected", [
    ("COMPONENTS", set(CHECK_NAMES) - {"followpins"}),
    ("SPECIALNETS", {"bus_special", "bus_vias", "supply_vias", "spine_vias", "followpins"}),
    ("NETS", {"bus_special"}),
    ("PINS", {"bus_special"}),
])
def test_missing_section(keyword, expected):
    result = run_checks(case(f"no_{keyword.lower()}.def", without_section(GOOD.read_text(), keyword)))
    assert result.returncode == 1
    assert failed(result) == expected
    for check in expected:
        fails(result, check, f"has no {keyword} section", only=False)


@pytest.mark.parametrize("prefix, expected", [("ROW ", {"taps", "followpins"}), ("DIEAREA ", {"taps"})])
def test_missing_statement(prefix, expected):
    text = "".join(line for line in GOOD.read_text().splitlines(keepends=True) if not line.startswith(prefix))
    result = run_checks(case(f"no_{prefix.strip().lower()}.def", text))
    for check in expected:
        fails(result, check, f"has no {prefix.strip()}", only=False)
    assert failed(result) == expected


# inputs that cannot be read

def test_missing_odb():
    fails(run_checks(GOOD, odb=absent("absent.odb")), "odb", "absent.odb is missing")


def test_empty_odb():
    fails(run_checks(GOOD, odb=case("empty.odb", "")), "odb", "empty.odb is empty")


def test_missing_def():
    fails(run_checks(absent("absent.def")), "def", "absent.def: DEF file not found")


def test_truncated_def():
    lines = GOOD.read_text().splitlines(keepends=True)
    cut = next(index for index, line in enumerate(lines) if "- u_nor " in line)
    print(f"good.def cut after line {cut}, inside COMPONENTS")
    path = case("truncated.def", "".join(lines[:cut]))
    fails(run_checks(path), "def", "truncated.def:", "the file ends inside COMPONENTS (opened on line 27)")


def test_def_cut_mid_entry():
    text = GOOD.read_text()
    cut = text.index("( u_nor HCLR_N )") + len("( u_nor HC")
    path = case("cut_mid_entry.def", text[:cut])
    fails(run_checks(path), "def", "cut_mid_entry.def:", "the file ends inside NETS")


def test_def_bad_number():
    path = variant("bad_number", ("( 18240 6720 ) N", "( 18240 67x0 ) N", 1))
    fails(run_checks(path), "def", "bad_number.def:34:", "'67x0' is not an integer in component u_or1")


def test_def_wrong_count():
    path = variant("wrong_count", ("COMPONENTS 7 ;", "COMPONENTS 8 ;", 1))
    fails(run_checks(path), "def", "COMPONENTS on line 27 says 8 entries but holds 7")


def test_def_garbage():
    path = case("garbage.def", "this is not a DEF\n")
    fails(run_checks(path), "def", "garbage.def:1:", "unknown statement 'this'")


def test_missing_lef():
    lefs = [tech_lef(), *CELL_LEFS, absent("absent.lef")]
    fails(run_checks(GOOD, lefs=lefs), "lef", "absent.lef: LEF file not found")


def test_truncated_lef():
    lines = (ROOT / "lef" / "opwor_tap_1.lef").read_text().splitlines(keepends=True)
    cut = next(index for index, line in enumerate(lines) if "RECT 7.680" in line)
    path = case("tap_truncated.lef", "".join(lines[:cut]))
    lefs = [tech_lef(), CELL_LEFS[0], path, *CELL_LEFS[2:]]
    fails(run_checks(GOOD, lefs=lefs), "lef", "tap_truncated.lef:", "the file ends inside PIN VDD of MACRO opwor_tap_1")


def test_missing_template():
    fails(run_checks(GOOD, template=absent("absent.toml")), "template", "template file not found")
