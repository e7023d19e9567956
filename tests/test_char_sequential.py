"""Hit latch and counter bit characterisation."""

import json
import re
import subprocess
import sys

import numpy as np
import pytest

from opwor.char import cell as cell_description
from opwor.char import liberty
from opwor.char.characterise import Leakage
from opwor.char.constraints import BISECTION_STEPS, BracketError, Bisection
from opwor.char.measure import MeasureError
from opwor.char.sequential import (
    PUSHOUT, Machine, SequentialArcPlan, events, judge_capture, judge_still, worst,
)
from opwor.char.units import UnitError
from opwor.char.waveform import Waveform, WaveformError, read
from opwor.views import liberty_read, verilog
from tests.extracted_run import ROOT, built, printed, run_case, slow, typical, write_case

COUNTER = "opwor_count_bit_1"
LATCH = "opwor_hit_latch_1"
CASES = ROOT / "tests" / "cases" / "char_sequential"
NS = 1e-9

# grid point of the second simulations: 0.15 ns slews and each cell's middle load
SLEW = 0.15
MIDDLE = 2
CENTRE = 1

# the sweep of the second simulation: 16 leads 8 ps apart about the characterised setup
SWEEP_STEP = 8e-12
SWEEP_COUNT = 16


# state machines

def test_counter_machine():
    cell = cell_description.load(COUNTER)
    machine = Machine(cell)
    quiet = machine.quiet()
    print(f"{COUNTER}: used {cell.used}, quiet state {quiet}")

    # count, shift and clear
    base = {"T": 1, "SI": 0, "CK": 0, "RD": 0, "RST_N": 1}
    assert machine.step(base, {**base, "CK": 1}, 0) == 1
    assert machine.step(base, {**base, "CK": 1}, 1) == 0
    shift = {**base, "RD": 1, "SI": 1, "T": 0}
    assert machine.step(shift, {**shift, "CK": 1}, 0) == 1
    assert machine.step({**base, "CK": 1}, base, 1) == 1, "a falling clock must not change the state"
    assert machine.step(base, {**base, "RST_N": 0}, 1) == 0
    assert machine.step({**base, "RST_N": 0}, {**base, "RST_N": 0, "CK": 1}, 0) == 0, "the clear must win"

    # count the events of each arc
    counts = {}
    for output in cell.outputs:
        for related in cell.used:
            for event in events(cell, machine, related, output):
                key = (related, output, event.kind, "rise" if event.end else "fall")
                counts[key] = counts.get(key, 0) + 1
    print(f"{COUNTER} events: {counts}")

    # side states that differ only in pins that change nothing are merged: shift or count for Q, and the clock
    # low or high for the clear and for T
    assert counts[("CK", "Q", "rising_edge", "rise")] == 2
    assert counts[("CK", "Q", "rising_edge", "fall")] == 2
    assert counts[("CK", "TO", "rising_edge", "rise")] == 2
    assert counts[("RST_N", "Q", "clear", "fall")] == 2
    assert counts[("T", "TO", "combinational", "rise")] == 2
    assert not any(key[0] in ("SI", "RD") for key in counts), "SI and RD reach no output without the clock"


def test_latch_machine():
    cell = cell_description.load(LATCH)
    machine = Machine(cell)
    assert cell.used == ["HIT", "HCLR_N"]
    assert machine.hold({"HIT": 1, "HCLR_N": 1}, 0) == 1
    assert machine.hold({"HIT": 1, "HCLR_N": 0}, 1) == 0, "the clear must win over HIT"
    assert machine.hold({"HIT": 0, "HCLR_N": 1}, 1) == 1
    found = events(cell, machine, "HCLR_N", "Q")
    kinds = sorted({(event.related, event.kind) for event in found})
    print(f"{LATCH}: HCLR_N events {kinds}")
    assert kinds == [("HCLR_N", "clear"), ("HCLR_N", "preset")]

    # HIT is the preset, so the clear keeps a side state with HIT high and one with HIT low, and the one with HIT
    # high comes with HIT held from the set and with HIT raised again after it
    assert sorted((event.before["HIT"], event.held) for event in found if event.kind == "clear") == \
        [(0, False), (1, False), (1, True)]


