"""Characteriser against hand figures."""

import json
import math
import re
from pathlib import Path

import pytest

from opwor.char import cell as cell_description
from opwor.char import corners
from opwor.char.cell import Cell
from opwor.char.characterise import ArcPlan, Context, LeakagePlan, PinPlan, run_all
from opwor.char.logic import Function
from opwor.netlist import number
from opwor.char.runner import Pool
from opwor.views import liberty_read
from tests.extracted_run import built, kit, run_case, typical, write_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char_checks"
CELL = "opwor_domino_or8_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RESULT = ROOT / "build" / "char" / "tt" / f"{CELL}.json"
TYPICAL = ROOT / "build" / "lib" / "opwor_typ_1p20V_25C.lib"

NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9
INPUTS = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "PCLK"]
SPARE = ["CK", "RD", "HCLR_N", "RST_N", "EN_N"]

# switch cell
SWITCH = "opwor_check_switch"
RESISTANCE = 4e3
INTERNAL = 10e-15

# point between grid points
SLEW = 0.1
LOAD = 0.01

# Oxide capacitance per area of sg13_lv_nmos, from the kit's toxo of 2.2404 nm at tt.
OXIDE = 3.9 * 8.854e-12 / 2.2404e-9


def capacitors(path):
    """Capacitors of a netlist as (first node, second node, farads)."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() == "c":
            found.append((words[1].upper(), words[2].upper(), number(words[3])))
    return found


def touching(found, node):
    return sum(farads for first, second, farads in found if node in (first, second))


def devices(path):
    """Device lines of a netlist as (name, nodes and model, parameters)."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            found.append((words[0], [word.upper() for word in words[1:] if "=" not in word],
                          dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)))
    return found


def context(folder, cell, netlist):
    pdk = kit()
    corner = typical()
    pool = Pool(folder / "pool", corners.osdi_lines(pdk), 1)
    return Context(cell, corner, str(Path(netlist).resolve()), corner.model_lines(pdk), pool)



