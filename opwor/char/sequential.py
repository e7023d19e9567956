"""Characterisation of flip-flops and latches."""

from dataclasses import dataclass

from opwor.char import logic, units
from opwor.char.cell import STATE
from opwor.char.characterise import (
    NOMINAL_SLEW, NS, PF, SETTLE_PER_FARAD, ArcPlan, LeakagePlan, PinPlan, SCREENED_KEPT, jobs_for, make_run, ramp,
    run_all, settle, time_step,
)
from opwor.char.constraints import Bisection, Searches
from opwor.char.measure import Edge, MeasureError
from opwor.char.waveform import WaveformError, crossing

# Every run starts with the clear asserted, so the state is known, then loads the state it needs. The load's
# data leads its clock pulse by 0.8 ns and the pulse lasts 0.6 ns, both well past the slow corner's setup and
# clock width, and the side state leads the measured edge by 0.6 ns, for the data to settle in the master.
RELEASE = 0.2e-9
PREP = 1.0e-9
PREP_WIDTH = 0.6e-9
SIDE = 2.0e-9
EVENT = 2.6e-9

def later(load):
    """Extra time for the outputs to settle on a load after the state is loaded and again after the side state,
    in s."""
    return SETTLE_PER_FARAD * load


def event_time(load):
    """Time of the measured edge: both settling times after the start of EVENT's."""
    return EVENT + 2 * later(load)


# Pass criterion of every setup, hold, recovery and removal search: the output takes the right value
# and its delay from the clock (or from the latch's own input) grows by no more than PUSHOUT.
PUSHOUT = 0.10

# Share of the supply that judges a settled output, and the time watched after the judged edge.
SETTLED_SHARE = 0.1
WATCH = 1.5e-9


@dataclass
class Event:
    """One input edge from a stable state, and what the cell does."""
    related: str
    before: dict
    after: dict
    start: int
    end: int
    kind: str
    held: bool = False

    @property
    def rising(self):
        return self.after[self.related] == 1

    def when(self, order):
        """The side state as Liberty writes it, with the stored state as IQ."""
        names = [name for name in order if name != self.related]
        return logic.when({**self.before, STATE: self.state}, names + [STATE])


class Machine:
    """The stored state of a cell as its [state] table gives it."""

    def __init__(self, cell):
        self.cell = cell
        self.clock = cell.storage.get("clocked_on")
        self.next_state = cell.storage.get("next_state")
        self.clear = cell.storage.get("clear")
        self.preset = cell.storage.get("preset")

    def hold(self, inputs, state):
        """The state once the asynchronous inputs have acted; the clear wins over the preset."""
        if self.clear(inputs):
            return 0
        if self.preset and self.preset(inputs):
            return 1
        return state

    def step(self, before, after, state):
        """The state after the inputs move from before to after."""
        if self.clock and not before[self.clock] and after[self.clock] and not self.clear(after):
            state = int(self.next_state({**before, STATE: state}))
        return self.hold(after, state)

    def output(self, name, inputs, state):
        return int(self.cell.outputs[name]({**inputs, STATE: state}))

    def quiet(self):
        """The first input state with the clear, the preset and the clock all inactive."""
        for inputs in logic.states(self.cell.used):
            if self.clear(inputs) or (self.preset and self.preset(inputs)):
                continue
            if self.clock and inputs[self.clock]:
                continue
            return inputs
        raise MeasureError(f"{self.cell.name}: no input state leaves the clear and preset inactive")

    def loader(self):
        """Input states that set the state to 1 from 0: a state held before a clock edge, or a preset."""
        for inputs in logic.states(self.cell.used):
            if self.clear(inputs):
                continue
            if self.clock:
                if not inputs[self.clock] and self.next_state({**inputs, STATE: 0}):
                    return inputs
            elif self.preset(inputs):
                return inputs
        raise MeasureError(f"{self.cell.name}: no input state loads a 1")

    def sequence(self, state, before, load=0.0, held=False):
        """Input states from time 0 to the side state, and the state there, as a list of (time, inputs). A latch's
        preset returns to the quiet state after the load, or with held stays asserted until the side state."""
        cleared = {name: 0 for name in self.cell.used}
        if not self.clear(cleared):
            raise MeasureError(f"{self.cell.name}: all inputs low does not assert the clear")
        quiet = self.quiet()
        if not state:
            steps = [(0.0, cleared), (RELEASE, quiet)]
        elif self.clock:
            loading = self.loader()
            steps = [(0.0, cleared), (RELEASE, loading), (PREP, {**loading, self.clock: 1}),
                     (PREP + PREP_WIDTH, loading)]
        else:
            steps = [(0.0, cleared), (RELEASE, quiet), (PREP, self.loader())]
            if not held:
                steps.append((PREP + PREP_WIDTH, quiet))
        steps.append((SIDE + later(load), before))

        # follow the state through the steps
        current, inputs = 0, cleared
        for _, following in steps[1:]:
            current = self.step(inputs, following, current)
            inputs = following
        return steps, current


