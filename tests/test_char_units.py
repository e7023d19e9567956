"""Characteriser unit tests."""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from opwor.char import cell as cell_description
from opwor.char import liberty, logic, measure, units, waveform
from opwor.char.cell import CellError
from opwor.char.characterise import Leakage, PinPlan, capacitance_states, pin_states
from opwor.char.corners import Corner, CornerError, liberty_suffix
from opwor.char.liberty import LibertyError
from opwor.char.logic import Function, FunctionError
from opwor.char.measure import Edge, MeasureError
from opwor.char.runner import Pool, RunError, fatal_lines
from opwor.char.sequential import Machine, quiet_event, quiet_events
from opwor.char.units import UnitError
from opwor.char.waveform import Waveform, WaveformError
from opwor.netlist import NetlistError, number

CASES = Path(__file__).resolve().parent / "cases" / "char"
TREE = CASES / "tree"

NS = 1e-9
VDD = 1.2
VECTORS = ["v(a)", "v(y)", "i(vvdd)"]


def case(name, text):
    """Write one input under tests/cases/char, and return its path."""
    path = CASES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def absent(name):
    path = CASES / name
    assert not path.exists(), f"{path} must not exist"
    return path


def refused(error, call, *words):
    with pytest.raises(error) as caught:
        call()
    message = str(caught.value)
    print(f"refused: {message}")
    for word in words:
        assert word in message, f"{word!r} is not in {message!r}"
    return message


def close(found, wanted, relative=1e-6):
    assert found == pytest.approx(wanted, rel=relative), f"{found!r} is not {wanted!r}"


# waveform reader

HEADER = " time              v(a)              v(y)              i(vvdd)          "
ROWS = [
    " 0.0000000000e+00  0.0000000000e+00  1.2000000000e+00 -1.0000000000e-06 ",
    " 1.0000000000e-09  6.0000000000e-01  6.0000000000e-01 -2.0000000000e-04 ",
    " 2.0000000000e-09  1.2000000000e+00  0.0000000000e+00 -1.0000000000e-06 ",
]
STOP = 2 * NS


def wave_file(name, rows=ROWS, header=HEADER):
    lines = ([header] if header else []) + rows
    return case(name, "".join(f"{line}\n" for line in lines))


def test_read_good_file():
    path = wave_file("wave_good.txt")
    wave = waveform.read(path, VECTORS, STOP)
    print(f"waveform: read {len(wave.time)} rows from {path.name}")
    assert list(wave.time) == [0.0, 1 * NS, 2 * NS]
    assert list(wave["v(y)"]) == [1.2, 0.6, 0.0]
    assert list(wave["I(VVDD)"]) == [-1e-6, -2e-4, -1e-6]
    close(wave.value("v(a)", 0.5 * NS), 0.3)


def test_read_stop_tolerance():
    path = wave_file("wave_good.txt")
    waveform.read(path, VECTORS, STOP * (1 + 0.5e-6))
    print("waveform: an end 0.5 ppm short of the stop passes")
    refused(WaveformError, lambda: waveform.read(path, VECTORS, STOP * (1 + 2e-6)), "before the stop")


@pytest.mark.parametrize("name, rows, header, words", [
    ("wave_empty.txt", [], "", ["0 lines", "too few"]),
    ("wave_short.txt", ROWS[:1], HEADER, ["2 lines", "too few"]),
    ("wave_header.txt", ROWS, " time v(a) v(z) i(vvdd)", ["header", "v(z)"]),
    ("wave_column.txt", [ROWS[0], " 1.0000000000e-09  6.0000000000e-01  6.0000000000e-01", ROWS[2]], HEADER,
     [":3:", "3 columns where 4"]),
    ("wave_garbled.txt", [ROWS[0], ROWS[1].replace("6.0000000000e-01 ", "6.00000O0000e-01 ", 1), ROWS[2]], HEADER,
     [":3:", "not a number"]),
    ("wave_nan.txt", [ROWS[0], ROWS[1].replace("-2.0000000000e-04", "nan"), ROWS[2]], HEADER,
     [":3:", "not finite"]),
    ("wave_backwards.txt", [ROWS[0], ROWS[2], ROWS[1]], HEADER, ["backwards"]),
    ("wave_truncated.txt", ROWS[:2], HEADER, ["ends at 1e-09 s", "before the stop"]),
])
def test_read_refuses(name, rows, header, words):
    path = wave_file(name, rows, header)
    print(f"waveform: reading {name}")
    refused(WaveformError, lambda: waveform.read(path, VECTORS, STOP), str(path), *words)


def test_read_missing_file():
    path = absent("wave_absent.txt")
    refused(WaveformError, lambda: waveform.read(path, VECTORS, STOP), str(path), "missing")


# crossing, integral and mean

def test_crossing_just_past_level():
    time = [0.0, 1 * NS, 2 * NS]
    values = [0.0, 0.61, 0.0]
    rise = waveform.crossing(time, values, 0.6, True)
    fall = waveform.crossing(time, values, 0.6, False)
    print(f"crossing: rise at {rise:.6e} s, fall at {fall:.6e} s")
    close(rise, 0.6 / 0.61 * NS)
    close(fall, (1 + 0.01 / 0.61) * NS)


def test_crossing_just_short_of_level():
    time = [0.0, 1 * NS, 2 * NS]
    values = [0.0, 0.599, 0.0]
    refused(WaveformError, lambda: waveform.crossing(time, values, 0.6, True), "no rise through 0.6 V")
    refused(WaveformError, lambda: waveform.crossing(time, values, 0.6, False), "no fall through 0.6 V")


def test_crossing_direction():
    time = [0.0, 1 * NS]
    falling = [1.2, 0.0]
    refused(WaveformError, lambda: waveform.crossing(time, falling, 0.6, True), "no rise")
    close(waveform.crossing(time, falling, 0.6, False), 0.5 * NS)
    refused(WaveformError, lambda: waveform.crossing(time, falling[::-1], 0.6, False), "no fall")
    print("crossing: a fall is never taken for a rise, nor a rise for a fall")