# search and picks

def test_bisection_ends_just_past_step_count():
    low, high = -0.2 * NS, 0.6 * NS
    step = (high - low) / 2 ** BISECTION_STEPS

    # a threshold just above the last step's lower end needs a seventh halving, which is not run
    threshold = high - step + step / 10
    bisection = Bisection("just past", low, high)
    runs = 0
    while not bisection.done:
        values = bisection.values()
        runs += len(values)
        bisection.record([(value, value >= threshold) for value in values])
    print(f"threshold {threshold / NS:.5f} ns: {runs} runs, result {bisection.result / NS:.5f} ns, "
          f"last step {step / NS * 1000:.2f} ps")
    assert runs == 2 + BISECTION_STEPS
    assert bisection.values() == []
    assert bisection.result == pytest.approx(high)
    assert bisection.result - threshold < step


def test_bisection_top_just_failing():
    bisection = Bisection("top", 0.0, 1.0)
    with pytest.raises(BracketError, match="top of its bracket"):
        bisection.record([(1.0, 1.0 >= 1.0 + 1e-9), (0.0, False)])
    print("a threshold just past the top fails the bracket")


@pytest.mark.parametrize("values", [{"a": 0.1, "b": 0.2}, {"b": 0.2, "a": 0.1}])
def test_worst_in_both_orders(values):
    print(f"{values}: worst {worst(values)}")
    assert worst(values) == "b"


def test_worst_tie_and_empty():
    assert worst({"x": 0.3, "y": 0.3}) == "x"
    with pytest.raises(MeasureError):
        worst({})


def fake_arc_plan(order, transitions=(0.1 * NS, 0.1 * NS)):
    """An arc plan whose measured values come from two events with unequal delays, in the given order."""
    cell = cell_description.load(COUNTER)
    plan = SequentialArcPlan.__new__(SequentialArcPlan)
    plan.context = type("Context", (), {"cell": cell, "log": []})()
    plan.related, plan.output, plan.kind, plan.sense, plan.when = "CK", "Q", "rising_edge", "non_unate", ""
    machine = Machine(cell)
    plan.sides = [event for event in events(cell, machine, "CK", "Q") if event.end][:2]
    delays = {0: 0.20 * NS, 1: 0.30 * NS}

    def measured():
        for index in order:
            for row in range(len(cell.slews)):
                for column in range(len(cell.loads)):
                    yield index, row, column, "rise", {"delay": delays[index] + row * 1e-12,
                                                       "transition": transitions[index], "energy": 1e-15 * index}
    plan.measured = measured
    return plan


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_arc_table_takes_slowest_side(order):
    arc = fake_arc_plan(order).arc()
    print(f"order {order}: delay {arc['rise']['delay'][0][0]:.4f} ns, sides {arc['rise']['sides']}")
    assert arc["rise"]["delay"][0][0] == pytest.approx(0.30)
    assert len(arc["rise"]["sides"]) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_arc_transition_takes_slowest_transition(order):
    arc = fake_arc_plan(order, (0.12 * NS, 0.10 * NS)).arc()
    print(f"order {order}: delay {arc['rise']['delay'][0][0]:.4f} ns, transition "
          f"{arc['rise']['transition'][0][0]:.4f} ns, energy {arc['rise']['energy'][0][0]:.4g} pJ, "
          f"sides {arc['rise']['sides']}")

    # the faster state's slower transition, with the slower state's delay and energy
    assert arc["rise"]["delay"][0][0] == pytest.approx(0.30)
    assert arc["rise"]["transition"][0][0] == pytest.approx(0.12)
    assert arc["rise"]["energy"][0][0] == pytest.approx(0.001)
    assert len(arc["rise"]["sides"]) == 2