def printed(output, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, f"ngspice printed no {name}"
    assert re.fullmatch(r"[-+]?[\d.]+(?:e[-+]?\d+)?", match.group(1)), f"ngspice printed {name} = {match.group(1)}"
    return float(match.group(1))


def close(value, expected, relative, absolute=0.0):
    return abs(value - expected) <= max(relative * abs(expected), absolute)


# pin capacitance

def test_passthrough_pin_capacitance(tmp_path):
    built(EXTRACTED, "extract")
    cell = cell_description.load(CELL)
    assert "CK" in cell.passthrough, f"CK is not a pass-through pin of {CELL}"
    touched = [name for name, nodes, _ in devices(EXTRACTED) if "CK" in nodes]
    assert not touched, f"devices {touched} touch CK"

    # sum the capacitors on CK
    found = capacitors(EXTRACTED)
    hand = touching(found, "CK")
    to_vdd = sum(farads for first, second, farads in found if {first, second} == {"CK", "VDD"})
    print(f"netlist: {hand / PF:.6g} pF on CK, {to_vdd / PF:.6g} pF of it to VDD")

    # measure with the characteriser
    plan = PinPlan(context(tmp_path, cell, EXTRACTED), "CK")
    run_all(plan.context, [plan])
    figures = plan.pin_figures()
    print(f"characteriser: rise {figures['rise_capacitance']:.6g} pF, fall {figures['fall_capacitance']:.6g} pF")
    assert close(figures["rise_capacitance"], hand / PF, 0.01)
    assert close(figures["fall_capacitance"], hand / PF, 0.01)

    # An edge on CK moves charge through its capacitor to VDD only, into the supply on the rise.
    energy = to_vdd * 1.2 ** 2 / PJ
    for state in figures["energies"]:
        print(f"energy when {state['when'] or 'any'}: rise {state['rise_energy']:.5g} pJ, "
              f"fall {state['fall_energy']:.5g} pJ, hand -/+{energy:.5g} pJ")
        assert close(state["rise_energy"], -energy, 0.02)
        assert close(state["fall_energy"], energy, 0.02)


def input_capacitance(folder):
    built(EXTRACTED, "extract")
    plan = PinPlan(context(folder, cell_description.load(CELL), EXTRACTED), "A0")
    run_all(plan.context, [plan])
    figures = plan.pin_figures()
    wiring = touching(capacitors(EXTRACTED), "A0") / PF
    print(f"A0: netlist {wiring:.5g} pF, rise {figures['rise_capacitance']:.5g} pF, "
          f"fall {figures['fall_capacitance']:.5g} pF")
    return wiring, figures


def test_input_pin_capacitance_above_wiring(tmp_path):
    wiring, figures = input_capacitance(tmp_path)

    # The gate adds to the wiring, and cannot add more than its whole oxide capacitance.
    gates = [parameters for _, nodes, parameters in devices(EXTRACTED) if nodes[1] == "A0"]
    assert len(gates) == 1, f"A0 drives {len(gates)} gates, not one"
    oxide = OXIDE * number(gates[0]["w"]) * number(gates[0]["l"]) / PF
    print(f"A0: gate oxide {oxide:.5g} pF, upper bound {wiring + oxide:.5g} pF")
    for edge in ("rise", "fall"):
        assert wiring < figures[f"{edge}_capacitance"] < wiring + oxide


@pytest.mark.xfail(strict=True, reason="A0 fall capacitance 1.756 fF is over 3 times its 0.424 fF of wiring "
                   "(1.271 fF); the gate's oxide alone is 2.8 fF, so the bound is too tight for this gate")
def test_input_pin_capacitance_within_three_times_wiring(tmp_path):
    wiring, figures = input_capacitance(tmp_path)
    for edge in ("rise", "fall"):
        measured = figures[f"{edge}_capacitance"]
        assert measured < 3 * wiring, f"A0 {edge} capacitance is {measured / wiring:.3g} times the wiring"


# arc energy

def switch_cell():
    lines = [
        "* switch buffer: Y to VDD through a switch when A is high, to VSS when A is low",
        f".subckt {SWITCH} A Y VDD VSS",
        "spullup Y VDD A VSS half",
        "spulldown Y VSS VDD A half",
        f".model half sw vt=0.6 vh=0 ron={RESISTANCE:g} roff=1e12",
        f"cinternal Y VSS {INTERNAL:g}",
        f".ends {SWITCH}",
    ]
    print(f"switch cell: {RESISTANCE:g} ohm switches, {INTERNAL:g} F inside")
    return write_case(CASES, f"{SWITCH}.spice", lines)


def test_arc_energy_of_switch_cell(tmp_path):
    cell = Cell(name=SWITCH, kind="combinational", ports=["A", "Y", "VDD", "VSS"], outputs={"Y": Function("A")},
                slews=[0.02, 0.1], loads=[0.005, 0.02], area=1.0)

    # run a 2x2 table
    plan = ArcPlan(context(tmp_path, cell, switch_cell()), "A", "Y")
    run_all(plan.context, [plan])
    arc = plan.arc()
    assert arc["sense"] == "positive_unate"
    energy = INTERNAL * 1.2 ** 2 / PJ

    for row, slew in enumerate(cell.slews):
        for column, load in enumerate(cell.loads):
            rise, fall = arc["rise"]["energy"][row][column], arc["fall"]["energy"][row][column]
            # compare energy with C V^2
            print(f"slew {slew} ns, load {load} pF: rise {rise:.5g} pJ, fall {fall:.3g} pJ, hand {energy:.5g} pJ")

            assert close(rise, energy, 0.03)
            assert abs(fall) < 0.03 * energy

            # check a wrong subtraction lands outside
            charged = load * PF * 1.2 ** 2 / PJ
            for wrong in (energy + charged, energy + charged / 2, energy - charged, energy / 2):
                assert not close(wrong, energy, 0.03)

            # The switch closes as A crosses half the supply, so Y follows one RC from there.
            tau = RESISTANCE * (INTERNAL + load * PF) / NS
            for edge in ("rise", "fall"):
                delay, transition = arc[edge]["delay"][row][column], arc[edge]["transition"][row][column]
                print(f"  {edge}: delay {delay:.4g} ns against ln2 RC {math.log(2) * tau:.4g} ns, "
                      f"transition {transition:.4g} ns against ln4 RC {math.log(4) * tau:.4g} ns")
                assert delay > 0
                assert close(delay, math.log(2) * tau, 0.2)
                assert close(transition, math.log(4) * tau, 0.2)


# leakage

def state_levels(when, names):
    levels = {name: 0 for name in names}
    for term in when.split("&"):
        if term and not term.startswith("!") and term in levels:
            levels[term] = 1
    return levels


def test_leakage_against_operating_point(tmp_path):
    built(EXTRACTED, "extract")
    cell = cell_description.load(CELL)
    wanted = [
        "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!PCLK&!Y",
        "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&PCLK&!Y",
        "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&PCLK&Y",
    ]

    # keep only the wanted states
    plan = LeakagePlan(context(tmp_path, cell, EXTRACTED))
    plan.states = [state for state in plan.states if state["when"] in wanted]
    assert [state["when"] for state in plan.states] == wanted
    run_all(plan.context, [plan])
    table = {row["when"]: row["value"] for row in plan.table()}

    # run an operating point of each
    shares = {}
    for index, when in enumerate(wanted):
        levels = state_levels(when, INPUTS)
        params = {name.lower(): 1.2 * level for name, level in levels.items()}
        params["guess"] = 0 if levels["PCLK"] and any(levels[name] for name in INPUTS[:-1]) else 1.2
        output = run_case(tmp_path / "op", f"state{index}", CASES / "domino_op.sp", EXTRACTED, params)

        # sum -V*I over every source
        volts = {"vdd": 1.2, "vss": 0.0, **params, **{name.lower(): 0.0 for name in SPARE}}
        volts.pop("guess")
        powers = {name: -level * printed(output, f"i(v{name})") for name, level in volts.items()}
        total = sum(powers.values()) / NW
        inputs = total - powers["vdd"] / NW
        shares[when] = inputs / total
        print(f"{when}: characteriser {table[when]:.5g} nW, operating point {total:.5g} nW, "
              f"inputs {inputs:.3g} nW ({100 * shares[when]:.1f}%)")
        assert close(table[when], total, 0.01)

    # check the inputs' share shows
    assert max(shares.values()) > 0.03, "the inputs' power is too small for the check to see it"


# tables between grid points

def lookup(related, kinds):
    library = liberty_read.load(built(TYPICAL, "lib"))
    cell = library.cells[CELL]
    pin = next(group for group in cell.find("pin") if group.names == ["Y"])
    timing = next(group for group in pin.find("timing") if group.get("related_pin") == related)
    found = {}
    for kind in kinds:
        table = library.table(next(group for group in timing.groups if group.kind == kind))
        slews, loads = table.indices
        assert any(low < SLEW < high for low, high in zip(slews, slews[1:])) and SLEW not in slews
        assert any(low < LOAD < high for low, high in zip(loads, loads[1:])) and LOAD not in loads
        found[kind] = table.lookup({"input_net_transition": SLEW, "total_output_net_capacitance": LOAD})
    return found


def test_data_rise_between_grid_points(tmp_path):
    built(EXTRACTED, "extract")

    # interpolate the tables
    table = lookup("A0", ["cell_rise", "rise_transition"])

    # run A0 up after a full precharge
    output = run_case(tmp_path, "a0_rise", CASES / "domino_a0_rise.sp", EXTRACTED, {"slew": f"{SLEW}n", "load": f"{LOAD}p"})
    delay, transition = printed(output, "delay") / NS, printed(output, "transition") / NS
    print(f"A0 to Y rise at {SLEW} ns, {LOAD} pF: table {table['cell_rise']:.5g} ns, ngspice {delay:.5g} ns")
    print(f"Y rise transition: table {table['rise_transition']:.5g} ns, ngspice {transition:.5g} ns")
    assert close(table["cell_rise"], delay, 0.05, 0.002)
    assert close(table["rise_transition"], transition, 0.05, 0.002)


def test_clock_fall_between_grid_points(tmp_path):
    built(EXTRACTED, "extract")

    # read the worst side states and the tables
    result = json.loads(built(RESULT, "char").read_text())
    arc = next(entry for entry in result["arcs"] if entry["related"] == "PCLK" and entry["pin"] == "Y")
    table = lookup("PCLK", ["cell_fall", "fall_transition"])

    # run each worst side state and keep the slowest
    slowest = None
    for index, when in enumerate(arc["fall"]["sides"]):
        levels = state_levels(when, INPUTS[:-1])
        params = {"slew": f"{SLEW}n", "load": f"{LOAD}p", **{f"side_{name.lower()}": level
                                                             for name, level in levels.items()}}
        output = run_case(tmp_path / f"side{index}", "pclk_fall", CASES / "domino_pclk_fall.sp", EXTRACTED, params)
        delay, transition = printed(output, "delay") / NS, printed(output, "transition") / NS
        print(f"PCLK to Y fall when {when}: ngspice {delay:.5g} ns, transition {transition:.5g} ns")
        if slowest is None or delay > slowest[0]:
            slowest = (delay, transition)

    print(f"table: PCLK to Y fall {table['cell_fall']:.5g} ns, transition {table['fall_transition']:.5g} ns")
    assert close(table["cell_fall"], slowest[0], 0.05, 0.002)
    assert close(table["fall_transition"], slowest[1], 0.05, 0.002)