def test_crossing_start_skips_earlier():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS]
    values = [0.0, 1.2, 0.0, 1.2]
    close(waveform.crossing(time, values, 0.6, True), 0.5 * NS)
    close(waveform.crossing(time, values, 0.6, True, 0.5 * NS), 0.5 * NS)
    close(waveform.crossing(time, values, 0.6, True, 0.5001 * NS), 2.5 * NS)
    close(waveform.crossing(time, values, 0.6, True, 1 * NS), 2.5 * NS)
    print("crossing: start skips the rise at 0.5 ns")
    refused(WaveformError, lambda: waveform.crossing(time, values, 0.6, True, 2.6 * NS), "after 2.6e-09 s")


def test_integral_and_mean():
    time = [0.0, 1 * NS, 2 * NS]
    values = [0.0, 1.0, 1.0]

    # interpolate both ends
    close(waveform.integral(time, values, 0.5 * NS, 1.5 * NS), (0.375 + 0.5) * NS)
    close(waveform.mean(time, values, 1 * NS, 2 * NS), 1.0)
    print("integral: a ramp and a flat part match the hand values")

    # refuse empty and outside spans
    refused(WaveformError, lambda: waveform.integral(time, values, 1 * NS, 1 * NS), "empty")
    refused(WaveformError, lambda: waveform.integral(time, values, -0.1 * NS, 1 * NS), "outside the run")
    close(waveform.integral(time, values, 1 * NS, 2 * NS * (1 + 0.5e-6)), 1 * NS)
    refused(WaveformError, lambda: waveform.integral(time, values, 1 * NS, 2 * NS * (1 + 2e-6)), "outside the run")


# arcs on synthetic waveforms

GRID = np.linspace(0.0, 4 * NS, 4001)
EDGE_START, EDGE_END = 1.0 * NS, 3.0 * NS
PULSE = 1e-3

# A trapezoid with 1 ps sides over a 0.1 ns base holds its height times 0.099 ns.
PULSE_AREA = PULSE * 0.099 * NS


def shape(points):
    """Piecewise linear signal on the grid through (time in ns, value) points."""
    times, values = zip(*points)
    return np.interp(GRID, np.array(times) * NS, values)


def swing(start, end, rising, final=VDD):
    first, last = (0.0, final) if rising else (VDD, VDD - final)
    return shape([(0.0, first), (start, first), (end, last), (4.0, last)])


def pulse(start, height):
    return shape([(0.0, 0.0), (start, 0.0), (start + 0.001, height), (start + 0.099, height),
                  (start + 0.1, 0.0), (4.0, 0.0)])


def supply(before, after, middle):
    """Supply current drawn: static before, a pulse, static after; sign as ngspice's i(vvdd)."""
    static = shape([(0.0, before), (middle - 0.001, before), (middle + 0.001, after), (4.0, after)])
    return -(static + pulse(1.15, PULSE))


def arc_wave(input_rising, output_rising, before=0.0, after=0.0, final=VDD):
    columns = {
        "v(a)": swing(1.0, 1.1, input_rising),
        "v(y)": swing(1.1, 1.3, output_rising, final),
        "i(vvdd)": supply(before, after, 1.2),
    }
    return Waveform(GRID, columns, "synthetic")


def hand_energy(output_rising, load):
    """1.2 V times 1 mA times 0.099 ns, less 1.2 V squared times the load on a rising output."""
    assert load in (0.0, 10e-15)
    return 1.188e-13 - (1.44e-14 if output_rising and load else 0.0)


@pytest.mark.parametrize("input_rising, output_rising", [(True, False), (False, True), (True, True)])
def test_arc_delay_and_transition(input_rising, output_rising):
    wave = arc_wave(input_rising, output_rising)
    edge = Edge("A", input_rising, EDGE_START, EDGE_END, "Y", output_rising)
    found = measure.arc(wave, edge, VDD, 0.0, "A to Y")
    print(f"arc: delay {found['delay'] / NS:.6f} ns, transition {found['transition'] / NS:.6f} ns")

    # 50% points at 1.05 ns and 1.2 ns, 20% and 80% at 1.14 ns and 1.26 ns
    close(found["delay"], 0.15 * NS)
    close(found["transition"], 0.12 * NS)


def test_arc_swapped_edge():
    wave = arc_wave(True, False)
    edge = Edge("A", True, EDGE_START, EDGE_END, "Y", True)
    refused(MeasureError, lambda: measure.arc(wave, edge, VDD, 0.0, "A to Y"), "A to Y", "v(Y)", "not settled")


@pytest.mark.parametrize("output_rising", [True, False])
def test_arc_settled_limit(output_rising):
    edge = Edge("A", not output_rising, EDGE_START, EDGE_END, "Y", output_rising)

    # pass just inside 2% of the supply
    measure.arc(arc_wave(not output_rising, output_rising, final=VDD - 0.023), edge, VDD, 0.0, "A to Y")
    print("arc: an output 23 mV off the rail counts as settled")

    # fail just past it
    wave = arc_wave(not output_rising, output_rising, final=VDD - 0.025)
    refused(MeasureError, lambda: measure.arc(wave, edge, VDD, 0.0, "A to Y"), "at 3e-09 s", "not settled")


@pytest.mark.parametrize("output_rising", [True, False])
@pytest.mark.parametrize("load", [0.0, 10e-15])
def test_arc_energy_of_pulse(output_rising, load):
    wave = arc_wave(not output_rising, output_rising)
    edge = Edge("A", not output_rising, EDGE_START, EDGE_END, "Y", output_rising)
    found = measure.arc(wave, edge, VDD, load, "A to Y")
    wanted = hand_energy(output_rising, load)
    print(f"arc: energy {found['energy']:.6e} J, hand {wanted:.6e} J")
    close(found["energy"], wanted)


@pytest.mark.parametrize("before, after", [(2e-6, 5e-6), (5e-6, 2e-6)])
@pytest.mark.parametrize("output_rising", [True, False])
def test_arc_energy_less_static(before, after, output_rising):
    wave = arc_wave(not output_rising, output_rising, before, after)
    edge = Edge("A", not output_rising, EDGE_START, EDGE_END, "Y", output_rising)
    load = 10e-15
    found = measure.arc(wave, edge, VDD, load, "A to Y")
    wanted = hand_energy(output_rising, load)
    print(f"arc: static {before:g} A then {after:g} A, energy {found['energy']:.6e} J, hand {wanted:.6e} J")
    close(found["energy"], wanted)


