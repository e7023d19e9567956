"""Clock checks of a precharged cell."""

from concurrent.futures import ThreadPoolExecutor

from opwor.char import units
from opwor.char.characterise import (
    NS, PF, PRECHARGE, NOMINAL_SLEW, jobs_for, make_run, ramp, time_step,
)
from opwor.char.measure import MeasureError
from opwor.char.waveform import WaveformError, crossing

BISECTION_STEPS = 6

# Evaluate phase watched after the clock rises, and the share of the supply that judges it.
EVALUATE = 2.0e-9
OUTPUT_LOW = 0.1
NODE_HIGH = 0.9

# Time from the clock's rise to the input that discharges the probed node.
CLOCK_TO_HIT = 0.3e-9
HIT_TO_PRECHARGE = 1.0e-9


class BracketError(MeasureError):
    pass


class Bisection:
    """Bisection for the least value that passes, from a bracket whose ends are checked first."""

    def __init__(self, key, low, high, steps=BISECTION_STEPS):
        if not low < high:
            raise BracketError(f"{key}: bracket {low:.4g} to {high:.4g} is empty")
        self.key, self.low, self.high, self.steps = key, low, high, steps
        self.tried = []
        self.checked = False
        self.done = False

    def values(self):
        if self.done:
            return []
        if not self.checked:
            return [self.high, self.low]
        return [(self.low + self.high) / 2]

    def record(self, outcomes):
        """Take a pass or fail for each value that values() gave."""
        self.tried.extend(outcomes)

        # bracket ends: the high end must pass and the low end fail
        if not self.checked:
            found = dict(outcomes)
            if set(found) != {self.high, self.low}:
                raise BracketError(f"{self.key}: the bracket ends were not both run")
            if not found[self.high]:
                raise BracketError(f"{self.key}: fails even at {self.high:.4g}, the top of its bracket")
            if found[self.low]:
                raise BracketError(f"{self.key}: passes even at {self.low:.4g}, the bottom of its bracket")
            self.checked = True
            return

        # halve the bracket
        (value, passed), = outcomes
        if passed:
            self.high = value
        else:
            self.low = value
        if len(self.tried) - 2 >= self.steps:
            self.done = True

    @property
    def result(self):
        if not self.done:
            raise MeasureError(f"{self.key}: bisection has not finished")
        return self.high


def falling_setup_run(context, fallers, data_slew, clock_slew, setup, load, key):
    """Inputs high through the precharge fall at setup before the clock's 50% rise."""
    cell, vdd = context.cell, context.vdd
    clock_start = PRECHARGE + ramp(data_slew) + max(setup, 0.0)
    clock_middle = clock_start + ramp(clock_slew) / 2
    fall_start = clock_middle - setup - ramp(data_slew) / 2
    shapes = {cell.clock: [(0.0, 0), (clock_start, 0), (clock_start + ramp(clock_slew), 1)]}
    for name in fallers:
        shapes[name] = [(0.0, 1), (fall_start, 1), (fall_start + ramp(data_slew), 0)]
    stop = clock_middle + EVALUATE
    run = make_run(context, key, shapes, load, stop, time_step(min(data_slew, clock_slew)), [])
    run.judge = lambda wave: judge_output_low(wave, cell, vdd, clock_middle, stop)
    return run


def judge_output_low(wave, cell, vdd, start, stop):
    """Every output stays below OUTPUT_LOW of the supply from start to stop."""
    for output in cell.outputs:
        values = wave[f"v({output.lower()})"]
        inside = (wave.time >= start) & (wave.time <= stop)
        if values[inside].max() > OUTPUT_LOW * vdd:
            return False
    return True


def clock_low_pulse(clock_slew, fall_start, width):
    """Clock points from high through a low pulse of width (50% to 50%) back to high, and the 50% rise."""
    full = ramp(clock_slew)
    middle = fall_start + full / 2 + width
    if width >= full:
        rise_start = fall_start + width
        points = [(fall_start, 1), (fall_start + full, 0), (rise_start, 0), (rise_start + full, 1)]
        return points, rise_start, middle

    # a pulse shorter than the ramp turns back before it reaches VSS
    bottom = (1 - width / full) / 2
    turn = fall_start + (1 - bottom) * full
    points = [(fall_start, 1), (turn, bottom), (turn + (1 - bottom) * full, 1)]
    return points, turn, middle


def low_width_run(context, hitter, clock_slew, width, setup, load, key):
    """After the probed node was discharged, the clock goes low for width; the hit input falls at setup."""
    cell, vdd = context.cell, context.vdd
    rise_end = PRECHARGE + ramp(clock_slew)
    hit_start = rise_end + CLOCK_TO_HIT
    clock_fall = hit_start + ramp(NOMINAL_SLEW) + HIT_TO_PRECHARGE
    pulse, rise_start, clock_middle = clock_low_pulse(clock_slew, clock_fall, width)
    hit_fall = clock_middle - setup - ramp(NOMINAL_SLEW) / 2
    if hit_fall <= hit_start + ramp(NOMINAL_SLEW):
        raise BracketError(f"{key}: the hit input would fall before it has risen")
    shapes = {
        cell.clock: [(0.0, 0), (PRECHARGE, 0), (rise_end, 1)] + pulse,
        hitter: [(0.0, 0), (hit_start, 0), (hit_start + ramp(NOMINAL_SLEW), 1), (hit_fall, 1),
                 (hit_fall + ramp(NOMINAL_SLEW), 0)],
    }
    stop = clock_middle + EVALUATE
    run = make_run(context, key, shapes, load, stop, time_step(clock_slew), [])
    run.judge = lambda wave: judge_recharged(wave, cell, vdd, rise_start, stop)
    return run