# judges and figures

def wave(names, times, columns):
    return Waveform(times, dict(zip(names, columns)), "test")


def test_judge_capture_delay_limit():
    vdd = typical().vdd
    times = np.linspace(0, 2e-9, 201)
    rising = np.clip((times - 0.5e-9) / 0.1e-9, 0, 1) * vdd
    found = wave(["v(q)"], times, [rising])
    reference, limit = 0.4e-9, 0.2e-9

    # the crossing is 0.15 ns after the reference: within 0.2 ns, past 0.14 ns
    assert judge_capture(found, "Q", vdd, reference, 1, 2e-9, limit)
    assert not judge_capture(found, "Q", vdd, reference, 1, 2e-9, 0.14e-9)
    assert not judge_capture(found, "Q", vdd, reference, 0, 2e-9, limit), "a rise must not pass for a fall"
    print(f"pushout limit {PUSHOUT:.0%}: judged a 0.15 ns crossing against 0.2 ns and 0.14 ns")


def test_judge_still_glitch():
    vdd = typical().vdd
    times = np.linspace(0, 2e-9, 201)
    glitch = np.where(np.abs(times - 1e-9) < 0.05e-9, 0.15 * vdd, 0.0)
    found = wave(["v(q)"], times, [glitch])
    assert not judge_still(found, "Q", vdd, 0, 0.5e-9, 1.5e-9)
    assert judge_still(found, "Q", vdd, 0, 1.2e-9, 1.5e-9)


def test_missing_output_fails():
    times = np.linspace(0, 1e-9, 11)
    found = wave(["v(ck)"], times, [times * 0])
    with pytest.raises(WaveformError, match="no vector"):
        judge_capture(found, "Q", 1.2, 0.1e-9, 1, 1e-9, 0.2e-9)
    with pytest.raises(WaveformError, match="no vector"):
        judge_still(found, "Q", 1.2, 0, 0.1e-9, 1e-9)
    print("a waveform without the output fails instead of judging")


def test_garbled_waveform_fails(tmp_path):
    path = write_case(CASES, "garbled.txt", ["time v(ck) v(q)", "0 0 0", "1e-10 0.6 nan", "2e-10 1.2 x"])
    with pytest.raises(WaveformError):
        read(path, ["v(ck)", "v(q)"], 2e-10)
    with pytest.raises(WaveformError, match="missing"):
        read(tmp_path / "absent.txt", ["v(ck)", "v(q)"], 2e-10)


def leakage_job():
    state = {"index": 0, "levels": {"HIT": 0.0}, "guesses": {"Q": 1.2}, "when": "!HIT&Q", "check": True}
    return Leakage(name="latch/tt/leakage/0", deck="", states=[state], inputs=["HIT"], vdd=1.2)


def test_leakage_state_in_wrong_state_fails():
    output = "state 0\ni(vvdd) = -1.0e-10\ni(v_hit) = 0.0\nv(q) = 3.0e-5\nend 0\n"
    with pytest.raises(MeasureError, match="settled with Q"):
        leakage_job().collect(None, output)
    good = output.replace("v(q) = 3.0e-5", "v(q) = 1.2")
    print(f"a state that holds its guess gives {leakage_job().collect(None, good)[0]:.3g} W")


def test_leakage_state_without_level_fails():
    output = "state 0\ni(vvdd) = -1.0e-10\ni(v_hit) = 0.0\nend 0\n"
    with pytest.raises(MeasureError, match="no level of Q"):
        leakage_job().collect(None, output)


def results(name):
    path = built(ROOT / "build" / "char" / "tt" / f"{name}.json", "char")
    return json.loads(path.read_text())