@pytest.mark.parametrize("before, after", [(2e-6, 80e-6), (80e-6, 2e-6)])
@pytest.mark.parametrize("output_rising", [True, False])
def test_arc_energy_ratioed_split(before, after, output_rising):
    wave = arc_wave(not output_rising, output_rising)
    wave.columns["i(vvdd)"] = supply(before, after, 1.05)
    edge = Edge("A", not output_rising, EDGE_START, EDGE_END, "Y", output_rising)
    load = 10e-15
    wanted = hand_energy(output_rising, load)

    # split at the input's 50% point, where the static path switches
    found = measure.arc(wave, edge, VDD, load, "A to Y", ratioed=True)
    print(f"arc: ratioed, static {before:g} A then {after:g} A, energy {found['energy']:.6e} J, hand {wanted:.6e} J")
    close(found["energy"], wanted)

    # the output's 50% point, 0.15 ns later, books the difference as energy
    plain = measure.arc(wave, edge, VDD, load, "A to Y")
    shift = (after - before) * VDD * 0.15 * NS
    print(f"arc: split at the output, energy {plain['energy']:.6e} J, {shift:.3e} J off")
    close(plain["energy"], wanted + shift)


# pin charge and energy

PIN_CURRENT = 1e-4


def pin_wave(sign=1.0, supply_height=0.0):
    columns = {
        "v(a)": shape([(0.0, 0.0), (1.0, 0.0), (1.1, VDD), (2.0, VDD), (2.1, 0.0), (4.0, 0.0)]),
        "i(v_a)": sign * (pulse(2.0, PIN_CURRENT) - pulse(1.0, PIN_CURRENT)),
        "i(vvdd)": -pulse(1.2, supply_height),
    }
    return Waveform(GRID, columns, "synthetic")


def test_pin_charge_over_swing():
    wave = pin_wave(supply_height=PULSE)
    rise = measure.pin(wave, Edge("A", True, 1.0 * NS, 2.0 * NS), VDD, "A rise")
    fall = measure.pin(wave, Edge("A", False, 2.0 * NS, 3.0 * NS), VDD, "A fall")
    wanted = PIN_CURRENT * 0.099 * NS / VDD
    print(f"pin: {rise['capacitance']:.6e} F rising, {fall['capacitance']:.6e} F falling, hand {wanted:.6e} F")
    close(rise["capacitance"], wanted)
    close(fall["capacitance"], wanted)
    close(rise["energy"], VDD * PULSE_AREA)
    assert abs(fall["energy"]) < 1e-6 * VDD * PULSE_AREA


def test_pin_charge_sign():
    wave = pin_wave(sign=-1.0)
    rise = measure.pin(wave, Edge("A", True, 1.0 * NS, 2.0 * NS), VDD, "A rise")
    fall = measure.pin(wave, Edge("A", False, 2.0 * NS, 3.0 * NS), VDD, "A fall")
    print(f"pin: reversed currents give {rise['capacitance']:.3e} F and {fall['capacitance']:.3e} F")
    close(rise["capacitance"], -PIN_CURRENT * 0.099 * NS / VDD)
    close(fall["capacitance"], -PIN_CURRENT * 0.099 * NS / VDD)


def test_pin_not_settled():
    wave = pin_wave()
    edge = Edge("A", True, 1.0 * NS, 1.05 * NS)
    refused(MeasureError, lambda: measure.pin(wave, edge, VDD, "A rise"), "A rise", "not settled at VDD")


# slowest side states

def delays(*values):
    return {index: {"delay": value} for index, value in enumerate(values)}


def test_slowest():
    assert measure.slowest(delays(1.0, 2.0)) == [1]
    assert measure.slowest(delays(2.0, 1.0)) == [0]
    assert measure.slowest(delays(1.0, 3.0, 2.0), 2) == [1, 2]
    assert measure.slowest(delays(3.0, 1.0, 2.0), 2) == [0, 2]
    print("slowest: unequal delays pick the slowest in both orders")

    # break ties by the earlier key
    assert measure.slowest(delays(2.0, 2.0, 1.0)) == [0]
    assert measure.slowest(delays(1.0, 2.0, 2.0)) == [1]
    assert measure.slowest(delays(2.0, 1.0, 2.0), 2) == [0, 2]
    print("slowest: ties go to the earlier key")

    refused(MeasureError, lambda: measure.slowest({}), "no side state")


# unit checks

def test_units_time_tables():
    assert units.check_table([[0.03, 0.05], [0.04, 0.06]], "time", "delay") == [[0.03, 0.05], [0.04, 0.06]]
    refused(UnitError, lambda: units.check_table([[1.4e-10, 1.6e-10]], "time", "delay"), "delay", "(ns)")
    refused(UnitError, lambda: units.check_table([[141.0, 0.05]], "time", "delay"), "141", "(ns)")

    # check the table bounds
    units.check_table([[1e-3, -50.0], [50.0, 0.0]], "time", "delay")
    refused(UnitError, lambda: units.check_table([[0.99e-3, 0.0]], "time", "delay"), "largest value")
    refused(UnitError, lambda: units.check_table([[50.001]], "time", "delay"), "50")
    refused(UnitError, lambda: units.check_table([[-50.001, 1.0]], "time", "delay"), "-50")
    print("units: times in s and ps are caught, the bounds hold")


@pytest.mark.parametrize("kind, inside, past", [
    ("capacitance", [1e-5, 1.0], [0.99e-5, 1.0001, 2.5, 2.5e-15, 0.0]),
    ("energy", [-0.1, 0.0, 10.0], [-0.1001, 10.0001]),
    ("leakage", [-1e-2, 0.0, 1e6], [-1.01e-2, 1.000001e6]),
    ("time", [-50.0, 50.0], [-50.001, 50.001, 141.0]),
])
def test_units_bounds(kind, inside, past):
    for value in inside:
        assert units.check(value, kind, kind) == value
    print(f"units: {kind} passes {inside}")
    for value in past + [math.nan, math.inf, -math.inf]:
        refused(UnitError, lambda: units.check(value, kind, kind), kind)


# boolean functions

def truth(text, reference, names):
    function = Function(text)
    assert function.names == sorted(names)
    for state in logic.states(names):
        assert function(state) == bool(reference(**state)), f"{text} at {state}"
    print(f"logic: {text} matches its truth table")