def events(cell, machine, related, output):
    """Every edge of related from a reachable stable state that moves output, by arc kind."""
    others = [name for name in cell.used if name != related]
    found = []
    for side in logic.states(others):
        for start in (0, 1):
            before = {**side, related: start}
            after = {**side, related: 1 - start}
            for state in (0, 1):
                if machine.hold(before, state) != state:
                    continue
                _, reached = machine.sequence(state, before)
                if reached != state:
                    continue
                following = machine.step(before, after, state)
                if machine.output(output, before, state) == machine.output(output, after, following):
                    continue
                if related == machine.clock:
                    kind = "rising_edge" if start == 0 else "falling_edge"
                elif following == state:
                    kind = "combinational"
                elif following == 0 and machine.clear(after):
                    kind = "clear"
                else:
                    kind = "preset"
                event = Event(related, before, after, machine.output(output, before, state),
                              machine.output(output, after, following), kind)
                event.state, event.following = state, following
                found.append(event)

                # A latch set by its preset may see the preset held from the set to the edge, or pulsed and raised
                # again, and the two leave its internal nodes apart, so both are run.
                if state and not machine.clock and machine.preset and machine.preset(before):
                    again = Event(related, before, after, event.start, event.end, kind, held=True)
                    again.state, again.following = state, following
                    found.append(again)
    return distinct(machine, found, output)


def distinct(machine, found, output):
    """The events with every pin set low that changes neither the states, nor the output, nor whether the state can
    be reached, so that side states that differ only in such pins are simulated once. A clear, preset or clock pin
    is kept, because it acts on the storage itself: with the clock high, a clear reaches Q through the master."""
    kept = []
    controls = set(machine.clear.names) | (set(machine.preset.names) if machine.preset else set())
    if machine.clock:
        controls.add(machine.clock)
    for event in found:
        before, after = dict(event.before), dict(event.after)
        for name in before:
            if name == event.related or name in controls or not before[name]:
                continue
            low_before, low_after = {**before, name: 0}, {**after, name: 0}
            if machine.hold(low_before, event.state) != event.state:
                continue
            if machine.sequence(event.state, low_before)[1] != event.state:
                continue
            if machine.step(low_before, low_after, event.state) != event.following:
                continue
            if machine.output(output, low_before, event.state) != event.start or \
                    machine.output(output, low_after, event.following) != event.end:
                continue
            before, after = low_before, low_after
        if any(item.before == before and item.state == event.state and item.held == event.held for item in kept):
            continue
        copy = Event(event.related, before, after, event.start, event.end, event.kind, event.held)
        copy.state, copy.following = event.state, event.following
        kept.append(copy)
    return kept


def timeline(machine, event, load):
    """Pin shapes of a run up to the side state, as (time, level) lists."""
    steps, _ = machine.sequence(event.state, event.before, load, event.held)
    shapes = {}
    for name in machine.cell.used:
        points = [(0.0, steps[0][1][name])]
        for time, inputs in steps[1:]:
            if inputs[name] != points[-1][1]:
                points += [(time, points[-1][1]), (time + ramp(NOMINAL_SLEW), inputs[name])]
        shapes[name] = points
    return shapes


def move(shapes, name, start, slew, level):
    """Add an edge of name to level from start; the pin must already be at the other level."""
    points = shapes[name]
    if points[-1][1] == level:
        raise MeasureError(f"{name} is already at {level} when it should move")
    if start <= points[-1][0]:
        raise MeasureError(f"{name} would move at {start:.4g} s, before its last edge ends at {points[-1][0]:.4g} s")
    points += [(start, points[-1][1]), (start + ramp(slew), level)]


def pulse_points(shapes, name, start, slew, width):
    """A pulse to the other level and back, width between its 50% points; a short one turns back early."""
    points = shapes[name]
    level = points[-1][1]
    if start <= points[-1][0]:
        raise MeasureError(f"{name} would pulse at {start:.4g} s, before its last edge ends")
    full = ramp(slew)
    if width >= full:
        points += [(start, level), (start + full, 1 - level), (start + width, 1 - level),
                   (start + width + full, level)]
        return start + full / 2 + width
    share = 0.5 + width / (2 * full)
    top = level + (1 - 2 * level) * share
    turn = start + share * full
    points += [(start, level), (turn, top), (turn + share * full, level)]
    return start + full / 2 + width


# arcs