def test_liberty_refuses_bad_check():
    corner = typical()
    data = results(LATCH)
    data["checks"][0]["type"] = "setup_falling_twice"
    with pytest.raises(liberty.LibertyError, match="timing type"):
        liberty.check(data, corner, "test")
    data = results(LATCH)
    width = next(entry for entry in data["checks"] if entry["type"] == "min_pulse_width")
    edge = next(edge for edge in ("rise", "fall") if edge in width)
    width[edge][0] = 0.0
    with pytest.raises((liberty.LibertyError, UnitError)):
        liberty.check(data, corner, "test")
    print("an unknown check type and a zero pulse width are refused")


# second simulation at tt

def sweep(folder, centre, load):
    """Run SI's rise at leads around centre (s) with load (pF) in one ngspice run; return (lead, delay or None,
    end level)."""
    leads = [centre + (index - SWEEP_COUNT / 2) * SWEEP_STEP for index in range(SWEEP_COUNT)] + [1e-9]
    netlist = built(ROOT / "build" / "extracted" / f"{COUNTER}.spice", "extract")
    params = {"data": f"{SLEW}n", "clock": f"{SLEW}n", "load": f"{load}p", "centre": f"{centre:.6e}",
              "count": SWEEP_COUNT, "spacing": f"{SWEEP_STEP:.6e}"}
    output = run_case(folder, "sweep", CASES / "setup_sweep.sp", netlist, params)
    assert "error" not in output.lower(), f"ngspice reported an error: {output[-400:]}"
    points = re.findall(r"^point (\d+) (\S+)$", output, re.MULTILINE)
    assert len(points) == len(leads), f"ngspice ran {len(points)} leads, not {len(leads)}"

    # read each run's clock and Q
    found, vdd = [], typical().vdd
    for (index, printed_lead), lead in zip(points, leads):
        assert abs(float(printed_lead) - lead) < 1e-13, f"run {index} led by {printed_lead}, not {lead:.4e}"
        data = np.loadtxt(folder / f"sweep{index}.txt", skiprows=1)
        times, clock, stored = data[:, 0], data[:, 1], data[:, 5]
        middle = first_crossing(times, clock, vdd / 2, 0.0)
        crossed = first_crossing(times, stored, vdd / 2, middle)
        found.append((lead, None if crossed is None else crossed - middle, stored[-1]))
    return found