def test_logic_precedence():
    truth("!A&B|C^D", lambda A, B, C, D: ((not A) and B) or (C != D), "ABCD")
    truth("A|B^C&D", lambda A, B, C, D: A or (B != (C and D)), "ABCD")
    truth("A^B|C", lambda A, B, C: (A != B) or C, "ABC")
    truth("A+B*C", lambda A, B, C: A or (B and C), "ABC")
    truth("!(A|B)&C", lambda A, B, C: (not (A or B)) and C, "ABC")


def test_logic_primes_and_constants():
    truth("A'", lambda A: not A, "A")
    truth("A''", lambda A: A, "A")
    truth("(A&B)'|C", lambda A, B, C: (not (A and B)) or C, "ABC")
    truth("!A'", lambda A: A, "A")
    truth("A&1", lambda A: A, "A")
    truth("A|0", lambda A: A, "A")
    assert Function("1")({}) is True and Function("0")({}) is False
    assert Function("A0&B1").names == ["A0", "B1"]


@pytest.mark.parametrize("text", ["", "A&", "&A", "A|(B", "A)", "()", "A$B", "A B", "10", "!"])
def test_logic_garbled(text):
    refused(FunctionError, lambda: Function(text), repr(text))


def test_logic_missing_pin():
    refused(FunctionError, lambda: Function("A&B")({"A": 1}), "needs B")


def test_logic_sensitising_domino():
    function = Function("(A0|A1|A2|A3|A4|A5|A6|A7)&PCLK")
    clock = logic.sensitising(function, "PCLK", function.names)
    print(f"logic: PCLK has {len(clock)} side states")
    assert len(clock) == 255
    assert all(sense == "positive_unate" for _, sense in clock)
    assert all(any(side[f"A{index}"] for index in range(8)) for side, _ in clock)

    # check a data input
    data = logic.sensitising(function, "A3", function.names)
    print(f"logic: A3 has side states {data}")
    wanted = {f"A{index}": 0 for index in range(8) if index != 3} | {"PCLK": 1}
    assert data == [(wanted, "positive_unate")]


def test_logic_sensitising_senses():
    nand = Function("!(A&B)")
    assert logic.sensitising(nand, "A", nand.names) == [({"B": 1}, "negative_unate")]
    xor = Function("A^B")
    assert logic.sensitising(xor, "A", xor.names) == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    print("logic: NAND is negative unate, XOR has both senses")


def test_logic_when():
    assert logic.when({"A": 1, "B": 0, "Y": 1}, ["A", "B", "Y"]) == "A&!B&Y"
    assert logic.when({"A": 0, "B": 1}, ["B", "A"]) == "B&!A"
    assert logic.when({}, []) == ""
    assert [logic.when(state, ["A", "B"]) for state in logic.states(["A", "B"])] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    print("logic: when strings follow the given order")


# cell descriptions

GOOD_TOML = """kind = "combinational"
slews_ns = [0.02, 0.1]
loads_pf = [0.001, 0.01]

[outputs]
Y = "!(A&B)"
"""

DOMINO_TOML = """kind = "precharged"
clock = "PCLK"
probe = "X"
slews_ns = [0.02, 0.1]
loads_pf = [0.001, 0.01]
constraint_slews_ns = [0.02, 0.1, 0.5]

[outputs]
Y = "(A|B)&PCLK"
"""


def schematic_text(name):
    return f"* {name}\n.subckt {name} A B PCLK\n+ Y VDD VSS\n.ends {name}\n"


def lef_text(name):
    return f"MACRO {name}\n  CLASS CORE ;\n  SIZE 13.440 BY 7.560 ;\nEND {name}\n"


def fake_cell(name, toml, schematic=schematic_text, lef=lef_text):
    """A cell under tests/cases/char/tree, by default with ports A B PCLK Y VDD VSS; None leaves a file out."""
    case(f"tree/cells/{name}/char.toml", toml)
    if schematic:
        case(f"tree/cells/{name}/{name}.spice", schematic(name))
    else:
        absent(f"tree/cells/{name}/{name}.spice")
    if lef:
        case(f"tree/lef/{name}.lef", lef(name))
    else:
        absent(f"tree/lef/{name}.lef")
    return name


def test_cell_good():
    cell = cell_description.load(fake_cell("good_nand", GOOD_TOML), TREE)
    print(f"cell: {cell.name} has inputs {cell.inputs}, area {cell.area}")
    assert cell.kind == "combinational"
    assert cell.ports == ["A", "B", "PCLK", "Y", "VDD", "VSS"]
    assert cell.inputs == ["A", "B", "PCLK"]
    assert cell.used == ["A", "B"]
    assert cell.passthrough == ["PCLK"]
    assert cell.slews == [0.02, 0.1] and cell.loads == [0.001, 0.01]
    assert cell.area == 101.6064
    assert cell.outputs["Y"]({"A": 1, "B": 1}) is False


def test_cell_good_domino():
    cell = cell_description.load(fake_cell("good_domino", DOMINO_TOML), TREE)
    print(f"cell: {cell.name} has clock {cell.clock} and data {cell.data}")
    assert cell.kind == "precharged" and cell.clock == "PCLK"
    assert cell.data == ["A", "B"]


