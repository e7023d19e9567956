"""Characterisation of one cell at one corner."""

import math
import re
from dataclasses import dataclass, field

from opwor.char import deck, logic, measure, units, waveform
from opwor.char.measure import Edge, MeasureError

NS = 1e-9
PF = 1e-12
PJ = 1e-12

# Precharge, then the clock edge, then the data edge, in s.
PRECHARGE = 1.0e-9
CLOCK_TO_DATA = 0.5e-9
FIRST_EDGE = 0.2e-9

# Slew of the pins that a run holds still or that do not set a table's index, in s.
NOMINAL_SLEW = 0.1e-9

# Settling allowance after an edge: a fixed part and a part per farad of load.
SETTLE_FIXED = 1.0e-9
SETTLE_PER_FARAD = 3.0e4

# Most runs that one ngspice process takes.
RUNS_PER_JOB = 8
STATES_PER_JOB = 32

# Side states measured over the whole table after the screen at the middle point.
SCREENED_KEPT = 2


def ramp(slew):
    """Full 0 to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / 0.6


def time_step(slew):
    return min(slew / 20, 5e-12)


def settle(load):
    return SETTLE_FIXED + SETTLE_PER_FARAD * load


@dataclass
class Run:
    key: str
    sources: dict
    loads: dict
    stop: float
    step: float
    edges: list
    file: str = ""


@dataclass
class Job:
    name: str
    deck: str
    runs: list
    vectors: list
    transients: int = 0

    def collect(self, folder, output):
        waves = {}
        for run in self.runs:
            waves[run.key] = waveform.read(folder / run.file, self.vectors, run.stop)
        return waves


@dataclass
class Leakage:
    name: str
    deck: str
    states: list
    inputs: list
    vdd: float
    transients: int = 0

    def collect(self, folder, output):
        """Power from every source in each state, in W."""
        blocks = re.findall(r"^state (\d+)\s*\n(.*?)^end \1\s*$", output, re.MULTILINE | re.DOTALL)
        if len(blocks) != len(self.states):
            raise MeasureError(f"{self.name}: {len(blocks)} operating points printed where {len(self.states)} were run")
        powers = {}
        for (index, text), state in zip(blocks, self.states):
            if int(index) != state["index"]:
                raise MeasureError(f"{self.name}: state {index} printed where {state['index']} was run")
            currents = dict(re.findall(r"^\s*i\((\w+)\)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
            wanted = ["vvdd"] + [f"v_{pin.lower()}" for pin in self.inputs]
            missing = [name for name in wanted if name not in currents]
            if missing or len(currents) != len(wanted):
                raise MeasureError(f"{self.name}: state {index} printed {sorted(currents)}, not {wanted}")
            try:
                values = {name: float(currents[name]) for name in wanted}
            except ValueError:
                raise MeasureError(f"{self.name}: state {index} printed a current that is no number") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise MeasureError(f"{self.name}: state {index} printed a current that is not finite")

            # a stored state must hold where its guess put it
            if state.get("check"):
                levels = dict(re.findall(r"^\s*v\((\w+)\)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
                for pin, guess in state["guesses"].items():
                    try:
                        level = float(levels[pin.lower()])
                    except (KeyError, ValueError):
                        raise MeasureError(f"{self.name}: state {index} printed no level of {pin}") from None
                    if abs(level - guess) > 0.1 * self.vdd:
                        raise MeasureError(f"{self.name}: state {index} settled with {pin} at {level:.4g} V, "
                                           f"not at {guess:.4g} V")

            # a source delivers -V * I, with I into its plus node
            power = -self.vdd * values["vvdd"]
            for pin in self.inputs:
                power -= state["levels"].get(pin, 0.0) * values[f"v_{pin.lower()}"]
            powers[int(index)] = power
        return powers


@dataclass
class Context:
    cell: object
    corner: object
    netlist: str
    models: list
    pool: object
    log: list = field(default_factory=list)

    @property
    def vdd(self):
        return self.corner.vdd


def levels(pairs, vdd):
    return deck.points([(time, volts * vdd) for time, volts in pairs])


def hold(value):
    return [(0.0, value)]


def toggle_up(start, slew):
    return [(0.0, 0), (start, 0), (start + ramp(slew), 1)]


def pulse(start, slew, width):
    rise_end = start + ramp(slew)
    return [(0.0, 0), (start, 0), (rise_end, 1), (rise_end + width, 1), (rise_end + width + ramp(slew), 0)]


def make_run(context, key, shapes, load, stop, step, edges):
    cell = context.cell
    sources = {}
    for name in cell.inputs:
        sources[name] = levels(shapes.get(name, hold(0)), context.vdd)
    loads = {name: load for name in cell.outputs}
    return Run(key=key, sources=sources, loads=loads, stop=stop, step=step, edges=edges)


def jobs_for(context, name, runs, vectors, size=RUNS_PER_JOB):
    """Split runs into decks of at most size runs."""
    cell, jobs = context.cell, []
    for first in range(0, len(runs), size):
        part = runs[first:first + size]
        for index, run in enumerate(part):
            run.file = f"run{index}.txt"
        text = deck.render(
            "transient.sp.j2", cell=cell.name, job=name, corner=context.corner, models=context.models,
            netlist=context.netlist, ports=cell.ports, inputs=cell.inputs, outputs=list(cell.outputs),
            runs=part, vectors=vectors,
        )
        jobs.append(Job(name=f"{cell.name}/{context.corner.name}/{name}/{first}", deck=text, runs=part,
                        vectors=vectors, transients=len(part)))
    return jobs


def run_all(context, plans):
    """Run the jobs of every plan at once, then hand each plan its own results."""
    jobs, owners = [], []
    for plan in plans:
        for job in plan.jobs():
            jobs.append(job)
            owners.append(plan)
    for plan in plans:
        plan.results = {}
    for owner, found in zip(owners, context.pool.map(jobs)):
        owner.results.update(found)


# arcs

def arc_runs(context, related, output, side, sense, slew, load, key):
    """A run that moves related with the other inputs at side, for a plain or a precharged cell."""
    cell = context.cell
    step = time_step(slew)
    shapes = {name: hold(value) for name, value in side.items()}
    out_first = sense == "positive_unate"

    # precharged data input: precharge, clock up, then the input rises once
    if cell.kind == "precharged" and related != cell.clock:
        shapes[cell.clock] = toggle_up(PRECHARGE, NOMINAL_SLEW)
        start = PRECHARGE + ramp(NOMINAL_SLEW) + CLOCK_TO_DATA
        shapes[related] = toggle_up(start, slew)
        stop = start + ramp(slew) + settle(load)
        edges = [Edge(related, True, start, stop, output, out_first)]
        return make_run(context, key, shapes, load, stop, step, edges)

    # clock of a precharged cell, or any input of a plain one: up, then down
    start = PRECHARGE if related == cell.clock else FIRST_EDGE
    width = settle(load)
    shapes[related] = pulse(start, slew, width)
    fall = start + ramp(slew) + width
    stop = fall + ramp(slew) + settle(load)
    edges = [
        Edge(related, True, start, fall, output, out_first),
        Edge(related, False, fall, stop, output, not out_first),
    ]
    return make_run(context, key, shapes, load, stop, step, edges)


def measure_run(context, run, wave, load, what):
    found = {}
    for edge in run.edges:
        found["rise" if edge.out_rising else "fall"] = measure.arc(wave, edge, context.vdd, load, what,
                                                                   context.cell.kind == "ratioed")
    return found


def arc_sides(cell, related, output):
    """Sensitising side states of related on output that a run may use."""
    function = cell.outputs[output]
    sides = logic.sensitising(function, related, function.names)
    if cell.kind == "precharged" and related != cell.clock:
        # inputs only rise while the clock is high
        sides = [(side, sense) for side, sense in sides if side[cell.clock] == 1]
    return sides


class ArcPlan:
    """One arc: a screen of its side states at the middle point, then full tables."""

    kind = "combinational"
    when = ""

    def __init__(self, context, related, output):
        self.context, self.related, self.output = context, related, output
        cell = context.cell
        self.sides = arc_sides(cell, related, output)
        senses = {sense for _, sense in self.sides}
        if len(senses) > 1:
            raise MeasureError(f"{cell.name}: {related} to {output} is not unate; such arcs are not supported")
        self.sense = senses.pop() if senses else None
        self.vectors = [f"v({related.lower()})", f"v({output.lower()})", "i(vvdd)"]
        self.chosen = list(range(len(self.sides)))
        self.phase = "screen" if len(self.sides) > SCREENED_KEPT else "table"
        self.runs, self.meta, self.results = [], {}, {}

    @property
    def name(self):
        return f"{self.related}-{self.output}-{self.phase}"

    def jobs(self):
        cell, context = self.context.cell, self.context
        self.runs, self.meta = [], {}
        if self.phase == "screen":
            row, column = len(cell.slews) // 2, len(cell.loads) // 2
            points = [(index, row, column) for index in range(len(self.sides))]
        else:
            points = [(index, row, column) for index in self.chosen
                      for row in range(len(cell.slews)) for column in range(len(cell.loads))]
        for index, row, column in points:
            key = f"side {index} slew {row} load {column}"
            slew, load = cell.slews[row] * NS, cell.loads[column] * PF
            self.runs.append(self.build(index, slew, load, key))
            self.meta[key] = (index, row, column, load)
        return jobs_for(context, self.name, self.runs, self.vectors)

    def build(self, index, slew, load, key):
        return arc_runs(self.context, self.related, self.output, self.sides[index][0], self.sense, slew, load, key)

    def side_when(self, index):
        side = self.sides[index][0]
        return logic.when(side, list(side))

    @property
    def label(self):
        return f"{self.related} to {self.output}"

    def measured(self):
        for run in self.runs:
            index, row, column, load = self.meta[run.key]
            what = f"{self.related} to {self.output}, {run.key}"
            for edge, values in measure_run(self.context, run, self.results[run.key], load, what).items():
                yield index, row, column, edge, values

    def screen(self):
        """Keep the slowest side states of each output edge."""
        found = {}
        for index, _, _, edge, values in self.measured():
            found.setdefault(edge, {})[index] = values
        self.chosen = sorted({index for edge in found.values() for index in measure.slowest(edge, SCREENED_KEPT)})
        self.context.log.append(f"{self.label}: screened {len(self.sides)} side states, kept {len(self.chosen)}")
        self.phase = "table"

    def arc(self):
        """Tables that keep, at every point, the side state with the slowest delay for the delay and the energy,
        and the one with the slowest transition for the transition."""
        cell = self.context.cell
        tables = {}
        for index, row, column, edge, values in self.measured():
            table = tables.setdefault(edge, {})
            delay, transition = table.get((row, column), (None, None))
            if delay is None or values["delay"] > delay[1]["delay"]:
                delay = (index, values)
            if transition is None or (values["transition"], values["delay"]) > \
                    (transition[1]["transition"], transition[1]["delay"]):
                transition = (index, values)
            table[(row, column)] = (delay, transition)

        arc = {"pin": self.output, "related": self.related, "sense": self.sense, "type": self.kind}
        if self.when:
            arc["when"] = self.when
        for edge, table in sorted(tables.items()):
            def grid(name, scale, kept=0):
                return [[table[(row, column)][kept][1][name] / scale for column in range(len(cell.loads))]
                        for row in range(len(cell.slews))]
            what = f"{self.related} to {self.output} {edge}"
            worst = sorted({table[point][kept][0] for point in table for kept in (0, 1)})
            arc[edge] = {
                "delay": units.check_table(grid("delay", NS), "time", f"{what} delay"),
                "transition": units.check_table(grid("transition", NS, 1), "time", f"{what} transition"),
                "energy": units.check_table(grid("energy", PJ), "energy", f"{what} energy"),
                "sides": list(dict.fromkeys(self.side_when(index) for index in worst)),
            }
        return arc


# pins

def pin_states(cell, pin):
    """States of the other used inputs in which moving pin leaves every output still, with their when, in which
    the pin's energy is measured.

    A precharged cell's data input has two: all other inputs low in the
    precharge, when the rise shares the discharged foot node with the
    precharged node, and every other state, in which that node is already
    charged."""
    others = [name for name in cell.used if name != pin]
    if not others:
        return [("", {})]
    if pin not in cell.used:
        return [("", {name: 0 for name in others})]
    if cell.kind == "precharged" and pin != cell.clock:
        data = [name for name in others if name != cell.clock]
        quiet = {name: 0 for name in others}
        busy = {**quiet, data[0]: 1} if data else None
        first = logic.when(quiet, others)
        states = [(first, quiet)]
        if busy:
            states.append(("|".join([cell.clock] + data), busy))
        return states
    return [("", quiet_sides(cell, pin, others)[0])]


def quiet_sides(cell, pin, others):
    """Every state of others, in the order of logic.states, in which moving pin leaves every output still."""
    quiet = [side for side in logic.states(others)
             if all(function({**side, pin: 0}) == function({**side, pin: 1}) for function in cell.outputs.values())]
    if not quiet:
        raise MeasureError(f"{cell.name}: {pin} moves an output in every state, so it has no quiet state")
    return quiet


def capacitance_states(cell, pin):
    """States of the other used inputs in which the pin's capacitance is measured, the largest being kept.

    A precharged cell's data input takes its two energy states, because it
    may move only while the clock is low, and there every state is quiet.
    Any other input takes each quiet state from which no other input can be
    lowered with the pin still quiet, because a wide gate has hundreds of
    quiet states."""
    others = [name for name in cell.used if name != pin]
    if not others or pin not in cell.used or (cell.kind == "precharged" and pin != cell.clock):
        return [state for _, state in pin_states(cell, pin)]
    quiet = quiet_sides(cell, pin, others)
    seen = {tuple(side.values()) for side in quiet}
    return [side for side in quiet
            if not any(side[name] and tuple({**side, name: 0}.values()) in seen for name in others)]


class PinPlan:
    """Charge over swing and energy of one input, moved up and down in each of its quiet states."""

    def __init__(self, context, pin):
        self.context, self.pin = context, pin
        cell = context.cell
        self.states = pin_states(cell, pin)
        self.quiet = [state for state in capacitance_states(cell, pin) if state not in
                      [known for _, known in self.states]]

        # A ratioed cell's static current flows while an input ramps, so its pin energy grows with the slew.
        self.slews = [slew * NS for slew in cell.slews] if self.ratioed else [NOMINAL_SLEW]
        self.results = {}

    @property
    def ratioed(self):
        """Whether a static current flows while this input ramps."""
        cell = self.context.cell
        return cell.kind == "ratioed" and self.pin in cell.used

    def pin_run(self, key, state, slew):
        cell = self.context.cell
        load = (cell.loads[0] if cell.loads else 0.001) * PF
        shapes = {name: hold(value) for name, value in state.items()}
        width = settle(load)
        shapes[self.pin] = pulse(FIRST_EDGE, slew, width)
        fall = FIRST_EDGE + ramp(slew) + width
        stop = fall + ramp(slew) + settle(load)
        edges = [Edge(self.pin, True, FIRST_EDGE, fall), Edge(self.pin, False, fall, stop)]
        return make_run(self.context, key, shapes, load, stop, time_step(slew), edges)

    def jobs(self):
        self.runs = [self.pin_run(f"pin {self.pin} state {index} slew {step}", state, slew)
                     for index, (_, state) in enumerate(self.states) for step, slew in enumerate(self.slews)]
        slew = self.slews[len(self.slews) // 2]
        self.quiet_runs = [self.pin_run(f"pin {self.pin} quiet {index}", state, slew)
                           for index, state in enumerate(self.quiet)]
        name = self.pin.lower()
        vectors = [f"v({name})", f"i(v_{name})", "i(vvdd)"]
        return jobs_for(self.context, f"pin-{self.pin}", self.runs + self.quiet_runs, vectors)

    def capacitance(self, runs):
        """The largest charge over swing over runs, rising and falling, in F."""
        vdd, pin = self.context.vdd, self.pin
        rises, falls = [], []
        for run in runs:
            wave = self.results[run.key]
            rises.append(measure.pin(wave, run.edges[0], vdd, f"{pin} rise, {run.key}")["capacitance"])
            falls.append(measure.pin(wave, run.edges[1], vdd, f"{pin} fall, {run.key}")["capacitance"])
        self.context.log.append(f"{pin} capacitance: largest of {len(runs)} quiet states, "
                                f"{max(rises) / PF * 1000:.3f} fF rising and {max(falls) / PF * 1000:.3f} fF falling")
        return max(rises), max(falls)

    def pin_figures(self):
        vdd, pin = self.context.vdd, self.pin
        middle = len(self.slews) // 2
        energies = []
        capacitance = self.capacitance([self.runs[number * len(self.slews) + middle]
                                        for number in range(len(self.states))] + self.quiet_runs)
        for number, (when, _) in enumerate(self.states):
            rises, falls, drawn = [], [], {"rise": [], "fall": []}
            for step in range(len(self.slews)):
                run = self.runs[number * len(self.slews) + step]
                wave = self.results[run.key]
                rise = measure.pin(wave, run.edges[0], vdd, f"{pin} rise")
                fall = measure.pin(wave, run.edges[1], vdd, f"{pin} fall")
                rises.append(units.pin_energy(rise["energy"] / PJ, rise["drawn"] / PJ, self.ratioed,
                                              f"{pin} rise energy when {when}"))
                falls.append(units.pin_energy(fall["energy"] / PJ, fall["drawn"] / PJ, self.ratioed,
                                              f"{pin} fall energy when {when}"))
                drawn["rise"].append(rise["drawn"] / PJ)
                drawn["fall"].append(fall["drawn"] / PJ)

            # one slew gives a scalar, several a table over the input slew
            table = len(self.slews) > 1
            energies.append({
                "when": when,
                "rise_energy": rises if table else rises[0],
                "fall_energy": falls if table else falls[0],
                "rise_drawn": drawn["rise"] if table else drawn["rise"][0],
                "fall_drawn": drawn["fall"] if table else drawn["fall"][0],
            })
        figures = {
            "rise_capacitance": units.check(capacitance[0] / PF, "capacitance", f"{pin} rise capacitance"),
            "fall_capacitance": units.check(capacitance[1] / PF, "capacitance", f"{pin} fall capacitance"),
            "energies": energies,
            "slew": self.slews[middle] / NS,
        }
        if len(self.slews) > 1:
            figures["energy_slews"] = [slew / NS for slew in self.slews]
        return figures


# leakage

class LeakagePlan:
    """Supply current in every state of the inputs that the functions read."""

    def __init__(self, context):
        self.context = context
        cell = context.cell
        names, outputs = cell.used, list(cell.outputs)
        self.states = []
        for index, state in enumerate(logic.states(names)):
            values = {output: int(function(state)) for output, function in cell.outputs.items()}
            self.states.append({
                "index": index,
                "levels": {name: state[name] * context.vdd for name in names},
                "guesses": {output: values[output] * context.vdd for output in outputs},
                "when": logic.when({**state, **values}, names + outputs),
            })
        self.results = {}

    def jobs(self):
        context, cell = self.context, self.context.cell
        jobs = []
        for first in range(0, len(self.states), STATES_PER_JOB):
            part = self.states[first:first + STATES_PER_JOB]
            text = deck.render(
                "leakage.sp.j2", cell=cell.name, corner=context.corner, models=context.models,
                netlist=context.netlist, ports=cell.ports, inputs=cell.inputs, outputs=list(cell.outputs),
                states=part, nodes=getattr(self, "nodes", []),
            )
            jobs.append(Leakage(name=f"{cell.name}/{context.corner.name}/leakage/{first}", deck=text, states=part,
                                inputs=cell.inputs, vdd=context.vdd))
        return jobs

    def table(self):
        found = []
        for state in self.states:
            if state["index"] not in self.results:
                raise MeasureError(f"leakage state {state['when']} has no result")
            power = self.results[state["index"]] / 1e-9
            found.append({"when": state["when"], "value": units.check(power, "leakage", f"leakage {state['when']}")})
        return found


def characterise(context):
    cell = context.cell
    result = {
        "cell": cell.name,
        "kind": cell.kind,
        "corner": context.corner.name,
        "library": context.corner.library,
        "vdd": context.vdd,
        "temp": context.corner.temp,
        "area": cell.area,
        "ports": cell.ports,
        "clock": cell.clock,
        "functions": {name: function.text for name, function in cell.outputs.items()},
        "passthrough": cell.passthrough,
        "slews": cell.slews,
        "loads": cell.loads,
    }
    start = context.pool.count
    if cell.kind == "sequential":
        from opwor.char.sequential import characterise_sequential
        characterise_sequential(context, result)
        result["transients"] = context.pool.count - start
        result["notes"] = context.log
        return result

    # first pass: pins, leakage and the side-state screens
    pins = [PinPlan(context, pin) for pin in cell.inputs]
    leakage = [LeakagePlan(context)] if cell.outputs else []
    arcs = [ArcPlan(context, related, output) for output in cell.outputs for related in cell.used]
    arcs = [plan for plan in arcs if plan.sides]
    screens = [plan for plan in arcs if plan.phase == "screen"]
    run_all(context, pins + leakage + screens)
    for plan in screens:
        plan.screen()

    # second pass: full tables
    run_all(context, arcs)
    result["pins"] = {plan.pin: plan.pin_figures() for plan in pins}
    result["arcs"] = [plan.arc() for plan in arcs]
    result["leakage"] = leakage[0].table() if leakage else []

    # clock checks, which start from the clock arc's delay
    if cell.kind == "precharged":
        from opwor.char.constraints import characterise_constraints
        result["constraints"] = characterise_constraints(context, result["arcs"])
    result["transients"] = context.pool.count - start
    result["notes"] = context.log
    return result