class SequentialArcPlan(ArcPlan):
    """One arc of a sequential cell: its events, each from a loaded state, in place of side states."""

    def __init__(self, context, machine, related, output, kind, events, when=""):
        self.context, self.machine = context, machine
        self.related, self.output, self.kind, self.when = related, output, kind, when
        self.sides = events
        self.vectors = [f"v({related.lower()})", f"v({output.lower()})", "i(vvdd)"]
        edges = {}
        for index, event in enumerate(events):
            edges.setdefault("rise" if event.end else "fall", []).append(index)
        senses = {"positive_unate" if event.rising == bool(event.end) else "negative_unate" for event in events}
        self.sense = senses.pop() if len(senses) == 1 else "non_unate"
        self.chosen = list(range(len(events)))
        self.phase = "screen" if any(len(found) > SCREENED_KEPT for found in edges.values()) else "table"
        self.runs, self.meta, self.results = [], {}, {}

    @property
    def name(self):
        when = f"-when-{self.when}" if self.when else ""
        return f"{self.related}-{self.output}-{self.kind}{when}-{self.phase}"

    @property
    def label(self):
        return f"{self.related} to {self.output} ({self.kind})"

    def build(self, index, slew, load, key):
        event = self.sides[index]
        shapes = timeline(self.machine, event, load)
        start = event_time(load)
        move(shapes, self.related, start, slew, event.after[self.related])
        stop = start + ramp(slew) + settle(load)
        edge = Edge(self.related, event.rising, start, stop, self.output, bool(event.end))
        return make_run(self.context, key, shapes, load, stop, time_step(slew), [edge])

    def side_when(self, index):
        return self.sides[index].when(self.context.cell.used)


def arc_plans(context, machine):
    cell = context.cell
    plans = []
    for output in cell.outputs:
        for related in cell.used:
            groups = {}
            for event in events(cell, machine, related, output):
                # The end of a clear with the preset still asserted sets the state again. That is a violation of
                # the check of the preset pin against the clear, so it gets no arc.
                if event.kind == "falling_edge" or (event.kind == "preset" and related in machine.clear.names):
                    continue
                # A clear acts whether or not the preset is asserted, so each gets its own arc with a when.
                when = ""
                if event.kind == "clear" and machine.preset:
                    text = machine.preset.text.strip()
                    when = text if machine.preset(event.after) else f"!({text})" if len(machine.preset.names) > 1 \
                        else f"!{text}"
                groups.setdefault((event.kind, when), []).append(event)
            for (kind, when), found in groups.items():
                plans.append(SequentialArcPlan(context, machine, related, output, kind, found, when))
    return plans


# pins

def quiet_events(cell, machine, pin):
    """Every stable state, reached from the clear, in which pin moves up and down and nothing else does."""
    others = [name for name in cell.used if name != pin]
    found = []
    for side in logic.states(others):
        low, high = {**side, pin: 0}, {**side, pin: 1}
        for state in (0, 1):
            if machine.hold(low, state) != state or machine.sequence(state, low)[1] != state:
                continue
            up = machine.step(low, high, state)
            down = machine.step(high, low, up)
            if up != state or down != state:
                continue
            if any(machine.output(name, low, state) != machine.output(name, high, state) for name in cell.outputs):
                continue
            event = Event(pin, low, high, 0, 0, "pin")
            event.state = state
            found.append(event)
    if not found:
        raise MeasureError(f"{cell.name}: {pin} moves an output or the state in every state")
    return found


def quiet_event(machine, found):
    """The first of the quiet states found with the clear inactive, or the first with it asserted where there is
    none."""
    return next((event for event in found if not machine.clear(event.before)), found[0])


class SequentialPinPlan(PinPlan):
    """Charge over swing of one input in every quiet state after the clear, and its energy in the first."""

    def __init__(self, context, machine, pin):
        self.context, self.pin, self.machine = context, pin, machine
        cell = context.cell
        if pin in cell.used:
            found = quiet_events(cell, machine, pin)
            self.event = quiet_event(machine, found)
            names = [name for name in cell.used if name != pin]
            self.states = [(logic.when(self.event.before, names) if names else "", self.event.before)]
            self.quiet = [event for event in found if event is not self.event]
        else:
            self.event = None
            self.states = [("", {})]
            self.quiet = []
        self.slews = [NOMINAL_SLEW]
        self.results = {}

    def pin_run(self, key, event, slew):
        cell = self.context.cell
        load = cell.loads[0] * PF
        width = settle(load)
        if event:
            shapes = timeline(self.machine, event, load)
        else:
            shapes = {name: [(0.0, 0)] for name in cell.inputs}
            settled = quiet_event(self.machine, quiet_events(cell, self.machine, cell.used[0]))
            shapes.update(timeline(self.machine, settled, load))
        shapes.setdefault(self.pin, [(0.0, 0)])
        if shapes[self.pin][-1][1] != 0:
            raise MeasureError(f"{cell.name}: {self.pin} is not low in its quiet state")
        start = event_time(load)
        move(shapes, self.pin, start, slew, 1)
        fall = start + ramp(slew) + width
        move(shapes, self.pin, fall, slew, 0)
        stop = fall + ramp(slew) + settle(load)
        edges = [Edge(self.pin, True, start, fall), Edge(self.pin, False, fall, stop)]
        return make_run(self.context, key, shapes, load, stop, time_step(slew), edges)

    def jobs(self):
        slew = self.slews[0]
        self.runs = [self.pin_run(f"pin {self.pin} state 0 slew 0", self.event, slew)]
        self.quiet_runs = [self.pin_run(f"pin {self.pin} quiet {index}", event, slew)
                           for index, event in enumerate(self.quiet)]
        name = self.pin.lower()
        return jobs_for(self.context, f"pin-{self.pin}", self.runs + self.quiet_runs,
                        [f"v({name})", f"i(v_{name})", "i(vvdd)"])