@pytest.mark.parametrize("name, toml, words", [
    ("wrong_kind", GOOD_TOML.replace("combinational", "dynamic"), ["kind 'dynamic'"]),
    ("output_not_port", GOOD_TOML.replace('Y = "', 'Z = "'), ["output Z is not a port"]),
    ("reads_non_port", GOOD_TOML.replace("!(A&B)", "!(A&Q)"), ["reads Q"]),
    ("reads_supply", GOOD_TOML.replace("!(A&B)", "!(A&VDD)"), ["reads VDD"]),
    ("reads_output", GOOD_TOML.replace("!(A&B)", "!(A&Y)"), ["reads Y"]),
    ("garbled_function", GOOD_TOML.replace("!(A&B)", "!(A&B"), ["output Y", "missing )"]),
    ("no_outputs", GOOD_TOML.split("[outputs]")[0], ["needs outputs"]),
    ("slews_falling", GOOD_TOML.replace("[0.02, 0.1]", "[0.1, 0.02]"), ["slews_ns must rise strictly"]),
    ("slews_equal", GOOD_TOML.replace("[0.02, 0.1]", "[0.1, 0.1]"), ["slews_ns must rise strictly"]),
    ("slews_single", GOOD_TOML.replace("[0.02, 0.1]", "[0.02]"), ["slews_ns must list at least two"]),
    ("slews_low", GOOD_TOML.replace("[0.02, 0.1]", "[0.0049, 0.1]"), ["slews_ns holds 0.0049"]),
    ("slews_high", GOOD_TOML.replace("[0.02, 0.1]", "[0.02, 5.01]"), ["slews_ns holds 5.01"]),
    ("loads_low", GOOD_TOML.replace("[0.001, 0.01]", "[0.000099, 0.01]"), ["loads_pf holds 9.9e-05"]),
    ("loads_high", GOOD_TOML.replace("[0.001, 0.01]", "[0.001, 2.01]"), ["loads_pf holds 2.01"]),
    ("garbled_toml", GOOD_TOML.replace("kind = ", "kind "), ["char.toml"]),
    ("domino_no_clock", DOMINO_TOML.replace('clock = "PCLK"\n', ""), ["needs a clock"]),
    ("domino_clock_unread", DOMINO_TOML.replace("(A|B)&PCLK", "A|B"), ["needs a clock"]),
    ("domino_no_probe", DOMINO_TOML.replace('probe = "X"\n', ""), ["needs the probe"]),
])
def test_cell_refused(name, toml, words):
    fake_cell(name, toml)
    refused(CellError, lambda: cell_description.load(name, TREE), name, *words)


def test_cell_limits_inside():
    toml = GOOD_TOML.replace("[0.02, 0.1]", "[0.005, 5.0]").replace("[0.001, 0.01]", "[0.0001, 2.0]")
    cell = cell_description.load(fake_cell("limits_inside", toml), TREE)
    print(f"cell: slews {cell.slews} and loads {cell.loads} pass")
    assert cell.slews == [0.005, 5.0] and cell.loads == [0.0001, 2.0]


def test_cell_missing_files():
    fake_cell("no_schematic", GOOD_TOML, schematic=None)
    refused(CellError, lambda: cell_description.load("no_schematic", TREE), "schematic", "missing")
    fake_cell("no_lef", GOOD_TOML, lef=None)
    refused(CellError, lambda: cell_description.load("no_lef", TREE), "LEF", "missing")
    absent("tree/cells/no_description")
    refused(CellError, lambda: cell_description.load("no_description", TREE), "char.toml", "missing")


def test_cell_bad_schematic_and_lef():
    name = fake_cell("no_vss", GOOD_TOML, schematic=lambda name: f".subckt {name} A B PCLK Y VDD\n.ends\n")
    refused(CellError, lambda: cell_description.load(name, TREE), "no VSS port")

    name = fake_cell("other_subckt", GOOD_TOML, schematic=lambda name: ".subckt other A B PCLK Y VDD VSS\n.ends\n")
    refused(CellError, lambda: cell_description.load(name, TREE), f"no .subckt {name}")

    name = fake_cell("no_size", GOOD_TOML, lef=lambda name: f"MACRO {name}\n  CLASS CORE ;\nEND {name}\n")
    refused(CellError, lambda: cell_description.load(name, TREE), "has no SIZE")


@pytest.mark.parametrize("name, toml", [
    ("outputs_not_table", GOOD_TOML.replace('[outputs]\nY = "!(A&B)"\n', 'outputs = "!(A&B)"\n')),
    ("function_not_text", GOOD_TOML.replace('"!(A&B)"', "1")),
])
def test_cell_garbled_outputs(name, toml):
    fake_cell(name, toml)
    refused(CellError, lambda: cell_description.load(name, TREE), name)


# ngspice runner

CLEAN_OUTPUT = """
Note: No compatibility mode selected!


Circuit: * clean

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
i(v1) = -1.000000000e-03
ngspice-45 done
"""


def test_fatal_lines():
    assert fatal_lines(CLEAN_OUTPUT) == []
    found = fatal_lines("Circuit: * bad\n    Simulation interrupted due to error!\n")
    assert found == ["Simulation interrupted due to error!"]
    print(f"runner: found {found} inside a line")

    # stdout without a final newline joins the first stderr line
    stdout, stderr = CLEAN_OUTPUT.rstrip("\n"), "Error: no such vector nosuch\n  in term: v(nosuch)\n"
    found = fatal_lines(stdout + stderr)
    print(f"runner: found {found} in the stderr part")
    assert len(found) == 1 and "no such vector nosuch" in found[0]
    for line in ["warning, can't find model 'nodiode' from line", "could not find a valid modelname",
                 "doAnalyses: TRAN:  Timestep too small", "singular matrix:  check node y",
                 "Error: unknown subckt: x1 a 0 nosuch"]:
        assert fatal_lines(f"ok\n{line}\nok\n") == [line], line


class FakeJob:
    def __init__(self, name, deck):
        self.name = name
        self.deck = deck
        self.transients = 0

    def collect(self, folder, output):
        assert (folder / "deck.sp").read_text() == self.deck
        current = [line for line in output.splitlines() if line.startswith("i(v1) = ")]
        assert len(current) == 1, f"no current in {output!r}"
        return float(current[0].split("=")[1])


DECKS = {
    "run_clean.sp": "* clean resistor\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint i(v1)\nquit\n.endc\n.end\n",
    "run_model.sp": "* undefined model\nv1 a 0 1\nd1 a b nodiode\nr1 b 0 1k\n.op\n.end\n",
    "run_control.sp": "* bad expression in control\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint i(v1)\n"
                      "let x = nosuch + 1\nquit\n.endc\n.end\n",
}


def test_pool_run(tmp_path):
    pool = Pool(tmp_path / "pool", [], 1)
    decks = {name: case(name, text).read_text() for name, text in DECKS.items()}

    # return collect's value
    value = pool.run(FakeJob("clean", decks["run_clean.sp"]))
    print(f"runner: clean deck gives i(v1) = {value}")
    close(value, -1e-3)

    # refuse a failed run and an error line
    refused(RunError, lambda: pool.run(FakeJob("model", decks["run_model.sp"])), "model", "exited 1")
    refused(RunError, lambda: pool.run(FakeJob("control", decks["run_control.sp"])), "control", "reported",
            "nosuch")
    assert "nosuch" in (tmp_path / "pool" / "worker0" / "deck.out").read_text()


