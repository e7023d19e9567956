"""Domino OR clock checks."""

import json
import re
from pathlib import Path

import pytest

from opwor.char import cell as cell_description
from opwor.char.constraints import BISECTION_STEPS, BracketError, Bisection
from opwor.char.measure import MeasureError
from tests.extracted_run import built, printed, run_case, typical

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char_constraints"
CELL = "opwor_domino_or8_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RESULT = ROOT / "build" / "char" / "tt" / f"{CELL}.json"

NS = 1e-9
INPUTS = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7"]

# middle point of the constraint grid
SLEW = 0.15
LOAD = 0.02
MIDDLE = 1

# shares of the supply that judge Y and X
OUTPUT_LOW = 0.1
NODE_HIGH = 0.9

# The bisection's last step is near 16 ps here, so a fall 30 ps later must fail.
LATER = 0.030
SHORTER = 0.7


# bisection without ngspice

def bisect(bisection, threshold):
    """Run a bisection on a pass/fail that passes from threshold up; return the values tried."""
    tried = []
    while not bisection.done:
        values = bisection.values()
        assert values, "an unfinished bisection asked for no value"
        tried.append(values)
        bisection.record([(value, value >= threshold) for value in values])
    assert bisection.values() == []
    return tried


@pytest.mark.parametrize("threshold", [-0.2173 * NS, 0.0, 0.0311 * NS, 0.3999 * NS, -0.4999 * NS])
def test_bisection_finds_threshold(threshold):
    low, high = -0.5 * NS, 0.4 * NS
    bisection = Bisection("fake", low, high)
    tried = bisect(bisection, threshold)
    result = bisection.result
    print(f"threshold {threshold / NS:+.4f} ns: result {result / NS:+.4f} ns after {len(tried)} batches")

    # ends first, then one value a step
    assert BISECTION_STEPS == 6
    assert tried[0] == [high, low]
    assert [len(values) for values in tried[1:]] == [1] * 6
    assert len(bisection.tried) == 2 + 6

    # check the passing end within one last step
    assert result >= threshold
    assert result - threshold <= (high - low) / 2 ** 6
    assert any(value == result and passed for value, passed in bisection.tried)


def test_bisection_top_fails():
    bisection = Bisection("fake", 0.0, 1.0)
    with pytest.raises(BracketError, match="top of its bracket"):
        bisection.record([(1.0, False), (0.0, False)])
    print("a failing top raises BracketError")


def test_bisection_bottom_passes():
    bisection = Bisection("fake", 0.0, 1.0)
    with pytest.raises(BracketError, match="bottom of its bracket"):
        bisection.record([(1.0, True), (0.0, True)])
    print("a passing bottom raises BracketError")


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (1.0, 0.0)])
def test_bisection_empty_bracket(low, high):
    with pytest.raises(BracketError, match="empty"):
        Bisection("fake", low, high)
    print(f"bracket {low} to {high} raises BracketError")


def test_bisection_result_before_done():
    bisection = Bisection("fake", 0.0, 1.0)
    with pytest.raises(MeasureError, match="not finished"):
        bisection.result
    bisection.record([(1.0, True), (0.0, False)])
    for _ in range(5):
        bisection.record([(bisection.values()[0], True)])
        with pytest.raises(MeasureError, match="not finished"):
            bisection.result
    print("result raises until the sixth halving")


def test_bisection_ends_in_either_order():
    found = []
    for order in ([(1.0, True), (0.0, False)], [(0.0, False), (1.0, True)]):
        bisection = Bisection("fake", 0.0, 1.0)
        bisection.record(order)
        assert bisection.checked and bisection.values() == [0.5]
        while not bisection.done:
            value, = bisection.values()
            bisection.record([(value, value >= 0.3)])
        found.append(bisection.result)
    print(f"ends high first: {found[0]:.6f}, low first: {found[1]:.6f}")
    assert found[0] == found[1]
    assert 0.3 <= found[0] <= 0.3 + 1 / 64


# second simulation at tt