def judge_recharged(wave, cell, vdd, rise_start, stop):
    """The probe is at NODE_HIGH when the clock crosses 50% up, then every output falls and stays low."""
    clock = wave[f"v({cell.clock.lower()})"]
    try:
        middle = crossing(wave.time, clock, vdd / 2, True, rise_start)
    except WaveformError:
        return False
    if wave.value(f"v(xdut.{cell.probe.lower()})", middle) < NODE_HIGH * vdd:
        return False
    for output in cell.outputs:
        values = wave[f"v({output.lower()})"]
        try:
            low = crossing(wave.time, values, OUTPUT_LOW * vdd, False, middle)
        except WaveformError:
            if wave.value(f"v({output.lower()})", middle) > OUTPUT_LOW * vdd:
                return False
            low = middle
        after = wave.time >= low
        if values[after].max() > OUTPUT_LOW * vdd:
            return False
    return True


class Searches:
    """Bisections that run side by side, each on its own, so that no step waits for another bisection's run."""

    def __init__(self, context, name, vectors):
        self.context, self.name, self.vectors = context, name, vectors
        self.items = []

    def add(self, bisection, build):
        self.items.append((bisection, build))

    def search(self, bisection, build):
        """Run one bisection to its end, one deck for each run."""
        pool = self.context.pool
        while not bisection.done:
            outcomes = []
            for value in bisection.values():
                run = build(value, f"{bisection.key} at {value:.6e}")
                job, = jobs_for(self.context, self.name, [run], self.vectors, 1)
                outcomes.append((value, run.judge(pool.run(job)[run.key])))
            bisection.record(outcomes)

    def run(self):
        with ThreadPoolExecutor(max_workers=self.context.pool.workers) as executor:
            futures = [executor.submit(self.search, bisection, build) for bisection, build in self.items]
            for future in futures:
                future.result()


def characterise_constraints(context, arcs):
    """Setup of falling data inputs against the clock's rise, and the clock's low width."""
    cell = context.cell
    data = cell.data
    slews = [value * NS for value in cell.constraint_slews]
    load = cell.loads[len(cell.loads) // 2] * PF
    clock_arc = next(arc for arc in arcs if arc["related"] == cell.clock)
    middle = (len(cell.slews) // 2, len(cell.loads) // 2)
    delay = clock_arc["rise"]["delay"][middle[0]][middle[1]] * NS
    outputs = [f"v({name.lower()})" for name in cell.outputs]

    # setup of a falling input: all data inputs together at every point, each alone at the middle
    vectors = [f"v({cell.clock.lower()})"] + outputs
    setups = Searches(context, "setup", vectors)
    together, alone = {}, {}
    for row, data_slew in enumerate(slews):
        for column, clock_slew in enumerate(slews):
            bisection = Bisection(f"setup all falling, slews {row} {column}",
                                  -3 * delay - ramp(clock_slew) / 2, delay + ramp(data_slew))
            setups.add(bisection, lambda value, key, d=data_slew, c=clock_slew:
                       falling_setup_run(context, data, d, c, value, load, key))
            together[(row, column)] = bisection
    centre = len(slews) // 2
    for name in data:
        bisection = Bisection(f"setup {name} falling alone",
                              -3 * delay - ramp(slews[centre]) / 2, delay + ramp(slews[centre]))
        setups.add(bisection, lambda value, key, n=name:
                   falling_setup_run(context, [n], slews[centre], slews[centre], value, load, key))
        alone[name] = bisection
    setups.run()

    # low width judged on the probed node, with the hit input falling at its setup
    vectors = [f"v({cell.clock.lower()})", f"v(xdut.{cell.probe.lower()})"] + outputs
    widths = Searches(context, "width", vectors)
    low = {}
    for column, clock_slew in enumerate(slews):
        setup = together[(centre, column)].result
        bisection = Bisection(f"low width, clock slew {column}", 0.1 * delay, 4 * delay + 2 * ramp(clock_slew))
        widths.add(bisection, lambda value, key, c=clock_slew, s=setup:
                   low_width_run(context, data[0], c, value, s, load, key))
        low[column] = bisection
    widths.run()

    # tables in ns
    setup_table = [[together[(row, column)].result / NS for column in range(len(slews))] for row in range(len(slews))]
    width_row = [low[column].result / NS for column in range(len(slews))]
    units.check_table(setup_table, "time", "setup of a falling input")
    units.check_table([width_row], "time", "PCLK low width")
    return {
        "slews": cell.constraint_slews,
        "setup_falling_input": {
            "related": cell.clock,
            "pins": data,
            "measured": setup_table,
            "liberty": [[max(0.0, value) for value in row] for row in setup_table],
            "alone": {name: alone[name].result / NS for name in data},
        },
        "low_width": {"pin": cell.clock, "probe": cell.probe, "values": width_row},
    }