# leakage output

LEAKAGE_GOOD = """No. of Data Rows : 1
state 0
i(vvdd) = -1.000000000e-09
i(v_a) = 0.000000000e+00
i(v_b) = 0.000000000e+00
end 0
No. of Data Rows : 1
state 1
i(vvdd) = -2.000000000e-09
i(v_a) = 0.000000000e+00
i(v_b) = -3.000000000e-12
end 1
ngspice-45 done
"""

LEAKAGE_STATES = [
    {"index": 0, "levels": {"A": 0.0, "B": 0.0}},
    {"index": 1, "levels": {"A": 0.0, "B": VDD}},
]


def leakage():
    return Leakage("fake_nand", "", LEAKAGE_STATES, ["A", "B"], VDD)


def test_leakage_good():
    text = case("leakage_good.txt", LEAKAGE_GOOD).read_text()
    powers = leakage().collect(CASES, text)
    print(f"leakage: powers {powers}")
    assert sorted(powers) == [0, 1]
    close(powers[0], VDD * 1e-9)
    close(powers[1], VDD * 2e-9 + VDD * 3e-12)


@pytest.mark.parametrize("name, text, words", [
    ("leakage_no_block.txt", LEAKAGE_GOOD.split("No. of Data Rows : 1\nstate 1")[0], ["1 operating points"]),
    ("leakage_no_end.txt", LEAKAGE_GOOD.replace("end 1\n", ""), ["1 operating points"]),
    ("leakage_no_current.txt", LEAKAGE_GOOD.replace("i(v_b) = -3.000000000e-12\n", ""), ["state 1", "v_b"]),
    ("leakage_garbled.txt", LEAKAGE_GOOD.replace("-2.000000000e-09", "-2.0000O0000e-09"), ["state 1", "no number"]),
    ("leakage_order.txt", LEAKAGE_GOOD.split("No. of Data Rows : 1\n", 2)[2].replace("ngspice-45 done\n", "")
     + LEAKAGE_GOOD.split("No. of Data Rows : 1\n", 2)[1], ["state 1 printed where 0"]),
])
def test_leakage_refused(name, text, words):
    text = case(name, text).read_text()
    refused(MeasureError, lambda: leakage().collect(CASES, text), "fake_nand", *words)


# liberty check

TT = Corner("tt", "tt", 1.2, 25.0)
SS = Corner("ss", "ss", 1.08, 125.0, res="wcs", cap="wcs")


def table(*rows):
    return [list(row) for row in rows]


def result():
    edge = {
        "delay": table((0.03, 0.05), (0.04, 0.06)),
        "transition": table((0.02, 0.07), (0.03, 0.08)),
        "energy": table((0.001, 0.0012), (0.0011, 0.0013)),
    }
    return {
        "cell": "fake_nand", "corner": "tt", "library": "opwor_typ_1p20V_25C", "vdd": 1.2, "temp": 25.0,
        "slews": [0.02, 0.1], "loads": [0.001, 0.01],
        "pins": {"A": {"rise_capacitance": 0.0021, "fall_capacitance": 0.002,
                       "energies": [{"when": "", "rise_energy": 0.0005, "fall_energy": -0.0002,
                                     "rise_drawn": 0.0005, "fall_drawn": -0.0002}]}},
        "arcs": [{"pin": "Y", "related": "A", "sense": "negative_unate", "rise": edge, "fall": edge}],
        "leakage": [{"when": "!A", "value": 0.8}, {"when": "A", "value": 1.5}],
    }


def test_liberty_check():
    liberty.check(result(), TT, "fake_nand.json")
    print("liberty: a tt result passes at tt")
    refused(LibertyError, lambda: liberty.check(result(), SS, "fake_nand.json"), "fake_nand.json", "'tt'", "not ss")

    # refuse another supply
    refused(LibertyError, lambda: liberty.check(result(), Corner("tt", "tt", 1.08, 25.0), "fake_nand.json"),
            "corner")
    other = result()
    other["vdd"] = 1.08
    refused(LibertyError, lambda: liberty.check(other, TT, "fake_nand.json"), "supply or temperature")


@pytest.mark.parametrize("change, words", [
    (lambda data: data["arcs"][0].update(rise={**data["arcs"][0]["rise"],
                                               "delay": table((3e-11, 5e-11), (4e-11, 6e-11))}), ["(ns)"]),
    (lambda data: data["pins"]["A"].update(rise_capacitance=2.1), ["rise_capacitance"]),
    (lambda data: data["leakage"][1].update(value=math.nan), ["leakage A"]),
])
def test_liberty_check_units(change, words):
    data = result()
    change(data)
    refused(UnitError, lambda: liberty.check(data, TT, "fake_nand.json"), "fake_nand", *words)


def test_liberty_check_truncated_table():
    data = result()
    data["arcs"][0]["fall"] = {**data["arcs"][0]["fall"], "energy": table((0.001, 0.0012))}
    refused((LibertyError, UnitError), lambda: liberty.check(data, TT, "fake_nand.json"), "fake_nand")


def ratioed_result():
    data = result()
    data["kind"] = "ratioed"
    data["pins"]["A"].update(energy_slews=[0.02, 0.1],
                             energies=[{"when": "", "rise_energy": [-0.0004, -0.002], "fall_energy": [0.0001, -0.0015],
                                        "rise_drawn": [0.0001, 0.003], "fall_drawn": [0.0006, 0.004]}])
    return data


def test_liberty_pin_energy_over_slew():
    data = ratioed_result()
    liberty.check(data, TT, "fake_nand.json")
    print("liberty: a pin energy table over the input slew passes")

    # render it against its own template
    data.update(area=10.0, ports=["A", "Y", "VDD", "VSS"], functions={"Y": "!A"})
    data["arcs"][0]["type"] = "combinational"
    text = liberty.render(TT, [data])
    assert "power_lut_template (energy_slew)" in text
    assert text.count("rise_power (energy_slew)") == 1 and text.count("fall_power (energy_slew)") == 1
    assert 'values ("-0.0004, -0.002");' in text and 'values ("0.0001, -0.0015");' in text
    print("liberty: the table renders with its slews")