def checks():
    """The clock checks of the tt result, after a look at its corner and grid."""
    result = json.loads(built(RESULT, "lib").read_text())
    assert result["corner"] == "tt" and result["vdd"] == 1.2, f"{RESULT} is not at tt, 1.2 V"
    assert "constraints" in result, f"{RESULT} has no constraints: run `make lib` with the current characteriser"
    found = result["constraints"]
    assert found["slews"][MIDDLE] == SLEW, f"the middle constraint slew is {found['slews'][MIDDLE]} ns, not {SLEW}"
    assert result["loads"][len(result["loads"]) // 2] == LOAD, f"the middle load is not {LOAD} pF"
    return found



def measures(folder, name, case, params):
    """Run a case deck at tt and return its printed measures, refusing any error or warning."""
    output = run_case(folder, name, CASES / case, EXTRACTED, params)
    errors = [line for line in output.splitlines() if re.search(r"error|warning", line, re.IGNORECASE)
              and not re.match(r"Error: measure\s+y_last_fall\s", line)]
    assert not errors, f"{case}: ngspice reported {errors[0]!r}"
    return printed(output)


def measure(found, name):
    assert name in found, f"ngspice printed no {name}"
    return found[name]


def setup_run(folder, name, setup, fallers, data=SLEW, clock=SLEW):
    """Fall of fallers at setup (ns) before PCLK's 50% rise; returns Y's peak over the evaluate phase, in V."""
    params = {"data": f"{data}n", "clock": f"{clock}n", "load": f"{LOAD}p", "setup": f"{setup:.6f}n"}
    params.update({f"fall_{pin.lower()}": int(pin in fallers) for pin in INPUTS})
    found = measures(folder, name, "setup_fall.sp", params)
    lead, peak = measure(found, "lead") / NS, measure(found, "y_peak")
    print(f"{name}: A0 falls {lead:+.4f} ns before PCLK rises, Y peak {peak:.4g} V "
          f"({100 * peak / typical().vdd:.2f}% of VDD), lowest X {measure(found, 'x_low'):.4g} V")
    assert abs(lead - setup) < 0.001, f"{name}: the deck puts the fall {lead:.4f} ns ahead, not {setup:.4f} ns"
    return peak


def width_run(folder, name, width, setup):
    """PCLK low for width (ns) after A0 discharged X, A0 falling at setup (ns); returns the measures."""
    params = {"clock": f"{SLEW}n", "load": f"{LOAD}p", "width": f"{width:.6f}n", "setup": f"{setup:.6f}n"}
    found = measures(folder, name, "low_width.sp", params)
    pulse, lead = measure(found, "low_width") / NS, measure(found, "hit_lead") / NS
    node, output = measure(found, "x_at_rise"), measure(found, "y_end")
    falls = found.get("y_last_fall")
    late = f"{(falls - measure(found, 'clock_up')) / NS:+.4f} ns after PCLK rises" if falls else "never"
    print(f"{name}: PCLK low {pulse:.4f} ns, A0 falls {lead:+.4f} ns before it rises, "
          f"X {node:.4g} V ({100 * node / typical().vdd:.1f}%) at PCLK's 50% rise, Y below 10% {late}, "
          f"Y at the end {output:.4g} V")
    assert abs(pulse - width) < 0.001, f"{name}: the deck's PCLK is low {pulse:.4f} ns, not {width:.4f} ns"
    assert abs(lead - setup) < 0.001, f"{name}: the deck puts A0's fall {lead:.4f} ns ahead, not {setup:.4f} ns"
    return found


def test_setup_table_clamped_and_worst():
    found = checks()
    setup = found["setup_falling_input"]
    cell = cell_description.load(CELL)
    print(f"setup, all falling (ns): {setup['measured']}")
    print(f"setup, each alone (ns): {setup['alone']}")

    # check the grid and the clamp
    assert found["slews"] == cell.constraint_slews
    assert len(setup["measured"]) == 3 and all(len(row) == 3 for row in setup["measured"])
    assert setup["liberty"] == [[max(0.0, value) for value in row] for row in setup["measured"]]
    assert sorted(setup["alone"]) == INPUTS

    # check all falling is the worst side state
    worst = setup["measured"][MIDDLE][MIDDLE]
    assert all(worst >= value for value in setup["alone"].values()), \
        f"a pin alone needs a lead above {worst:.4f} ns, the all-falling setup"


def test_setup_all_falling_second_simulation(tmp_path):
    setup = checks()["setup_falling_input"]["measured"][MIDDLE][MIDDLE]
    limit = OUTPUT_LOW * typical().vdd
    print(f"all eight falling: setup {setup:+.4f} ns, limit {limit:.3g} V")

    # run at the setup and 30 ps later
    assert setup_run(tmp_path, "all_at_setup", setup, INPUTS) <= limit
    assert setup_run(tmp_path, "all_later", setup - LATER, INPUTS) > limit


def test_setup_a0_alone_second_simulation(tmp_path):
    setup = checks()["setup_falling_input"]["alone"]["A0"]
    limit = OUTPUT_LOW * typical().vdd
    print(f"A0 alone: setup {setup:+.4f} ns, limit {limit:.3g} V")

    # run at the setup and 30 ps later
    assert setup_run(tmp_path, "a0_at_setup", setup, ["A0"]) <= limit
    assert setup_run(tmp_path, "a0_later", setup - LATER, ["A0"]) > limit


def test_setup_rows_are_data_slew(tmp_path):
    found = checks()
    slews, measured = found["slews"], found["setup_falling_input"]["measured"]
    slow, fast = len(slews) - 1, 0
    limit = OUTPUT_LOW * typical().vdd
    print(f"data slew {slews[slow]} ns, clock slew {slews[fast]} ns: setup {measured[slow][fast]:+.4f} ns, "
          f"transposed {measured[fast][slow]:+.4f} ns")

    # run the table's value and the transposed one
    assert measured[fast][slow] < measured[slow][fast] - LATER, "the table is too flat to tell rows from columns"
    assert setup_run(tmp_path, "slow_data", measured[slow][fast], INPUTS, slews[slow], slews[fast]) <= limit
    assert setup_run(tmp_path, "transposed", measured[fast][slow], INPUTS, slews[slow], slews[fast]) > limit


def test_low_width_second_simulation(tmp_path):
    found = checks()
    width = found["low_width"]["values"][MIDDLE]
    setup = found["setup_falling_input"]["measured"][MIDDLE][MIDDLE]
    vdd = typical().vdd
    print(f"low width {width:.4f} ns at clock slew {SLEW} ns, A0 falling at {setup:+.4f} ns")

    # run at the width
    at = width_run(tmp_path, "at_width", width, setup)
    assert at["x_at_rise"] >= NODE_HIGH * vdd
    assert at["y_end"] < OUTPUT_LOW * vdd

    # run 30% short
    short = width_run(tmp_path, "short", SHORTER * width, setup)
    assert short["x_at_rise"] < NODE_HIGH * vdd