# checks

def judge_capture(wave, output, vdd, reference, target, stop, limit):
    """The output crosses 50% towards target no later than limit after reference, and is settled there at stop."""
    values = wave[f"v({output.lower()})"]
    try:
        cross = crossing(wave.time, values, vdd / 2, bool(target), reference)
    except WaveformError:
        return False
    if cross - reference > limit:
        return False
    return abs(wave.value(f"v({output.lower()})", stop) - target * vdd) <= SETTLED_SHARE * vdd


def judge_still(wave, output, vdd, level, start, stop):
    """The output stays within SETTLED_SHARE of the rail at level from start to stop."""
    values = wave[f"v({output.lower()})"]
    inside = (wave.time >= start) & (wave.time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples of {output} between {start:.4g} s and {stop:.4g} s")
    return float(abs(values[inside] - level * vdd).max()) <= SETTLED_SHARE * vdd


def output_delay(wave, output, vdd, reference, target, what):
    """Time from reference to the output's 50% crossing towards target."""
    try:
        return crossing(wave.time, wave[f"v({output.lower()})"], vdd / 2, bool(target), reference) - reference
    except WaveformError as error:
        raise MeasureError(f"{what}: {error}") from None


def worst(values):
    """The key of the largest value; ties go to the earlier key."""
    if not values:
        raise MeasureError("no side state was searched")
    return sorted(values, key=lambda key: (-values[key], key))[0]


def staged(event, inputs):
    copy = Event(event.related, inputs, inputs, event.start, event.end, event.kind, event.held)
    copy.state = event.state
    return copy


class Checks:
    """Constraints of a sequential cell, each found by a bisection whose pass is judged on the stored output."""

    def __init__(self, context, machine, base):
        self.context, self.machine = context, machine
        cell = self.cell = context.cell
        self.vdd = context.vdd
        self.slews = [value * NS for value in cell.constraint_slews]
        self.centre = len(self.slews) // 2
        self.load = cell.loads[len(cell.loads) // 2] * PF
        self.event_at = event_time(self.load)
        outputs = [name for name, function in cell.outputs.items() if function.text.strip() == STATE]
        if len(outputs) != 1:
            raise MeasureError(f"{cell.name}: the checks need exactly one output that is the state {STATE}")
        self.output = outputs[0]
        self.base = base
        self.vectors = [f"v({name.lower()})" for name in cell.used] + [f"v({self.output.lower()})"]
        self.clear_pin, self.clear_level = self.single(machine.clear, "clear")
        if machine.preset:
            self.preset_pin, self.preset_level = self.single(machine.preset, "preset")

    def single(self, function, what):
        names = sorted(function.names)
        if len(names) != 1:
            raise MeasureError(f"{self.cell.name}: the {what} must read one pin, not {', '.join(names)}")
        return names[0], int(function({names[0]: 1}))

    def run(self, key, shapes, stop, slews):
        return make_run(self.context, key, shapes, self.load, stop, time_step(min(slews)), [])

    def table(self, results, kind, what):
        """The 3 by 3 table in ns of the searches named "KIND at ROW COLUMN"."""
        table = [[results[f"{kind} at {row} {column}"] / NS for column in range(len(self.slews))]
                 for row in range(len(self.slews))]
        return units.check_table(table, "time", what, clamped=True)

    def search(self, name, items):
        """Run bisections side by side; items are (key, low, high, build), build(value, key) gives a judged run."""
        searches = Searches(self.context, name, self.vectors)
        found = {}
        for key, low, high, build in items:
            if key in found:
                raise MeasureError(f"{self.cell.name}: two searches are named {key}")
            bisection = Bisection(key, low, high)
            searches.add(bisection, build)
            found[key] = bisection
        searches.run()
        return {key: bisection.result for key, bisection in found.items()}

    def drive(self, steps):
        """Run generators of checks side by side. Each yields ("runs", runs) for plain runs, which get their
        waveforms back, or ("search", items) for bisections, which get their results, and returns its tables."""
        sends = {index: None for index in range(len(steps))}
        done = {}
        while len(done) < len(steps):
            requests = {}
            for index, step in enumerate(steps):
                if index in done:
                    continue
                try:
                    requests[index] = step.send(sends[index])
                except StopIteration as stop:
                    done[index] = stop.value
            runs = [run for kind, found in requests.values() if kind == "runs" for run in found]
            if runs:
                # one run a deck, so that the pool balances runs of unequal length
                plan = _Plain(jobs_for(self.context, "reference", runs, self.vectors, 1))
                run_all(self.context, [plan])
            items = [item for kind, found in requests.values() if kind == "search" for item in found]
            results = self.search("search", items) if items else {}
            for index, (kind, found) in requests.items():
                if kind == "runs":
                    sends[index] = {run.key: plan.results[run.key] for run in found}
                else:
                    sends[index] = {item[0]: results[item[0]] for item in found}
        return [table for index in range(len(steps)) for table in done[index]]

    # flip-flop events

    def data_events(self, pin, rising):
        """Clock low, the state settled, and pin moving so that the next clock edge stores another value: one
        that changes the state ("data"), or one that keeps it where the old data would have changed it ("stay")."""
        machine, found = self.machine, []
        others = [name for name in self.cell.used if name not in (pin, machine.clock)]
        for side in logic.states(others):
            before = {**side, pin: 0 if rising else 1, machine.clock: 0}
            after = {**before, pin: 1 if rising else 0}
            for state in (0, 1):
                if machine.clear(before) or machine.clear(after) or machine.hold(before, state) != state:
                    continue
                if machine.sequence(state, before)[1] != state:
                    continue
                old = machine.next_state({**before, STATE: state})
                new = machine.next_state({**after, STATE: state})
                if old == new:
                    continue

                # Pins that change neither stored value are set low, so each search runs once.
                for name in others:
                    flipped = {name: 1 - before[name]}
                    if machine.clear({**before, **flipped}) or machine.clear({**after, **flipped}):
                        continue
                    if machine.next_state({**before, **flipped, STATE: state}) == old and \
                            machine.next_state({**after, **flipped, STATE: state}) == new:
                        before, after = {**before, name: 0}, {**after, name: 0}
                if any(item.before == before and item.state == state for item in found):
                    continue
                event = Event(pin, before, after, state, new, "data" if old == state else "stay")
                event.state = state
                found.append(event)
        return found

    def loading_event(self):
        """Clear inactive, clock low, and a data state that the next clock edge stores as 1."""
        machine = self.machine
        for before in logic.states(self.cell.used):
            if machine.clear(before) or before[machine.clock] or machine.sequence(0, before)[1] != 0:
                continue
            if machine.next_state({**before, STATE: 0}):
                event = Event(machine.clock, before, {**before, machine.clock: 1}, 0, 1, "load")
                event.state = 0
                return event
        raise MeasureError(f"{self.cell.name}: no data state is stored as 1")

    # flip-flop runs

    def clock_run(self, event, inputs, clock_slew, key, data=None, release=None):
        """The clock rises at self.event_at plus a lead; data (pin, level, slew, offset from the clock's 50% point) moves."""
        machine = self.machine
        shapes = timeline(machine, staged(event, inputs), self.load)
        lead = 0.0
        for pin, level, slew, offset in [item for item in (data, release) if item]:
            lead = max(lead, ramp(slew) - offset)
        clock_start = self.event_at + lead
        middle = clock_start + ramp(clock_slew) / 2
        for pin, level, slew, offset in [item for item in (data, release) if item]:
            move(shapes, pin, middle + offset - ramp(slew) / 2, slew, level)
        move(shapes, machine.clock, clock_start, clock_slew, 1)
        latest = max([middle] + [middle + item[3] for item in (data, release) if item])
        stop = latest + WATCH
        slews = [clock_slew] + [item[2] for item in (data, release) if item]
        return self.run(key, shapes, stop, slews), middle, stop

    def references(self, items):
        """Clock-to-output delays with the data long settled, by (key, clock slew); items are (key, event, inputs).
        A generator step: it yields its runs."""
        runs, meta = [], {}
        for key, event, inputs in items:
            for column, clock_slew in enumerate(self.slews):
                name = f"reference {key} clock {column}"
                run, middle, _ = self.clock_run(event, inputs, clock_slew, name)
                runs.append(run)
                meta[name] = (key, column, middle, event.end)
        waves = yield ("runs", runs)
        found = {}
        for run in runs:
            key, column, middle, target = meta[run.key]
            found[(key, column)] = output_delay(waves[run.key], self.output, self.vdd, middle, target, run.key)
        return found

    def setup_hold(self):
        """Setup and hold of every data pin on both edges, with the worst event of each screened at the centre."""
        machine, centre, tables = self.machine, self.centre, []
        groups = {}
        for pin in self.cell.used:
            if pin in (machine.clock, self.clear_pin):
                continue
            for rising in (True, False):
                found = self.data_events(pin, rising)
                if found:
                    groups[(pin, rising)] = found
        named = {f"{pin} {'rise' if rising else 'fall'} event {index}": event
                 for (pin, rising), found in groups.items() for index, event in enumerate(found)}
        reference = yield from self.references([(name, event, event.after) for name, event in named.items()
                                                 if event.kind == "data"])
        if not reference:
            raise MeasureError(f"{self.cell.name}: no data pin changes the stored state")

        def build(kind, name, row, column):
            event = named[name]
            data_slew, clock_slew = self.slews[row], self.slews[column]

            # an event that keeps the state is judged on Q staying put, and its bracket uses the slowest store
            if event.kind == "stay":
                delay = max(value for (_, slew), value in reference.items() if slew == column)
            else:
                delay = reference[(name, column)]
            limit = (1 + PUSHOUT) * delay

            def make(value, key):
                if kind == "setup":
                    inputs, data = event.before, (event.related, event.after[event.related], data_slew, -value)
                else:
                    inputs, data = event.after, (event.related, event.before[event.related], data_slew, value)
                run, middle, stop = self.clock_run(event, inputs, clock_slew, key, data=data)
                if event.kind == "stay":
                    run.judge = lambda wave: judge_still(wave, self.output, self.vdd, event.end, middle, stop)
                else:
                    run.judge = lambda wave: judge_capture(wave, self.output, self.vdd, middle, event.end, stop,
                                                           limit)
                return run
            if kind == "setup":
                return -delay, 2 * delay + ramp(data_slew) / 2, make
            return -2 * delay - ramp(data_slew) / 2, delay + ramp(clock_slew) / 2, make

        # screen every event at the centre, then fill the worst event's table
        kinds = ("setup", "hold")
        items = []
        for kind in kinds:
            for name in named:
                low, high, make = build(kind, name, centre, centre)
                items.append((f"{kind} {name} at the centre", low, high, make))
        screened = yield ("search", items)
        chosen = {}
        for kind in kinds:
            for (pin, rising), found in groups.items():
                names = [f"{pin} {'rise' if rising else 'fall'} event {index}" for index in range(len(found))]
                values = {name: screened[f"{kind} {name} at the centre"] for name in names}

                # A hold run starts from the event's after-state and moves the pin back, so its edge is the other one.
                edge = "rise" if rising == (kind == "setup") else "fall"
                chosen[(kind, pin, edge)] = worst(values)
                self.context.log.append(f"{kind} of {pin} {edge}: screened {len(names)} side states, kept "
                                        f"{chosen[(kind, pin, edge)]}")
        items = []
        for (kind, pin, edge), name in chosen.items():
            for row in range(len(self.slews)):
                for column in range(len(self.slews)):
                    if (row, column) != (centre, centre):
                        low, high, make = build(kind, name, row, column)
                        items.append((f"{kind} {name} at {row} {column}", low, high, make))
        filled = yield ("search", items)
        for (kind, pin, edge), name in chosen.items():
            table = [[(screened[f"{kind} {name} at the centre"] if (row, column) == (centre, centre)
                       else filled[f"{kind} {name} at {row} {column}"]) / NS
                      for column in range(len(self.slews))] for row in range(len(self.slews))]
            units.check_table(table, "time", f"{kind} of {pin} {edge}", clamped=True)
            tables.append((pin, kind, edge, table, named[name].when(self.cell.used)))
        return tables

    def recovery_removal(self):
        """Recovery and removal of the clear against the clock, with a 1 waiting at the data inputs."""
        machine, pin = self.machine, self.clear_pin
        load = self.loading_event()
        active = {**load.before, pin: self.clear_level}
        released = 1 - self.clear_level
        name = "recovery reference"
        reference = yield from self.references([(name, load, load.before)])
        items = {"recovery": [], "removal": []}
        for row, pin_slew in enumerate(self.slews):
            for column, clock_slew in enumerate(self.slews):
                delay = reference[(name, column)]
                limit = (1 + PUSHOUT) * delay

                def recovery(value, key, pin_slew=pin_slew, clock_slew=clock_slew, limit=limit):
                    run, middle, stop = self.clock_run(load, active, clock_slew, key,
                                                       release=(pin, released, pin_slew, -value))
                    run.judge = lambda wave: judge_capture(wave, self.output, self.vdd, middle, 1, stop, limit)
                    return run

                def removal(value, key, pin_slew=pin_slew, clock_slew=clock_slew):
                    run, middle, stop = self.clock_run(load, active, clock_slew, key,
                                                       release=(pin, released, pin_slew, value))
                    run.judge = lambda wave: judge_still(wave, self.output, self.vdd, 0, middle, stop)
                    return run
                items["recovery"].append((f"recovery at {row} {column}", -delay, 2 * delay + ramp(pin_slew) / 2,
                                          recovery))
                items["removal"].append((f"removal at {row} {column}", -2 * delay - ramp(pin_slew) / 2,
                                         delay + ramp(clock_slew) / 2, removal))
        tables = []
        results = yield ("search", items["recovery"] + items["removal"])
        for kind in items:
            table = self.table(results, kind, f"{kind} of {pin}")
            tables.append((pin, kind, "rise" if released else "fall", table, ""))
        return tables

    # pulse widths

    def width_run(self, event, inputs, pin, slew, width, key, target):
        shapes = timeline(self.machine, staged(event, inputs), self.load)
        middle_end = pulse_points(shapes, pin, self.event_at, slew, width)
        stop = middle_end + ramp(slew) / 2 + WATCH
        run = self.run(key, shapes, stop, [slew])
        run.judge = lambda wave: abs(wave.value(f"v({self.output.lower()})", stop) - target * self.vdd) \
            <= SETTLED_SHARE * self.vdd
        return run

    def widths(self):
        """Shortest pulses that still do their work: the clock both ways, the clear, and a latch's preset."""
        machine, cells = self.machine, []
        quiet = machine.quiet()
        if machine.clock:
            load = self.loading_event()
            cells.append((machine.clock, "rise", load, load.before, 1))

            # a low pulse: the clock high, the data changed to a 1, then low for width and up again
            high = {**load.before, machine.clock: 1}
            stored = Event(machine.clock, high, high, 0, 1, "load")
            stored.state = 0
            cells.append((machine.clock, "fall_after_change", stored, high, 1))
        emptied = Event(self.clear_pin, quiet, quiet, 1, 0, "clear")
        emptied.state = 1
        cells.append((self.clear_pin, "rise" if self.clear_level else "fall", emptied, quiet, 0))
        if machine.preset:
            filled = Event(self.preset_pin, quiet, quiet, 0, 1, "preset")
            filled.state = 0
            cells.append((self.preset_pin, "rise" if self.preset_level else "fall", filled, quiet, 1))

        items, meta = [], {}
        for pin, edge, event, inputs, target in cells:
            for column, slew in enumerate(self.slews):
                key = f"width {pin} {edge} {column}"

                def build(value, name, event=event, inputs=inputs, pin=pin, slew=slew, target=target, edge=edge):
                    if edge == "fall_after_change":
                        return self.low_clock_run(event, inputs, slew, value, name)
                    return self.width_run(event, inputs, pin, slew, value, name, target)
                items.append((key, 0.0, 2 * self.base + 2 * ramp(slew), build))
                meta[key] = (pin, "fall" if edge == "fall_after_change" else edge, column)
        results = yield ("search", items)
        found = {}
        for key, (pin, edge, column) in meta.items():
            found.setdefault((pin, edge), [None] * len(self.slews))[column] = results[key] / NS
        tables = []
        for (pin, edge), values in found.items():
            units.check_table([values], "time", f"pulse width of {pin} {edge}")
            tables.append((pin, "width", edge, values, ""))
        return tables

    def low_clock_run(self, event, inputs, slew, width, key):
        """Clock high, data changed to a 1 for the next edge, then a low pulse of width and the edge."""
        machine = self.machine
        zero = next((name for name in self.cell.used if name not in (machine.clock, self.clear_pin)
                     and not machine.next_state({**inputs, name: 1 - inputs[name], STATE: 0})), None)
        if zero is None:
            raise MeasureError(f"{self.cell.name}: no data pin can hold the stored 1 back for the low pulse")
        waiting = {**inputs, zero: 1 - inputs[zero]}
        shapes = timeline(machine, staged(event, waiting), self.load)
        move(shapes, zero, self.event_at, NOMINAL_SLEW, inputs[zero])
        start = self.event_at + ramp(NOMINAL_SLEW) + 0.5e-9
        middle_end = pulse_points(shapes, machine.clock, start, slew, width)
        stop = middle_end + ramp(slew) / 2 + WATCH
        run = self.run(key, shapes, stop, [slew])
        run.judge = lambda wave: abs(wave.value(f"v({self.output.lower()})", stop) - self.vdd) \
            <= SETTLED_SHARE * self.vdd
        return run

    # latch checks against the clear

    def clear_checks(self):
        """For a latch: how long before the clear ends the preset pin must be inactive (non_seq_setup), and how
        long after the clear ends it may become active and still set the state with its own delay (non_seq_hold)."""
        machine = self.machine
        quiet = machine.quiet()
        preset, clear = self.preset_pin, self.clear_pin

        # preset to output delay with the clear long ended
        runs, meta = [], {}
        for row, slew in enumerate(self.slews):
            event = Event(preset, quiet, quiet, 0, 1, "preset")
            event.state = 0
            shapes = timeline(machine, event, self.load)
            move(shapes, preset, self.event_at, slew, self.preset_level)
            middle = self.event_at + ramp(slew) / 2
            key = f"reference preset {row}"
            runs.append(self.run(key, shapes, middle + WATCH, [slew]))
            meta[key] = (row, middle)
        waves = yield ("runs", runs)
        reference = {row: output_delay(waves[key], self.output, self.vdd, middle, 1, key)
                     for key, (row, middle) in meta.items()}

        def clear_run(key, state, offset, preset_slew, clear_slew, delay):
            """The clear asserted at self.event_at and released with its 50% point at release; the preset pin moves with
            its 50% point offset from release, falling from a set state or rising from a clear one."""
            inputs = {**quiet, preset: self.preset_level} if state else quiet
            event = Event(clear, inputs, inputs, state, 0, "clear")
            event.state = state
            shapes = timeline(machine, event, self.load)
            move(shapes, clear, self.event_at, NOMINAL_SLEW, self.clear_level)
            release = self.event_at + ramp(NOMINAL_SLEW) + 3 * delay + ramp(preset_slew) + ramp(clear_slew) / 2
            move(shapes, clear, release - ramp(clear_slew) / 2, clear_slew, 1 - self.clear_level)
            level = 1 - self.preset_level if state else self.preset_level
            move(shapes, preset, release + offset - ramp(preset_slew) / 2, preset_slew, level)
            stop = release + max(offset, 0.0) + WATCH
            return self.run(key, shapes, stop, [preset_slew, clear_slew]), release, stop

        items = {"non_seq_setup": [], "non_seq_hold": []}
        for row, preset_slew in enumerate(self.slews):
            for column, clear_slew in enumerate(self.slews):
                delay = reference[row]

                def setup(value, key, preset_slew=preset_slew, clear_slew=clear_slew, delay=delay):
                    run, release, stop = clear_run(key, 1, -value, preset_slew, clear_slew, delay)
                    run.judge = lambda wave: judge_still(wave, self.output, self.vdd, 0, release, stop)
                    return run

                def hold(value, key, preset_slew=preset_slew, clear_slew=clear_slew, delay=delay):
                    run, release, stop = clear_run(key, 0, value, preset_slew, clear_slew, delay)
                    limit = (1 + PUSHOUT) * delay
                    run.judge = lambda wave: judge_capture(wave, self.output, self.vdd, release + value, 1, stop,
                                                           limit)
                    return run
                reach = ramp(preset_slew) / 2 + ramp(clear_slew) / 2
                items["non_seq_setup"].append((f"non_seq_setup at {row} {column}", -2 * delay - reach,
                                               delay + reach, setup))
                items["non_seq_hold"].append((f"non_seq_hold at {row} {column}", -2 * delay - reach,
                                              delay + reach, hold))
        tables = []
        results = yield ("search", items["non_seq_setup"] + items["non_seq_hold"])
        for kind in items:
            table = self.table(results, kind, f"{kind} of {preset}")
            falls = (kind == "non_seq_setup") == bool(self.preset_level)
            tables.append((preset, kind, "fall" if falls else "rise", table, ""))
        return tables


class _Plain:
    """Jobs that run as they are, with their results by run key."""

    def __init__(self, jobs):
        self._jobs = jobs
        self.results = {}

    def jobs(self):
        return self._jobs


def characterise_sequential(context, result):
    """Pins, leakage, arcs and checks of a flip-flop or a latch, into result."""
    cell, machine = context.cell, Machine(context.cell)
    result["storage"] = {key: (value if isinstance(value, str) else value.text)
                         for key, value in cell.storage.items() if key != "nodes"}

    # pins, leakage and the side-state screens, then the tables
    pins = [SequentialPinPlan(context, machine, pin) for pin in cell.inputs]
    leakage = SequentialLeakagePlan(context, machine)
    arcs = arc_plans(context, machine)
    screens = [plan for plan in arcs if plan.phase == "screen"]
    run_all(context, pins + [leakage] + screens)
    for plan in screens:
        plan.screen()
    run_all(context, arcs)
    result["pins"] = {plan.pin: plan.pin_figures() for plan in pins}
    result["arcs"] = [plan.arc() for plan in arcs]
    result["leakage"] = leakage.table()

    # checks, with brackets seeded by the storing arc's delay at the middle point
    stored = [arc for arc in result["arcs"] if arc["type"] in ("rising_edge", "preset") and "rise" in arc
              and cell.outputs[arc["pin"]].text.strip() == STATE]
    if not stored:
        raise MeasureError(f"{cell.name}: no arc stores a 1 at the state's output")
    middle = (len(cell.slews) // 2, len(cell.loads) // 2)
    base = stored[0]["rise"]["delay"][middle[0]][middle[1]] * NS
    checks = Checks(context, machine, base)
    if machine.clock:
        steps = [checks.setup_hold(), checks.recovery_removal(), checks.widths()]
        related = machine.clock
    else:
        steps = [checks.clear_checks(), checks.widths()]
        related = checks.clear_pin
    found = {}
    for pin, kind, edge, table, when in checks.drive(steps):
        if kind == "width":
            entry = found.setdefault((pin, kind), {"pin": pin, "related": pin, "type": "min_pulse_width",
                                                   "sides": {}})
        else:
            entry = found.setdefault((pin, kind), {"pin": pin, "related": related, "type": f"{kind}_rising",
                                                   "sides": {}})
        entry[edge] = table
        if when:
            entry["sides"][edge] = when
    result["checks"] = list(found.values())
    result["constraint_slews"] = cell.constraint_slews
    return result


class SequentialLeakagePlan(LeakagePlan):
    """Supply current in every input state and every stored state that the inputs allow."""

    def __init__(self, context, machine):
        self.context = context
        cell = context.cell
        names, outputs = cell.used, list(cell.outputs)
        self.states = []
        for inputs in logic.states(names):
            for state in (0, 1):
                if machine.hold(inputs, state) != state:
                    continue
                values = {output: machine.output(output, inputs, state) for output in outputs}
                self.states.append({
                    "index": len(self.states),
                    "levels": {name: inputs[name] * context.vdd for name in names},
                    "guesses": {output: values[output] * context.vdd for output in outputs},
                    "when": logic.when({**inputs, **values}, names + outputs),
                    "nodes": {node: int(level({**inputs, STATE: state})) * context.vdd
                              for node, level in cell.storage.get("nodes", {}).items()},
                    "check": True,
                })
        self.nodes = list(cell.storage.get("nodes", {}))
        self.results = {}