@pytest.mark.parametrize("energy, words", [
    ([-0.0004], ["rise_energy", "1 by 2"]),
    (-0.0004, ["rise_energy", "not a list"]),
    ([-0.0004, -2.0e3], ["rise_energy", "check the unit"]),
    ([-0.0004, math.nan], ["rise_energy", "not a finite"]),
])
def test_liberty_pin_energy_over_slew_refused(energy, words):
    data = ratioed_result()
    data["pins"]["A"]["energies"][0]["rise_energy"] = energy
    refused(UnitError, lambda: liberty.check(data, TT, "fake_nand.json"), "fake_nand", *words)


@pytest.mark.parametrize("drawn, words", [
    ([0.0001], ["rise_energy", "1 by 2"]),
    (0.0001, ["rise_energy", "not a list"]),
    ([0.0001, 10.0001], ["rise_energy", "drawn from VDD"]),
    ([0.0001, -0.1001], ["rise_energy", "drawn from VDD"]),
])
def test_liberty_pin_drawn_refused(drawn, words):
    data = ratioed_result()
    data["pins"]["A"]["energies"][0]["rise_drawn"] = drawn
    refused(UnitError, lambda: liberty.check(data, TT, "fake_nand.json"), "fake_nand", *words)


def test_internal_energy_of_a_ratioed_pin():
    # -0.1039 pJ is what the pseudo-NMOS NOR's EN_N gave at a 1 ns slew at tt; the 0.2805 pJ drawn is this case's own
    assert units.internal_energy(-0.1039, 0.2805, "EN_N rise") == -0.1039
    print("units: an internal energy below -0.1 pJ passes where the static energy taken out explains it")

    # check each part's range, just past its limits
    assert units.internal_energy(-9.9, 0.1, "edge") == -9.9
    refused(UnitError, lambda: units.internal_energy(-9.901, 0.1, "edge"), "static energy taken out")
    refused(UnitError, lambda: units.internal_energy(0.2001, 0.1, "edge"), "static energy taken out")
    assert units.internal_energy(0.2, 0.1, "edge") == 0.2
    refused(UnitError, lambda: units.internal_energy(-0.2, -0.1001, "edge"), "drawn from VDD")
    refused(UnitError, lambda: units.internal_energy(0.0, 10.0001, "edge"), "drawn from VDD")

    # any other cell keeps the whole-value bound, however much static energy is taken out
    assert units.pin_energy(-0.1039, 0.2805, True, "EN_N rise") == -0.1039
    assert units.pin_energy(-0.1, 0.2805, False, "A rise") == -0.1
    refused(UnitError, lambda: units.pin_energy(-0.1001, 0.2805, False, "A rise"), "A rise", "check the unit")
    data = result()
    data["pins"]["A"]["energies"][0].update(rise_energy=-0.1039, rise_drawn=0.2805)
    refused(UnitError, lambda: liberty.check(data, TT, "fake_nand.json"), "rise_energy", "check the unit")
    data["kind"] = "ratioed"
    liberty.check(data, TT, "fake_nand.json")
    print("units: only a ratioed cell's pin energy is judged in its parts")

    # a slip to fJ in either figure fails
    refused(UnitError, lambda: units.internal_energy(-103.9, 280.5, "edge"), "check the unit")
    refused(UnitError, lambda: units.internal_energy(-103.9, 0.2805, "edge"), "check the unit")
    for garbled in (math.nan, math.inf, "x"):
        refused(UnitError, lambda: units.internal_energy(garbled, 0.1, "edge"), "edge")
        refused(UnitError, lambda: units.internal_energy(0.0, garbled, "edge"), "edge")
    print("units: the drawn and static parts are each held to the energy range")


# corners

def test_liberty_suffix():
    assert liberty_suffix("tt", 1.2, 25.0) == "typ_1p20V_25C"
    assert liberty_suffix("ss", 1.08, 125.0) == "slow_1p08V_125C"
    assert liberty_suffix("ss", 1.08, -40.0) == "slow_1p08V_m40C"
    assert TT.library == "opwor_typ_1p20V_25C" and SS.library == "opwor_slow_1p08V_125C"
    print("corners: tt, ss and -40 C give the kit's suffixes")
    refused(CornerError, lambda: liberty_suffix("nokit", 1.2, 25.0), "'nokit'")
    refused(CornerError, lambda: Corner("tt", "nokit", 1.2, 25.0).library, "'nokit'")


# repairs found by these tests

def test_fatal_lines_title_and_missing_vector():
    found = fatal_lines("Circuit: * opwor_error_amp_1 pin-A at tt\nNo. of Data Rows : 10\n")
    print(f"fatal: title {found}")
    assert found == []
    found = fatal_lines("Warning from checkvalid: vector nosuch is not available or has zero length.\n")
    print(f"fatal: missing vector {found}")
    assert len(found) == 1


def test_leakage_refuses_nan():
    text = case("leakage_nan.txt", LEAKAGE_GOOD.replace("-2.000000000e-09", "nan")).read_text()
    refused(MeasureError, lambda: leakage().collect(CASES, text), "state 1", "not finite")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_refuses_nan(order):
    values = {0: {"delay": math.nan}, 1: {"delay": 1.0}}
    results = {key: values[key] for key in order}
    refused(MeasureError, lambda: measure.slowest(results), "side state 0", "finite")


def test_cell_refuses_boolean_slew():
    toml = GOOD_TOML.replace("slews_ns = [0.02, 0.1]", "slews_ns = [0.02, true]")
    refused(CellError, lambda: cell_description.load(fake_cell("boolean_slew", toml), TREE), "slews_ns")


def test_liberty_suffix_rounding():
    assert liberty_suffix("tt", 1.075, 25) == "typ_1p08V_25C"
    assert liberty_suffix("tt", 1.2, 25.5) == "typ_1p20V_25p5C"
    print("suffix: 1.075 V rounds up, 25.5 C keeps no dot")


def checked_result(setup, width):
    data = result()
    data["constraints"] = {
        "slews": [0.02, 0.1],
        "setup_falling_input": {"related": "PCLK", "pins": ["A"], "measured": setup,
                                "liberty": [[max(0.0, value) for value in row] for row in setup], "alone": {}},
        "low_width": {"pin": "PCLK", "probe": "X", "values": width},
    }
    return data