def first_crossing(times, values, level, start):
    above = values >= level
    for index in range(1, len(times)):
        if times[index] >= start and above[index] and not above[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def test_si_setup_and_clock_to_q_second_simulation(tmp_path):
    data = results(COUNTER)
    assert data["constraint_slews"][CENTRE] == SLEW
    load = data["loads"][MIDDLE]
    entry = next(item for item in data["checks"] if item["pin"] == "SI" and item["type"] == "setup_rising")
    print(f"setup of SI rising searched with {entry['sides']['rise']}, at the middle load {load} pF")
    assert entry["sides"]["rise"].endswith("!IQ"), "the deck stores a 1 from a cleared bit, another side state won"
    setup = entry["rise"][CENTRE][CENTRE] * NS
    arc = next(arc for arc in data["arcs"] if arc["related"] == "CK" and arc["pin"] == "Q")
    table = arc["rise"]["delay"][data["slews"].index(SLEW)][MIDDLE] * NS
    found = sweep(tmp_path, setup, load)
    vdd = typical().vdd

    # clock to Q with SI long settled, against the table
    lead, reference, level = found[-1]
    print(f"clock to Q with SI 1 ns ahead: {reference / NS:.4f} ns, table {table / NS:.4f} ns")
    assert reference is not None and level > 0.9 * vdd
    assert abs(reference - table) <= 0.03 * table

    # least swept lead that stores the 1 within the pushout
    passing = [lead for lead, delay, level in found[:-1]
               if delay is not None and delay <= (1 + PUSHOUT) * reference and level > 0.9 * vdd]
    for lead, delay, level in found[:-1]:
        shown = "none" if delay is None else f"{delay / NS:.4f} ns"
        print(f"  lead {lead / NS:+.4f} ns: clock to Q {shown}, Q ends at {level:.3f} V")
    assert passing, "no lead in the sweep stored the 1"
    least = min(passing)
    assert all(lead >= least for lead in passing), "the sweep passes, fails and passes again"
    print(f"setup of SI rising: characterised {setup / NS:.4f} ns, sweep {least / NS:.4f} ns")
    assert least > found[0][0], "the sweep's first lead already passes, so it does not bracket the setup"
    assert abs(setup - least) <= SWEEP_STEP + 0.02 * NS


# second simulation of the latch's checks against HCLR_N, which signoff does not simulate

def latch_sweep(folder, deck, prefix, centre, extra, load):
    """Run one of the latch's sweep decks about centre (s) with load (pF); return each run's (offset, times,
    HCLR_N, HIT, Q)."""
    netlist = built(ROOT / "build" / "extracted" / f"{LATCH}.spice", "extract")
    params = {"data": f"{SLEW}n", "clock": f"{SLEW}n", "load": f"{load}p", "centre": f"{centre:.6e}",
              "count": SWEEP_COUNT, "spacing": f"{SWEEP_STEP:.6e}"}
    output = run_case(folder, prefix, CASES / deck, netlist, params)
    assert "error" not in output.lower(), f"ngspice reported an error: {output[-400:]}"
    points = re.findall(r"^point (\d+) (\S+)$", output, re.MULTILINE)
    assert len(points) == SWEEP_COUNT + extra, f"ngspice ran {len(points)} points"
    found = []
    for index, offset in points:
        data = np.loadtxt(folder / f"{prefix}{index}.txt", skiprows=1)
        found.append((float(offset), data[:, 0], data[:, 1], data[:, 3], data[:, 5]))
    return found


def latch_check(data, kind, edge):
    entry = next(item for item in data["checks"] if item["pin"] == "HIT" and item["type"] == kind)
    assert entry["related"] == "HCLR_N"
    return entry[edge][CENTRE][CENTRE] * NS


def test_latch_hit_low_before_clear_ends_second_simulation(tmp_path):
    data = results(LATCH)
    lead = latch_check(data, "non_seq_setup_rising", "fall")
    vdd = typical().vdd
    passing = []
    for offset, times, clear, hit, stored in latch_sweep(tmp_path, "clear_fall_sweep.sp", "clear_fall", lead, 0,
                                                                     data["loads"][MIDDLE]):
        release = first_crossing(times, clear, vdd / 2, 2.5e-9)
        peak = float(stored[times >= release].max())
        print(f"  HIT falls {offset / NS:+.4f} ns before HCLR_N rises: Q peaks at {peak:.3f} V")
        if peak <= 0.1 * vdd:
            passing.append(offset)
    assert passing, "no lead in the sweep kept the latch clear"
    least = min(passing)
    print(f"HIT low before HCLR_N rises: characterised {lead / NS:+.4f} ns, sweep {least / NS:+.4f} ns")
    assert least > lead - SWEEP_COUNT / 2 * SWEEP_STEP, "the sweep's first lead already passes"
    assert abs(lead - least) <= SWEEP_STEP + 0.02 * NS


def test_latch_hit_rise_after_clear_second_simulation(tmp_path):
    data = results(LATCH)
    lag = latch_check(data, "non_seq_hold_rising", "rise")
    vdd = typical().vdd
    runs = latch_sweep(tmp_path, "clear_rise_sweep.sp", "clear_rise", lag, 1, data["loads"][MIDDLE])

    # delay from HIT with the clear long ended
    *sweep, (_, times, clear, hit, stored) = runs
    start = first_crossing(times, hit, vdd / 2, 0.0)
    reference = first_crossing(times, stored, vdd / 2, start) - start
    print(f"HIT to Q with HCLR_N high for 2 ns: {reference / NS:.4f} ns")
    passing = []
    for offset, times, clear, hit, stored in sweep:
        start = first_crossing(times, hit, vdd / 2, 0.0)
        crossed = first_crossing(times, stored, vdd / 2, start)
        delay = None if crossed is None else crossed - start
        shown = "none" if delay is None else f"{delay / NS:.4f} ns"
        print(f"  HIT rises {offset / NS:+.4f} ns after HCLR_N: HIT to Q {shown}")
        if delay is not None and delay <= (1 + PUSHOUT) * reference and stored[-1] > 0.9 * vdd:
            passing.append(offset)
    assert passing, "no delay in the sweep set the latch within the pushout"
    least = min(passing)
    print(f"HIT rise after HCLR_N rises: characterised {lag / NS:+.4f} ns, sweep {least / NS:+.4f} ns")
    assert least > lag - SWEEP_COUNT / 2 * SWEEP_STEP, "the sweep's first delay already passes"
    assert abs(lag - least) <= SWEEP_STEP + 0.02 * NS


def test_garbled_netlist_fails_the_cell(tmp_path):
    netlist = built(ROOT / "build" / "extracted" / f"{LATCH}.spice", "extract").read_text()
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{LATCH}.spice").write_text(netlist.replace(".ends", "XBAD Q HIT VSS VSS no_such_model w=1u l=0.13u\n.ends", 1))
    result = subprocess.run([sys.executable, "-m", "opwor.char", LATCH, "--corner", "tt", "--workers", "2",
                             "--extracted", str(folder), "--out", str(tmp_path / "char")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout[-400:] + result.stderr[-400:])
    assert result.returncode != 0
    assert "char: opwor_hit_latch_1 at tt:" in result.stderr + result.stdout
    assert not (tmp_path / "char" / "tt" / f"{LATCH}.json").exists(), "a failed cell must leave no result"


# hold of SI on each edge against the committed Liberty, which signoff checks at one point only

HOLD_DATA_SLEW = 0.15
HOLD_CLOCK_SLEW = 0.02
HOLD_LOAD = 0.01
EARLIER = 0.030


def committed_table(process, cell, pin, related, kind, point, **match):
    """A table of the committed Liberty of process at point, where point names each axis; only grid points."""
    library = liberty_read.load(ROOT / "lib" / verilog.library_file(process))
    group = next(item for item in library.cells[cell].find("pin") if item.names == [pin])
    timing = next(item for item in group.find("timing") if item.get("related_pin") == related
                  and all(item.get(key) == value for key, value in match.items()))
    table = library.table(next(item for item in timing.groups if item.kind == kind))
    for variable, index in zip(table.variables, table.indices):
        assert point[variable] in index, f"{point[variable]} is not a grid point of {variable} in {kind}"
    return table.lookup(point)


def liberty_hold(pin, edge):
    """The committed tt Liberty's hold of pin moving in edge against CK, at the test's slews, in ns."""
    point = {"constrained_pin_transition": HOLD_DATA_SLEW, "related_pin_transition": HOLD_CLOCK_SLEW}
    return committed_table("tt", COUNTER, pin, "CK", f"{edge}_constraint", point, timing_type="hold_rising")


def hold_run(folder, name, stored, hold):
    """SI moves away from the value to store, hold (ns) after CK's 50% point; returns (clock to Q in s or None,
    Q at the end in V)."""
    netlist = built(ROOT / "build" / "extracted" / f"{COUNTER}.spice", "extract")
    params = {"data": f"{HOLD_DATA_SLEW}n", "clock": f"{HOLD_CLOCK_SLEW}n", "load": f"{HOLD_LOAD}p",
              "stored": stored, "hold": f"{hold:.6f}n"}
    output = run_case(folder / name, name, CASES / "hold_si.sp", netlist, params)
    found = printed(output)
    for key in ("clock_middle", "data_middle", "q_before", "q_end"):
        assert key in found, f"{name}: ngspice printed no {key}: {output[-400:]}"
    vdd = typical().vdd
    offset = (found["data_middle"] - found["clock_middle"]) / NS
    assert abs(offset - hold) < 0.001, f"{name}: SI moves {offset:+.4f} ns after CK, not {hold:+.4f} ns"
    assert abs(found["q_before"] - stored * vdd) <= 0.1 * vdd, f"{name}: the bit does not hold {stored} before CK"
    delay = found["q_cross"] - found["clock_middle"] if "q_cross" in found else None
    shown = "no crossing" if delay is None else f"clock to Q {delay / NS:.4f} ns"
    print(f"{name}: SI moves {offset:+.4f} ns after CK, {shown}, Q ends at {found['q_end']:.3f} V")
    return delay, found["q_end"]


def stores(result, reference, target):
    """The characterisation guide's pass: Q reaches target within the pushout and ends within 10% of its rail."""
    delay, end = result
    vdd = typical().vdd
    return delay is not None and delay <= (1 + PUSHOUT) * reference and abs(end - target * vdd) <= 0.1 * vdd


@pytest.mark.parametrize("edge, stored", [("fall", 0), ("rise", 1)])
def test_si_hold_second_simulation(tmp_path, edge, stored):
    hold = liberty_hold("SI", edge)
    target = 1 - stored
    print(f"SI {edge}: Liberty hold {hold:+.4f} ns at data {HOLD_DATA_SLEW} ns, CK {HOLD_CLOCK_SLEW} ns, "
          f"{HOLD_LOAD} pF; the bit holds {stored} and must store {target}")

    # reference with SI long settled
    reference, end = hold_run(tmp_path, "reference", stored, 1.0)
    assert reference is not None and abs(end - target * typical().vdd) <= 0.1 * typical().vdd

    # run at the hold and 30 ps earlier
    at = hold_run(tmp_path, "at_hold", stored, hold)
    earlier = hold_run(tmp_path, "earlier", stored, hold - EARLIER)
    assert stores(at, reference, target), f"SI {edge} at the Liberty hold {hold:+.4f} ns loses the {target}"
    assert not stores(earlier, reference, target), \
        f"SI {edge} {EARLIER * 1000:.0f} ps before the Liberty hold still stores the {target}"


# figures that depend on the state or history in which the characteriser measures them

# a table lies at or above the run of its slowest state, within signoff's 5%, and no more than 2% below it
BELOW = 0.02
ABOVE = 0.05


def within(table, run):
    return (1 - BELOW) * run <= table <= (1 + ABOVE) * run


def test_si_capacitance_while_shifting(tmp_path):
    netlist = built(ROOT / "build" / "extracted" / f"{COUNTER}.spice", "extract")
    vdd = typical().vdd
    output = run_case(tmp_path, "si", CASES / "si_capacitance.sp", netlist, {"slew": "0.1n"})
    found = printed(output)
    for key in ("charge_rise", "charge_fall", "q_end"):
        assert key in found, f"ngspice printed no {key}: {output[-400:]}"
    assert abs(found["q_end"]) <= 0.1 * vdd, "Q moved while SI did"

    # charge over swing against Liberty's capacitance
    rise, fall = -found["charge_rise"] / vdd, found["charge_fall"] / vdd
    library = liberty_read.load(ROOT / "lib" / verilog.TYPICAL)
    pin = next(item for item in library.cells[COUNTER].find("pin") if item.names == ["SI"])
    table = float(pin.get("capacitance")) * 1e-12
    print(f"SI with RD and RST_N high, CK low: {rise * 1e15:.3f} fF rising, {fall * 1e15:.3f} fF falling; "
          f"Liberty {table * 1e15:.3f} fF")
    assert rise > 0 and fall > 0, "SI drew no charge"
    assert (1 - BELOW) * max(rise, fall) <= table <= 1.35 * max(rise, fall), \
        "Liberty's SI capacitance is not the one of a state in which the bit reads SI"


def clock_to_q(folder, name, corner, slew, load, side):
    """CK to Q rising from a stored 0 with side (rd, si, t) settled; returns (delay, transition) in ns."""
    netlist = built(ROOT / "build" / "extracted" / f"{COUNTER}.spice", "extract")
    params = {"slew": f"{slew}n", "load": f"{load}p", **side}
    output = run_case(folder / name, name, CASES / "clock_to_q.sp", netlist, params, corner)
    found = printed(output)
    for key in ("q_before", "clock_middle", "q_middle", "q_low", "q_high", "q_end"):
        assert key in found, f"{name}: ngspice printed no {key}: {output[-400:]}"
    assert found["q_before"] <= 0.1 * corner.vdd and found["q_end"] >= 0.9 * corner.vdd, f"{name}: Q did not rise"
    delay, transition = (found["q_middle"] - found["clock_middle"]) / NS, (found["q_high"] - found["q_low"]) / NS
    print(f"{name} at {corner.name}: CK to Q {delay * 1000:.1f} ps, transition {transition * 1000:.1f} ps")
    return delay, transition


def test_clock_to_q_rise_transition_at_ss(tmp_path):
    corner, slew, load = slow(), 0.15, 0.001
    runs = {"shift": clock_to_q(tmp_path, "shift", corner, slew, load, {"rd": 1, "si": 1, "t": 0}),
            "count": clock_to_q(tmp_path, "count", corner, slew, load, {"rd": 0, "si": 0, "t": 1})}
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    delay = committed_table("ss", COUNTER, "Q", "CK", "cell_rise", point)
    transition = committed_table("ss", COUNTER, "Q", "CK", "rise_transition", point)
    print(f"Liberty at ss: CK to Q {delay * 1000:.1f} ps, transition {transition * 1000:.1f} ps")

    # each table against the slowest state of its own figure
    assert within(delay, max(found[0] for found in runs.values())), "CK to Q delay is not the slowest state's"
    assert within(transition, max(found[1] for found in runs.values())), \
        "CK to Q transition is not the slowest state's"


def latch_clear(folder, name, slew, load, held):
    """HCLR_N falls after a set with HIT held high or raised again; returns (delay, transition) in ns."""
    netlist = built(ROOT / "build" / "extracted" / f"{LATCH}.spice", "extract")
    vdd = typical().vdd
    output = run_case(folder / name, name, CASES / "latch_clear_held.sp", netlist,
                      {"slew": f"{slew}n", "load": f"{load}p", "held": held})
    found = printed(output)
    for key in ("q_before", "clear_middle", "q_middle", "q_low", "q_high", "q_end"):
        assert key in found, f"{name}: ngspice printed no {key}: {output[-400:]}"
    assert found["q_before"] >= 0.9 * vdd and found["q_end"] <= 0.1 * vdd, f"{name}: the latch was not cleared"
    delay, transition = (found["q_middle"] - found["clear_middle"]) / NS, (found["q_low"] - found["q_high"]) / NS
    print(f"{name}: HCLR_N to Q {delay * 1000:.1f} ps, transition {transition * 1000:.1f} ps")
    return delay, transition


@pytest.mark.parametrize("slew", [0.02, 1.0])
def test_latch_clear_with_hit_held(tmp_path, slew):
    load = 0.02
    held = latch_clear(tmp_path, "held", slew, load, 1)
    raised = latch_clear(tmp_path, "raised", slew, load, 0)
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    delay = committed_table("tt", LATCH, "Q", "HCLR_N", "cell_fall", point, when="HIT")
    transition = committed_table("tt", LATCH, "Q", "HCLR_N", "fall_transition", point, when="HIT")
    print(f"Liberty when HIT at {slew} ns: HCLR_N to Q {delay * 1000:.1f} ps, transition {transition * 1000:.1f} ps")

    # both histories satisfy the when, so each table takes the slower
    assert within(delay, max(held[0], raised[0])), "the clear's delay is not the slower history's"
    assert within(transition, max(held[1], raised[1])), "the clear's transition is not the slower history's"
