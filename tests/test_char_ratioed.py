"""Ratioed characterisation cross-checks."""

import json
from pathlib import Path

import pytest

from tests.extracted_run import built, printed, run_case, typical, write_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ratioed"
CELL = "opwor_pseudo_nor8_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RESULT = ROOT / "build" / "char" / "tt" / f"{CELL}.json"
INSTANCE = "xdut A0 LOW LOW LOW LOW LOW LOW LOW Y LOW LOW LOW LOW LOW EN_N VDD VSS " + CELL

# Middle of the tables: 0.15 ns and 0.02 pF.
ROW, COLUMN = 2, 2


def result():
    return json.loads(built(RESULT, "char").read_text())


def leakage(found, when):
    values = [state["value"] for state in found["leakage"] if state["when"] == when]
    assert len(values) == 1, f"leakage state {when} appears {len(values)} times"
    return values[0]


# leakage

def operating_point(tmp_path, name, a0, enable):
    case = write_case(CASES, f"{name}.sp", [
        f"* {CELL} supply power with A0 at {a0} and EN_N at {enable}",
        INSTANCE,
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "vlow LOW 0 0",
        f"va0 A0 0 {{{a0}*vdd}}",
        f"ven EN_N 0 {{{enable}*vdd}}",
        ".control",
        "op",
        "let power_nw = -(i(vvdd) * v(vdd) + i(va0) * v(a0) + i(ven) * v(en_n)) * 1e9",
        "print power_nw",
        ".endc",
    ])
    output = run_case(tmp_path, name, case, EXTRACTED, {})
    return printed(output)["power_nw"]


@pytest.mark.parametrize("a0, enable, when, tolerance", [
    (1, 0, "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!EN_N&!Y", 0.01),
    (1, 1, "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&EN_N&!Y", 0.05),
])
def test_leakage_against_operating_point(tmp_path, a0, enable, when, tolerance):
    """Power from every source, as the characteriser sums it."""
    built(EXTRACTED, "extract")
    stated = leakage(result(), when)
    simulated = operating_point(tmp_path, f"leakage_a0_{a0}_en_{enable}", a0, enable)
    print(f"{when}: characterised {stated:.6g} nW, operating point {simulated:.6g} nW")
    assert simulated > 0
    assert stated == pytest.approx(simulated, rel=tolerance)


# energy

def energy_case(name, vdd, slew, load):
    """A0 falls then rises; static power comes from operating points of both states."""
    ramp = slew / 0.6
    fall, rise, stop = 1e-9, 3e-9, 5e-9
    return write_case(CASES, f"{name}.sp", [
        f"* {CELL} energy of A0 to Y against static power from operating points",
        INSTANCE,
        f"cload Y 0 {load:.6g}",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "vlow LOW 0 0",
        "ven EN_N 0 0",
        f"va0 A0 0 pwl(0 {{vdd}} {fall:.6g} {{vdd}} {fall + ramp:.6g} 0 {rise:.6g} 0 {rise + ramp:.6g} {{vdd}})",
        ".control",
        "* static supply current with A0 high, then low",
        "op",
        "let high = -i(vvdd)",
        "set high = $&high",
        "alter va0 dc = 0",
        "op",
        "let low = -i(vvdd)",
        "set low = $&low",
        "* energy of each edge, static power split at the input's middle",
        f"tran {min(slew / 20, 5e-12):.6g} {stop:.6g}",
        "meas tran middle_fall when v(a0)=0.5*@vvdd[dc] fall=1",
        "meas tran middle_rise when v(a0)=0.5*@vvdd[dc] rise=1",
        f"meas tran drawn_fall integ i(vvdd) from={fall - 0.5e-9:.6g} to={rise - 0.5e-9:.6g}",
        f"meas tran drawn_rise integ i(vvdd) from={rise - 0.5e-9:.6g} to={stop:.6g}",
        "let vdd_volts = @vvdd[dc]",
        "let high = $high",
        "let low = $low",
        f"let rise_energy = -drawn_fall * vdd_volts - high * vdd_volts * (middle_fall - {fall - 0.5e-9:.6g})"
        f" - low * vdd_volts * ({rise - 0.5e-9:.6g} - middle_fall) - {load:.6g} * vdd_volts * vdd_volts",
        f"let fall_energy = -drawn_rise * vdd_volts - low * vdd_volts * (middle_rise - {rise - 0.5e-9:.6g})"
        f" - high * vdd_volts * ({stop:.6g} - middle_rise)",
        "let static_nw = high * vdd_volts * 1e9",
        "print rise_energy fall_energy static_nw",
        ".endc",
    ])


def test_energy_against_second_simulation(tmp_path):
    built(EXTRACTED, "extract")
    found = result()
    corner = typical()
    slew, load = found["slews"][ROW] * 1e-9, found["loads"][COLUMN] * 1e-12
    arc = next(arc for arc in found["arcs"] if arc["related"] == "A0" and arc["pin"] == "Y")
    case = energy_case("energy_a0", corner.vdd, slew, load)
    values = printed(run_case(tmp_path, "energy_a0", case, EXTRACTED, {}))

    # Y rises when A0 falls; Liberty's rise energy leaves out the load's CV2
    for edge in ("rise", "fall"):
        stated = arc[edge]["energy"][ROW][COLUMN] * 1e-12
        simulated = values[f"{edge}_energy"]
        print(f"Y {edge}: characterised {stated * 1e15:.4g} fJ, second run {simulated * 1e15:.4g} fJ")
        assert stated == pytest.approx(simulated, rel=0.05)

    # The static power over the window would dwarf either edge if it stayed in.
    print(f"static power with A0 high: {values['static_nw']:.6g} nW")
    assert values["static_nw"] * 1e-9 * 1e-9 > 2 * max(abs(values["rise_energy"]), abs(values["fall_energy"]))