def test_liberty_check_constraints():
    liberty.check(checked_result([[-0.03, -0.05], [-0.02, -0.04]], [0.13, 0.26]), TT, "clamped")

    # a negative setup in Liberty, a width of zero and a short row
    data = checked_result([[-0.03, -0.05], [-0.02, -0.04]], [0.13, 0.26])
    data["constraints"]["setup_falling_input"]["liberty"][0][0] = -0.03
    refused(LibertyError, lambda: liberty.check(data, TT, "negative"), "clamped to 0")
    refused(LibertyError, lambda: liberty.check(checked_result([[0.01, 0.02], [0.03, 0.04]], [0.0, 0.26]), TT, "zero"),
            "not positive")
    refused(UnitError, lambda: liberty.check(checked_result([[0.01, 0.02]], [0.13, 0.26]), TT, "short"), "2 by 2")
    print("liberty: constraint tables checked")


def test_model_sections_follow_corner():
    corners = {corner.name: corner for corner in [TT, Corner("ss", "ss", 1.08, 125.0, res="wcs", cap="wcs")]}
    sections = {name: [line.split()[-1] for line in corner.model_lines("/kit")] for name, corner in corners.items()}
    print(f"models: {sections}")
    assert sections["tt"] == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", "/kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib"]
    assert sections["ss"] == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss", "/kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib"]


# pin plans

@pytest.mark.parametrize("name, pin, count", [
    ("opwor_pseudo_nor8_1", "A0", 5),
    ("opwor_pseudo_nor8_1", "EN_N", 5),
    ("opwor_pseudo_nor8_1", "PCLK", 1),
    ("opwor_domino_or8_1", "A0", 1),
])
def test_pin_plan_slews(name, pin, count):
    cell = cell_description.load(name)
    plan = PinPlan(SimpleNamespace(cell=cell), pin)
    print(f"pins: {name} {pin} runs at {len(plan.slews)} slews")
    assert len(plan.slews) == count
    if count > 1:
        assert plan.slews == [slew * 1e-9 for slew in cell.slews]


@pytest.mark.parametrize("name, pin, count, high", [
    ("opwor_pseudo_nor8_1", "A0", 8, 1),
    ("opwor_pseudo_nor8_1", "EN_N", 8, 1),
    ("opwor_pseudo_nor8_1", "PCLK", 1, 0),
    ("opwor_domino_or8_1", "PCLK", 1, 0),
])
def test_capacitance_states_least_quiet(name, pin, count, high):
    cell = cell_description.load(name)
    states = capacitance_states(cell, pin)
    print(f"pins: {name} {pin} capacitance in {len(states)} states: {states[:2]}")
    assert len(states) == count
    assert all(sum(state.values()) == high for state in states)
    assert all(cell.outputs["Y"]({**state, pin: 0}) == cell.outputs["Y"]({**state, pin: 1}) for state in states)


def test_capacitance_states_domino_data():
    cell = cell_description.load("opwor_domino_or8_1")
    states = capacitance_states(cell, "A0")
    print(f"pins: domino A0 capacitance in {states}")
    assert states == [state for _, state in pin_states(cell, "A0")]
    assert [sum(state.values()) for state in states] == [0, 1] and all(not state["PCLK"] for state in states)


def test_capacitance_states_none_quiet():
    cell = SimpleNamespace(name="xor2", kind="combinational", used=["A", "B"], outputs={"Y": Function("A^B")})
    refused(MeasureError, lambda: capacitance_states(cell, "A"), "xor2", "no quiet state")


def test_sequential_quiet_states_reach_reading_state():
    cell = cell_description.load("opwor_count_bit_1")
    machine = Machine(cell)
    found = quiet_events(cell, machine, "SI")
    first = quiet_event(machine, found)
    print(f"pins: SI quiet in {len(found)} states, energy state {first.before} IQ={first.state}")
    assert len(found) == 24
    assert (first.before["RD"], first.before["RST_N"], first.state) == (0, 1, 0), "the energy state moved"
    assert any(event.before["RD"] and event.before["RST_N"] and not event.before["CK"] for event in found), \
        "no quiet state reads SI"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_capacitance_takes_largest(order):
    cell = cell_description.load("opwor_pseudo_nor8_1")
    plan = PinPlan(SimpleNamespace(cell=cell, vdd=VDD, log=[]), "A0")
    plan.pin = "A"
    scales = [1.0, 3.0]
    plan.results, runs = {}, []
    for index in order:
        wave = pin_wave()
        wave.columns["i(v_a)"] = wave.columns["i(v_a)"] * scales[index]
        key = f"state {index}"
        plan.results[key] = wave
        runs.append(SimpleNamespace(key=key, edges=[Edge("A", True, 1.0 * NS, 2.0 * NS),
                                                    Edge("A", False, 2.0 * NS, 3.0 * NS)]))
    rise, fall = plan.capacitance(runs)
    wanted = 3.0 * PIN_CURRENT * 0.099 * NS / VDD
    print(f"order {order}: {rise:.6e} F rising, {fall:.6e} F falling, hand {wanted:.6e} F; {plan.context.log}")
    close(rise, wanted)
    close(fall, wanted)


def test_pin_capacitance_missing_current():
    cell = cell_description.load("opwor_pseudo_nor8_1")
    plan = PinPlan(SimpleNamespace(cell=cell, vdd=VDD, log=[]), "A0")
    plan.pin = "A"
    wave = pin_wave()
    del wave.columns["i(v_a)"]
    plan.results = {"state 0": wave}
    run = SimpleNamespace(key="state 0", edges=[Edge("A", True, 1.0 * NS, 2.0 * NS),
                                                Edge("A", False, 2.0 * NS, 3.0 * NS)])
    refused(MeasureError, lambda: plan.capacitance([run]), "A rise", "no vector i(v_a)")
    print("a run without the pin's current fails")


# SPICE values

@pytest.mark.parametrize("text, value", [("0.13u", 0.13e-6), ("130n", 130e-9), ("2.5MEG", 2.5e6), ("1e-3", 1e-3),
                                         (".5p", 0.5e-12), ("-4m", -4e-3)])
def test_spice_number(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "0.13x", "1.2.3", "0.13um", "{vdd}"])
def test_spice_number_refused(text):
    refused(NetlistError, lambda: number(text), "not a SPICE number")
