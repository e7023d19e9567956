"""Wide gates against kit-cell trees."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from opwor import netlist as netlist_reader
from opwor.bench import NUMBER
from opwor.char import corners as corner_table
from opwor.char.deck import points
from opwor.char.runner import Pool, RunError
from opwor.proof.run import header_text
from opwor.template import ROOT

DOMINO = "opwor_domino_or8_1"
NOR = "opwor_pseudo_nor8_1"
BUFFER = "sg13g2_buf_1"
KIT_CELLS = ("sg13g2_nor4_1", "sg13g2_nand2_1", "sg13g2_or4_1", BUFFER)

OWN_PORTS = "A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS".split()
PORTS = {
    DOMINO: OWN_PORTS,
    NOR: OWN_PORTS,
    "sg13g2_nor4_1": "Y A B C D VDD VSS".split(),
    "sg13g2_nand2_1": "Y A B VDD VSS".split(),
    "sg13g2_or4_1": "X A B C D VDD VSS".split(),
    BUFFER: "X A VDD VSS".split(),
}
INPUTS = [f"A{index}" for index in range(8)]
MODES = ("ramp", "driven")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

BUILD = ROOT / "build"
OUT = BUILD / "study"
RESULTS = OUT / "study.json"
REPORT = ROOT / "doc" / "study" / "wide_gates.rst"
OWN_EXTRACTED = BUILD / "extracted"
OWN_GDS = BUILD / "gds"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CONFIG = "signoff/opwor.toml"
COMMAND = "make study"

# conditions
LOAD_F = 20e-15
SLEW_S = 100e-12
EDGE_S = SLEW_S / 0.6
STEP_S = 1e-12
STOP_S = 9.5e-9
CHARGE_SPAN_S = 0.8e-9
FIRING = (1e-9, 5e-9)
IDLE = (5e-9, 9e-9)

# Share of the supply within which Y counts as settled on a rail.
SETTLED = 0.1

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
BOUNDARY = (189, 4)

READING = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE | re.MULTILINE)
STATE = re.compile(r"^state (\w+)\s*$")
POINT = re.compile(r"^\s*(i\(vvdd\)|v\(y\))\s*=\s*(\S*)\s*$", re.IGNORECASE)


class StudyError(Exception):
    pass


# Progress goes to stderr under signoff, whose bench reads the command's output for figures.
PROGRESS = None


def progress(text):
    print(f"study: {text}", file=PROGRESS or sys.stdout, flush=True)


@dataclass(frozen=True)
class Arc:
    """One output edge and the source edge that starts it."""

    edge: str
    trigger: str
    rising: bool
    start: float


@dataclass(frozen=True)
class Side:
    """One side of a pair: its cells, the schedule of its transient, the levels Y must reach there, and its
    static states in groups of (key, label, states, Y high), a state being its name and the nodes at vdd."""

    name: str
    own: bool
    cells: tuple
    input_rise: float
    input_fall: float
    clock: tuple
    arcs: tuple
    levels: tuple
    static: tuple


def one_high(prefix, extra=()):
    return tuple((f"{prefix}{pin.lower()}", (*extra, pin)) for pin in INPUTS)


DOMINO_SIDE = Side(
    name="domino", own=True, cells=(DOMINO,),
    input_rise=2e-9, input_fall=4.2e-9,
    clock=((1e-9, True), (4e-9, False), (5e-9, True), (8e-9, False)),
    arcs=(Arc("rise", "input", True, 2e-9), Arc("fall", "clock", False, 4e-9)),
    levels=(("before", 1e-9, False), ("fired", 2.95e-9, True), ("held", 3.95e-9, True), ("after", 4.95e-9, False),
            ("idle", 7.95e-9, False), ("end", 9e-9, False)),
    static=(("clock_low", "PCLK low, inputs low", (("pclk_low", ()),), False),
            ("clock_high", "PCLK high, inputs low", (("pclk_high", ("PCLK",)),), False),
            ("clock_high_one", "PCLK high, one input high", one_high("pclk_high_", ("PCLK",)), True)),
)

DOMINO_TREE = Side(
    name="domino_tree", own=False, cells=("sg13g2_nor4_1", "sg13g2_nor4_1", "sg13g2_nand2_1"),
    input_rise=1e-9, input_fall=3e-9, clock=(),
    arcs=(Arc("rise", "input", True, 1e-9), Arc("fall", "input", False, 3e-9)),
    levels=(("before", 1e-9, False), ("fired", 2.95e-9, True), ("after", 4.95e-9, False), ("end", 9e-9, False)),
    static=(("low", "inputs low", (("low", ()),), False),
            ("one", "one input high", one_high(""), True)),
)

NOR_SIDE = Side(
    name="nor", own=True, cells=(NOR,),
    input_rise=1e-9, input_fall=3e-9, clock=(),
    arcs=(Arc("fall", "input", True, 1e-9), Arc("rise", "input", False, 3e-9)),
    levels=(("before", 1e-9, True), ("fired", 2.95e-9, False), ("after", 4.95e-9, True), ("end", 9e-9, True)),
    static=(("on_low", "enabled, inputs low", (("on_low", ()),), True),
            ("on_one", "enabled, one input high", one_high("on_"), False),
            ("off_low", "disabled, inputs low", (("off_low", ("EN_N",)),), False),
            ("off_one", "disabled, one input high", one_high("off_", ("EN_N",)), False)),
)

NOR_TREE = Side(
    name="nor_tree", own=False, cells=("sg13g2_or4_1", "sg13g2_or4_1", "sg13g2_nor4_1"),
    input_rise=1e-9, input_fall=3e-9, clock=(),
    arcs=(Arc("fall", "input", True, 1e-9), Arc("rise", "input", False, 3e-9)),
    levels=(("before", 1e-9, True), ("fired", 2.95e-9, False), ("after", 4.95e-9, True), ("end", 9e-9, True)),
    static=(("low", "inputs low", (("low", ()),), True),
            ("one", "one input high", one_high(""), False)),
)

SIDES = {side.name: side for side in (DOMINO_SIDE, DOMINO_TREE, NOR_SIDE, NOR_TREE)}
PAIRS = {"domino": (DOMINO_SIDE, DOMINO_TREE), "nor": (NOR_SIDE, NOR_TREE)}


@dataclass(frozen=True)
class Setup:
    """Where the decks find their corner: its name, supply, header and cells."""

    corner: str
    vdd: float
    header: Path
    netlist: Path


# picking the worst

def worst(values):
    """The key and value of the largest entry, the first of equals; an empty or non-finite set fails."""
    if not values:
        raise StudyError("no values to take the worst of")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{key} has no finite value: {value!r}")
    key = max(values, key=values.get)
    return key, values[key]


def picked(values):
    key, value = worst(values)
    return {"value": value, "at": key, "each": dict(values)}


# deck pieces

def window(start, end, stop=STOP_S):
    """Refuse a measure window that is empty or leaves the run, since ngspice would cut it short."""
    if not (0 <= start < end <= stop):
        raise StudyError(f"window {start:.4g} s to {end:.4g} s does not lie inside the run of {stop:.4g} s")
    return f"from={start:.6e} to={end:.6e}"


def instant(at, stop=STOP_S):
    if not 0 <= at <= stop:
        raise StudyError(f"time {at:.4g} s lies outside the run of {stop:.4g} s")
    return f"{at:.6e}"


def pwl(edges, vdd):
    """PWL points from 0 V through each edge, given as (start, rising), rail to rail in EDGE_S."""
    pairs, level = [(0.0, 0.0)], 0.0
    for start, rising in edges:
        target = vdd if rising else 0.0
        if target == level:
            raise StudyError(f"the edge at {start:.4g} s does not change the level")
        pairs += [(start, level), (start + EDGE_S, target)]
        level = target
    try:
        return points(pairs)
    except ValueError as error:
        raise StudyError(str(error)) from None


def gate_lines(side, pins, enable="VSS"):
    """Instances of one side, inputs on pins, output on Y."""
    if side.name == "domino":
        return [f"xdut {' '.join(pins)} Y PCLK VSS VSS VSS VSS VSS VDD VSS {DOMINO}"]
    if side.name == "nor":
        return [f"xdut {' '.join(pins)} Y VSS VSS VSS VSS VSS {enable} VDD VSS {NOR}"]
    if side.name == "domino_tree":
        return [f"xlow N0 {' '.join(pins[:4])} VDD VSS sg13g2_nor4_1",
                f"xhigh N1 {' '.join(pins[4:])} VDD VSS sg13g2_nor4_1",
                "xout Y N0 N1 VDD VSS sg13g2_nand2_1"]
    if side.name == "nor_tree":
        return [f"xlow N0 {' '.join(pins[:4])} VDD VSS sg13g2_or4_1",
                f"xhigh N1 {' '.join(pins[4:])} VDD VSS sg13g2_or4_1",
                "xout Y N0 N1 VSS VSS VDD VSS sg13g2_nor4_1"]
    raise StudyError(f"no side {side.name}")


def deck(setup, title, lines):
    head = [f"* {title} at {setup.corner}",
            f'.include "{Path(setup.header).resolve()}"',
            f'.include "{Path(setup.netlist).resolve()}"']
    return "\n".join(head + lines + [".end"]) + "\n"


# transient runs

@dataclass
class Transient:
    """One input of one side in one mode: a deck, the measures it prints and how to read them."""

    name: str
    deck: str
    side: Side
    index: int
    mode: str
    vdd: float
    measures: tuple
    transients: int = 1

    def collect(self, folder, output):
        figures = transient_figures(self, readings(output, self.measures, self.name))
        delays = ", ".join(f"{arc.edge} {figures[f'delay_{arc.edge}'] * 1e12:.1f} ps" for arc in self.side.arcs)
        progress(f"{self.name}: {delays}")
        return figures


def transient(setup, side, index, mode):
    if mode not in MODES:
        raise StudyError(f"no mode {mode}")
    vdd, pin = setup.vdd, INPUTS[index]
    pins = [pin if position == index else "VSS" for position in range(8)]
    source = pin if mode == "ramp" else "DRIVE"
    half = f"{vdd / 2:.6g}"

    # gate, load and supplies
    lines = ["", "* gate and load", *gate_lines(side, pins), f"cload Y 0 {LOAD_F:.6g}",
             "", "* supplies", f"vvdd VDD 0 {vdd:.6g}", "vvss VSS 0 0"]

    # drive the input
    wave = pwl([(side.input_rise, True), (side.input_fall, False)], vdd)
    if mode == "ramp":
        lines += ["", f"* {pin} at the pin", f"vinput {pin} 0 pwl({wave})"]
    else:
        lines += ["", f"* {pin} through a kit buffer on its own supply", f"vinput DRIVE 0 pwl({wave})",
                  f"xdrive {pin} DRIVE VBUF VSS {BUFFER}", f"vbuf VBUF 0 {vdd:.6g}"]
    if side.clock:
        lines += ["", "* clock at the pin", f"vpclk PCLK 0 pwl({pwl(side.clock, vdd)})"]
    lines += ["", f".tran {STEP_S:.6g} {STOP_S:.6g} 0 {STEP_S:.6g}", "", ".control", "run"]

    # delays from the source's 50% point
    measures = []
    for arc in side.arcs:
        trigger = source if arc.trigger == "input" else "PCLK"
        direction = "rise" if arc.rising else "fall"
        start = instant(arc.start)
        name = f"delay_{arc.edge}"
        lines.append(f"meas tran {name} trig v({trigger}) val={half} {direction}=1 td={start} "
                     f"targ v(Y) val={half} {arc.edge}=1 td={start}")
        measures.append(name)

    # levels of Y
    for name, at, _ in side.levels:
        lines.append(f"meas tran level_{name} find v(Y) at={instant(at)}")
        measures.append(f"level_{name}")

    # energy and input charge at the pin
    if mode == "ramp":
        lines += ["let supply_power = -v(VDD)*i(vvdd)", f"let input_power = -v({pin})*i(vinput)"]
        integrals = [("supply_energy", "supply_power", FIRING), ("idle_supply_energy", "supply_power", IDLE),
                     ("input_energy", "input_power", FIRING),
                     ("rise_charge", "i(vinput)", (side.input_rise, side.input_rise + CHARGE_SPAN_S)),
                     ("fall_charge", "i(vinput)", (side.input_fall, side.input_fall + CHARGE_SPAN_S))]
        if side.clock:
            lines.append("let clock_power = -v(PCLK)*i(vpclk)")
            first = side.clock[0][0]
            integrals += [("clock_energy", "clock_power", FIRING), ("idle_clock_energy", "clock_power", IDLE),
                          ("clock_charge", "i(vpclk)", (first, first + CHARGE_SPAN_S))]
        for name, vector, (start, end) in integrals:
            lines.append(f"meas tran {name} integ {vector} {window(start, end)}")
            measures.append(name)
    lines += ["quit", ".endc"]

    title = f"{side.name} {pin} {mode}"
    return Transient(f"{setup.corner} {title}", deck(setup, title, lines), side, index, mode, vdd, tuple(measures))


def readings(text, names, what):
    """The values of the named measures in ngspice's output; a missing, repeated, failed or garbled one fails."""
    wanted = {name.lower() for name in names}
    failed = [name for name in FAILED.findall(text) if name.lower() in wanted]
    if failed:
        raise StudyError(f"{what}: ngspice could not measure {', '.join(failed)}")
    found = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, raw = match[1].lower(), match[2]
        if name in found:
            raise StudyError(f"{what}: {name} is printed twice")
        if not NUMBER.fullmatch(raw) or not math.isfinite(float(raw)):
            raise StudyError(f"{what}: {name} reads {raw!r}, which is no number")
        found[name] = float(raw)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise StudyError(f"{what}: ngspice printed no value for {', '.join(missing)}")
    return found


def settled(level, high, vdd, what):
    """Fail unless a level lies within SETTLED of the rail it should be on."""
    target = vdd if high else 0.0
    if abs(level - target) > SETTLED * vdd:
        rail = "VDD" if high else "VSS"
        raise StudyError(f"{what}: Y is at {level:.4g} V, not within {SETTLED:.0%} of {rail}")


def transient_figures(job, values):
    """Delays in s, energies in J and capacitances in F of one run."""
    for name, _, high in job.side.levels:
        settled(values[f"level_{name}"], high, job.vdd, f"{job.name}, {name}")
    figures = {f"delay_{arc.edge}": values[f"delay_{arc.edge}"] for arc in job.side.arcs}
    if job.mode != "ramp":
        return figures

    # energies over the firing and idle cycles
    for name in ("supply_energy", "idle_supply_energy", "input_energy", "clock_energy", "idle_clock_energy"):
        if name in values:
            figures[name] = values[name]

    # capacitance as charge over swing; a source delivers charge as negative current
    charges = {"rise_capacitance": -values["rise_charge"], "fall_capacitance": values["fall_charge"]}
    if "clock_charge" in values:
        charges["clock_capacitance"] = -values["clock_charge"]
    for name, charge in charges.items():
        if charge <= 0:
            raise StudyError(f"{job.name}: {name} comes from a charge of {charge:.4g} C, which flows the wrong way")
        figures[name] = charge / job.vdd

    # A source takes back on the falling edge what it gave on the rising one. A CMOS driver draws the
    # rising edge's charge from its own supply each cycle, so the driver energies are that charge times vdd.
    figures["input_driver_energy"] = figures["rise_capacitance"] * job.vdd ** 2
    figures["clock_driver_energy"] = figures.get("clock_capacitance", 0.0) * job.vdd ** 2
    figures["total_energy"] = values["supply_energy"] + figures["clock_driver_energy"] + figures["input_driver_energy"]
    figures["idle_total_energy"] = values["idle_supply_energy"] + figures["clock_driver_energy"]
    return figures


# operating points

@dataclass
class Static:
    """Every static state of one side in one deck."""

    name: str
    deck: str
    side: Side
    vdd: float
    expected: dict
    transients: int = 0

    def collect(self, folder, output):
        # ngspice only warns of a nodeset on a node that the netlist lacks
        ignored = re.search(r"^.*non-existent node.*$", output, re.MULTILINE | re.IGNORECASE)
        if ignored:
            raise StudyError(f"{self.name}: {ignored[0].strip()}")
        points_read = operating_points(output, list(self.expected), self.name)
        currents = {}
        for state, (current, level) in points_read.items():
            settled(level, self.expected[state], self.vdd, f"{self.name}, state {state}")
            currents[state] = abs(current)
        progress(f"{self.name}: {len(currents)} states")
        return currents


def static(setup, side):
    vdd = setup.vdd
    sources = list(INPUTS) + (["PCLK"] if side.clock else []) + (["EN_N"] if side.name == "nor" else [])
    lines = ["", "* gate and load", *gate_lines(side, INPUTS, enable="EN_N"), f"cload Y 0 {LOAD_F:.6g}",
             "", "* supplies and levels", f"vvdd VDD 0 {vdd:.6g}", "vvss VSS 0 0"]
    lines += [f"v{node.lower()} {node} 0 dc 0" for node in sources]
    if side.name == "domino":
        # PCLK high with every input low has a second solution with X low, so start from the precharged one.
        lines += ["", f".nodeset v(xdut.x)={vdd:.6g}"]

    # one operating point for each state
    lines += ["", ".control"]
    expected = {}
    for _, _, states, high in side.static:
        for state, raised in states:
            for node in sources:
                lines.append(f"alter v{node.lower()} dc = {vdd if node in raised else 0:.6g}")
            lines += ["op", f'echo "state {state}"', "print i(vvdd) v(Y)"]
            expected[state] = high
    lines += ["quit", ".endc"]
    title = f"{side.name} operating points"
    return Static(f"{setup.corner} {title}", deck(setup, title, lines), side, vdd, expected)


def operating_points(text, states, what):
    """Supply current and Y of each state, from the lines that follow its marker."""
    found, current = {}, None
    for line in text.splitlines():
        marker = STATE.match(line.strip())
        if marker:
            if marker[1] in found:
                raise StudyError(f"{what}: state {marker[1]} is printed twice")
            current = found.setdefault(marker[1], {})
            continue
        match = POINT.match(line)
        if match and current is not None:
            key = match[1].lower()
            if key in current:
                raise StudyError(f"{what}: {key} is printed twice in one state")
            raw = match[2]
            if not NUMBER.fullmatch(raw) or not math.isfinite(float(raw)):
                raise StudyError(f"{what}: {key} reads {raw!r}, which is no number")
            current[key] = float(raw)
    result = {}
    for state in states:
        values = found.get(state, {})
        if "i(vvdd)" not in values or "v(y)" not in values:
            raise StudyError(f"{what}: state {state} has no supply current or no level of Y")
        result[state] = (values["i(vvdd)"], values["v(y)"])
    extra = sorted(set(found) - set(states))
    if extra:
        raise StudyError(f"{what}: unexpected state {', '.join(extra)}")
    return result


# figures of a corner

def jobs(setup, static_points=True):
    work = []
    for side in SIDES.values():
        for mode in MODES:
            work += [transient(setup, side, index, mode) for index in range(8)]
        if static_points:
            work.append(static(setup, side))
    return work


def side_figures(side, done):
    """Worst delays, energies, capacitances and static currents of one side from its finished jobs."""
    runs = {(job.mode, job.index): figures for job, figures in done if isinstance(job, Transient)}
    missing = [f"{INPUTS[index]} {mode}" for mode in MODES for index in range(8) if (mode, index) not in runs]
    if missing:
        raise StudyError(f"{side.name}: no run for {', '.join(missing)}")
    result = {"delay": {}, "energy": {}, "capacitance": {}}

    # delays per mode and edge
    for mode in MODES:
        result["delay"][mode] = {arc.edge: picked({INPUTS[index]: runs[(mode, index)][f"delay_{arc.edge}"]
                                                   for index in range(8)}) for arc in side.arcs}

    # energies of the ramp runs
    names = ["supply_energy", "total_energy", "input_energy", "input_driver_energy", "idle_supply_energy",
             "idle_total_energy"]
    if side.clock:
        names += ["clock_energy", "idle_clock_energy", "clock_driver_energy"]
    for name in names:
        result["energy"][name] = picked({INPUTS[index]: runs[("ramp", index)][name] for index in range(8)})

    # input capacitance over inputs and edges
    result["capacitance"]["input"] = picked({f"{INPUTS[index]} {edge}": runs[("ramp", index)][f"{edge}_capacitance"]
                                             for index in range(8) for edge in ("rise", "fall")})
    if side.clock:
        result["capacitance"]["clock"] = picked({INPUTS[index]: runs[("ramp", index)]["clock_capacitance"]
                                                 for index in range(8)})

    # static currents by state group
    points = [currents for job, currents in done if isinstance(job, Static)]
    if points:
        result["static"] = static_figures(side, points[0])
    return result


def static_figures(side, currents):
    """The largest supply current of each group of states."""
    return {key: picked({state: currents[state] for state, _ in states}) for key, _, states, _ in side.static}


def ratios(figures):
    """Opwor over kit tree for delays, energy a cycle and input capacitance, per pair."""
    result = {}
    for pair, (own, kit) in PAIRS.items():
        mine, theirs = figures[own.name], figures[kit.name]
        values = {}
        for mode in MODES:
            for edge in ("rise", "fall"):
                values[f"{edge}_{mode}"] = mine["delay"][mode][edge]["value"] / theirs["delay"][mode][edge]["value"]
        values["energy"] = mine["energy"]["total_energy"]["value"] / theirs["energy"]["total_energy"]["value"]
        values["capacitance"] = mine["capacitance"]["input"]["value"] / theirs["capacitance"]["input"]["value"]
        result[pair] = values
    return result


def corner_figures(work, results):
    by_side = {}
    for job, result in zip(work, results):
        by_side.setdefault(job.side.name, []).append((job, result))
    missing = [name for name in SIDES if name not in by_side]
    if missing:
        raise StudyError(f"no runs for {', '.join(missing)}")
    figures = {name: side_figures(SIDES[name], done) for name, done in by_side.items()}
    return {"sides": figures, "ratios": ratios(figures)}


# netlists

def own_netlist(cell, folder=OWN_EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing: run make extract first")
    return path


def extract_kit(cells, to, out):
    """Extract kit cells with signoff into to, its logs in out; return each cell's netlist."""
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    paths = {cell: Path(to) / f"{cell}.spice" for cell in cells}
    for path in paths.values():
        path.unlink(missing_ok=True)

    # extract, logs apart from signoff's own folder
    command = ["signoff", "extract", CONFIG, *cells, "--to", str(to), "--out", str(out)]
    progress(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        text = (result.stdout + result.stderr).strip().splitlines()
        raise StudyError(f"signoff extract failed for {' '.join(cells)}: {' | '.join(text[-3:])}")
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise StudyError(f"signoff extract wrote no {', '.join(missing)}")
    return paths


def check_ports(path, cells):
    """Fail unless path holds each cell with the port order that the decks use."""
    for cell in cells:
        try:
            ports = netlist_reader.subckt_ports(path, cell)
        except netlist_reader.NetlistError as error:
            raise StudyError(str(error)) from None
        if [port.upper() for port in ports] != PORTS[cell]:
            raise StudyError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS[cell])}")


def combine(paths, target):
    """One netlist of every cell, each from its own file."""
    parts = ["* Cells of the wide-gate study"]
    for cell, path in paths.items():
        parts += [f"* {cell} from {path}", Path(path).read_text().rstrip()]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(parts) + "\n")
    check_ports(target, paths)
    return target


def devices(path, cell):
    """Transistor count and total gate width in m of cell's kit MOS devices.

    A device of ng fingers counts as ng transistors. The kit's w is already the width of all fingers, so
    ng does not scale it."""
    try:
        lines = netlist_reader.subckt_lines(Path(path).read_text(), cell)
    except netlist_reader.NetlistError as error:
        raise StudyError(f"{path}: {error}") from None
    count, width = 0, 0.0
    for line in lines:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words[0][0].lower() not in "xm" or positional[-1].lower() not in MODELS:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values:
            raise StudyError(f"{path}: {words[0]} of {cell} has no w")
        try:
            multiplier = netlist_reader.number(values.get("m", "1"))
            fingers = netlist_reader.number(values.get("ng", "1"))
            gate_width = netlist_reader.number(values["w"])
        except netlist_reader.NetlistError as error:
            raise StudyError(f"{path}: {words[0]} of {cell}: {error}") from None
        count += round(multiplier * fingers)
        width += multiplier * gate_width
    if count == 0:
        raise StudyError(f"{path}: {cell} has no {' or '.join(MODELS)}")
    return count, width


# area

def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StudyError(f"{path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise StudyError(f"{path} has no cell {name}")
    return layout, cell


def device_box(path, name):
    """Box in um over the cell's devices: the Activ that GatPoly crosses and the GatPoly that touches it.

    Rail ties are Activ that no GatPoly crosses, so they fall out."""
    layout, cell = read_cell(path, name)
    activ, poly = region(layout, cell, ACTIV), region(layout, cell, GATPOLY)
    kept = activ.overlapping(poly)
    if kept.is_empty():
        raise StudyError(f"{name} in {path} has no Activ that GatPoly crosses")
    gates = poly.interacting(kept)
    box = (kept + gates).bbox().to_dtype(layout.dbu)
    return box.left, box.bottom, box.right, box.top


def box_area(box):
    left, bottom, right, top = box
    return (right - left) * (top - bottom)


def boundary_area(path, name):
    layout, cell = read_cell(path, name)
    found = region(layout, cell, BOUNDARY)
    if found.is_empty():
        raise StudyError(f"{name} in {path} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    box = found.bbox().to_dtype(layout.dbu)
    return box.width() * box.height()


def kit_gds(pdk_root):
    path = Path(pdk_root) / KIT_GDS
    if not path.is_file():
        raise StudyError(f"{path} is missing: PDK_ROOT must hold the ihp-sg13g2 standard cells")
    return path


def areas(pdk_root, netlists, own_gds=OWN_GDS):
    """Device box, boundary, transistors and gate width of each side."""
    kit = kit_gds(pdk_root)
    result = {}
    for side in SIDES.values():
        boxes, boundaries, count, width = {}, {}, 0, 0.0
        for cell in side.cells:
            gds = Path(own_gds) / f"{cell}.gds" if side.own else kit
            if cell not in boxes:
                boxes[cell] = box_area(device_box(gds, cell))
                boundaries[cell] = boundary_area(gds, cell)
            cell_count, cell_width = devices(netlists[cell], cell)
            count += cell_count
            width += cell_width
        result[side.name] = {
            "box_um2": sum(boxes[cell] for cell in side.cells),
            "boxes_um2": boxes,
            "boundary_um2": sum(boundaries[cell] for cell in side.cells),
            "boundaries_um2": boundaries,
            "transistors": count,
            "gate_width_um": width * 1e6,
        }
    for own, kit_side in PAIRS.values():
        result[own.name]["ratio"] = result[own.name]["box_um2"] / result[kit_side.name]["box_um2"]
    return result


# command: run

def pdk():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not (Path(root) / corner_table.KIT).is_dir():
        raise StudyError(f"PDK_ROOT ({root or 'unset'}) holds no {corner_table.KIT}")
    return root


def revision():
    """The short commit of the tree, and whether it had uncommitted changes."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise StudyError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain"))


def complete(value, where="study"):
    """Fail on any figure that is missing or not finite."""
    if isinstance(value, dict):
        for key, item in value.items():
            complete(item, f"{where}.{key}")
    elif isinstance(value, float) and not math.isfinite(value):
        raise StudyError(f"{where} is not finite")
    elif value is None:
        raise StudyError(f"{where} is missing")


def run(args):
    start = time.monotonic()
    pdk_root = pdk()
    specified = corner_table.load()
    names = args.corner or list(specified)
    unknown = [name for name in names if name not in specified]
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)} in {corner_table.LIMITS}")
    RESULTS.unlink(missing_ok=True)
    commit, dirty = revision()

    # gather the netlists
    netlists = {cell: own_netlist(cell) for cell in (DOMINO, NOR)}
    netlists |= extract_kit(KIT_CELLS, OUT / "extracted", OUT / "extract")
    cells = combine(netlists, OUT / "cells.spice")

    # measure the areas
    area = areas(pdk_root, netlists)
    for name, values in area.items():
        progress(f"{name}: device box {values['box_um2']:.3f} um2, {values['transistors']} transistors")

    # run every corner in one pool
    pool = Pool(OUT / "run", corner_table.osdi_lines(pdk_root), args.workers)
    work = {}
    for name in names:
        corner = specified[name]
        header = OUT / name / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(header_text(corner, pdk_root))
        work[name] = jobs(Setup(name, corner.vdd, header, cells))
    everything = [job for name in names for job in work[name]]
    progress(f"{len(everything)} decks on {pool.workers} workers")
    try:
        results = pool.map(everything)
    except RunError as error:
        raise StudyError(str(error)) from None

    # sort the figures by corner
    figures, position = {}, 0
    for name in names:
        count = len(work[name])
        corner = specified[name]
        figures[name] = {"vdd": corner.vdd, "temp": corner.temp, "process": corner.process, "res": corner.res,
                         "cap": corner.cap} | corner_figures(work[name], results[position:position + count])
        position += count
        for pair, values in figures[name]["ratios"].items():
            progress(f"{name} {pair} ratios: " + ", ".join(f"{key} {value:.3f}" for key, value in values.items()))

    # write only a whole result
    seconds = time.monotonic() - start
    result = {"command": COMMAND, "commit": commit, "dirty": dirty, "seconds": round(seconds, 1),
              "workers": pool.workers, "transients": pool.count, "conditions": conditions(),
              "area": area, "corners": figures}
    complete(result)
    partial = RESULTS.with_suffix(".partial")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(RESULTS)
    progress(f"wrote {RESULTS.relative_to(ROOT)} in {seconds:.1f} s, {pool.count} transients")


def conditions():
    return {"load_f": LOAD_F, "slew_s": SLEW_S, "edge_s": EDGE_S, "step_s": STEP_S, "stop_s": STOP_S,
            "firing_s": list(FIRING), "idle_s": list(IDLE), "charge_span_s": CHARGE_SPAN_S}


# command: bench

def bench_setup():
    names = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set; run this under signoff, or use the run command")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise StudyError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, which is no number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise StudyError(f"SIGNOFF_VDD is {vdd}, not a supply")
    setup = Setup(os.environ["SIGNOFF_CORNER"], vdd, Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]))
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise StudyError(f"{path} is missing")
    return setup, Path(os.environ["SIGNOFF_DIR"])


def header_loads_models(header):
    return any(re.match(r"^\s*(pre_)?osdi\s", line) for line in Path(header).read_text().splitlines())


def bench(args):
    global PROGRESS
    PROGRESS = sys.stderr
    setup, folder = bench_setup()
    check_ports(setup.netlist, PORTS)

    # ngspice reads the start-up file of its own folder before signoff's, so the workers' files load the models,
    # unless signoff's header already does.
    models = [] if header_loads_models(setup.header) else corner_table.osdi_lines(pdk())
    pool = Pool(folder / "study", models, args.workers)
    work = jobs(setup, static_points=False)
    progress(f"{setup.corner}: {len(work)} transients on {pool.workers} workers")
    try:
        results = pool.map(work)
    except RunError as error:
        raise StudyError(str(error)) from None
    values = corner_figures(work, results)["ratios"]
    for pair, figures in values.items():
        print(f"{pair}_rise_ratio = {figures['rise_driven']:.4f}", flush=True)
        print(f"{pair}_fall_ratio = {figures['fall_driven']:.4f}", flush=True)
        print(f"{pair}_energy_ratio = {figures['energy']:.4f}", flush=True)


# command: report

def report(args):
    if not RESULTS.is_file():
        raise StudyError(f"{RESULTS} is missing: run python -m opwor.study run first")
    study = json.loads(RESULTS.read_text())
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(page(study))
    progress(f"wrote {REPORT.relative_to(ROOT)}")


def table(header, rows):
    """An RST simple table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def at(figure, scale, digits):
    """A worst figure with the input or state that gave it."""
    where = figure["at"].replace("_", " ")
    return f"{figure['value'] * scale:.{digits}f} ({where})"


def current(figure):
    """A static current in nA below 1 uA, else in uA, with its state."""
    value = figure["value"]
    where = figure["at"].replace("_", " ")
    if value < 1e-6:
        return f"{value * 1e9:.2f} nA ({where})"
    return f"{value * 1e6:.2f} uA ({where})"


def pair_rows(pair, figures, ratio):
    own, kit = (figures[side.name] for side in PAIRS[pair])
    rows = []

    # delays
    for edge, label in (("rise", "Y rise"), ("fall", "Y fall")):
        for mode in MODES:
            rows.append([f"{label} delay, {mode} (ps)", at(own["delay"][mode][edge], 1e12, 1),
                         at(kit["delay"][mode][edge], 1e12, 1), f"{ratio[f'{edge}_{mode}']:.3f}"])

    # energies
    energy = lambda side, name: at(side["energy"][name], 1e15, 2)
    rows.append(["Supply energy a cycle (fJ)", energy(own, "supply_energy"), energy(kit, "supply_energy"),
                 quotient(own["energy"]["supply_energy"], kit["energy"]["supply_energy"])])
    if pair == "domino":
        rows.append(["PCLK driver energy a cycle (fJ)", energy(own, "clock_driver_energy"), "", ""])
    rows += [["Input driver energy a cycle (fJ)", energy(own, "input_driver_energy"),
              energy(kit, "input_driver_energy"),
              quotient(own["energy"]["input_driver_energy"], kit["energy"]["input_driver_energy"])],
             ["Energy a cycle, in all (fJ)", energy(own, "total_energy"), energy(kit, "total_energy"),
              f"{ratio['energy']:.3f}"],
             ["Idle cycle supply energy (fJ)", energy(own, "idle_supply_energy"), energy(kit, "idle_supply_energy"),
              quotient(own["energy"]["idle_supply_energy"], kit["energy"]["idle_supply_energy"])]]

    # capacitances
    rows.append(["Input capacitance (fF)", at(own["capacitance"]["input"], 1e15, 2),
                 at(kit["capacitance"]["input"], 1e15, 2), f"{ratio['capacitance']:.3f}"])
    if pair == "domino":
        rows.append(["PCLK capacitance (fF)", at(own["capacitance"]["clock"], 1e15, 2), "", ""])

    # static currents beside the tree's like state
    partner = {"clock_low": "low", "clock_high": "low", "clock_high_one": "one", "on_low": "low", "on_one": "one"}
    for key, label, _, _ in PAIRS[pair][0].static:
        theirs = current(kit["static"][partner[key]]) if key in partner else ""
        ratio_text = quotient(own["static"][key], kit["static"][partner[key]]) if key in partner else ""
        rows.append([f"Supply current, {label}", current(own["static"][key]), theirs, ratio_text])
    return rows


def quotient(mine, theirs):
    """The ratio of two figures for a table, or a dash where the kit's is too small to divide by."""
    if abs(theirs["value"]) < 1e-18:
        return "--"
    return f"{mine['value'] / theirs['value']:.3g}"


def page(study):
    commit = study["commit"] + (" with uncommitted changes" if study["dirty"] else "")
    lines = [
        f".. Generated by ``{study['command']}`` (python -m opwor.study report) from build/study/study.json at commit "
        f"{commit}. Do not edit.",
        "",
        "Wide gates against kit-cell trees",
        "=================================",
        "",
        "Each of the two wide gates is compared, after extraction, with the tree of kit cells that a row flow would "
        "build for the same function. The domino OR ``opwor_domino_or8_1`` stands against two ``sg13g2_nor4_1`` "
        "(A0 to A3 and A4 to A7) into an ``sg13g2_nand2_1``. The pseudo-NMOS NOR ``opwor_pseudo_nor8_1``, enabled "
        "(EN_N low), stands against two ``sg13g2_or4_1`` into an ``sg13g2_nor4_1`` whose other two inputs are at VSS. "
        f"The figures come from ``{study['command']}`` at commit {commit}. The run took {study['seconds']:.0f} s "
        f"on {study['workers']} workers ({study['transients']} transients).",
        "",
        "Every figure is the worst over the eight inputs A0 to A7 of its side, and the input or state that gave it "
        "is shown in parentheses. A ratio is the Opwor figure divided by the kit tree's, so a ratio under 1 favours "
        "the Opwor gate.",
        "",
    ]

    # tables per gate and corner
    titles = {"domino": "Domino OR", "nor": "Pseudo-NMOS NOR"}
    for pair in PAIRS:
        lines += [titles[pair], "-" * len(titles[pair]), ""]
        if pair == "domino":
            lines += ["The domino's Y rises from its input while PCLK is high, and falls only when PCLK falls, so its "
                      "fall delay counts from PCLK. The tree's Y falls from its input. The domino's energy a cycle adds "
                      "the energy that a PCLK driver draws to the energy from its own supply.", ""]
        else:
            lines += ["Both sides invert, so Y falls when an input rises. The pseudo-NMOS NOR's energy a cycle "
                      "includes its static current during the 2 ns that the input is high, and that current dominates "
                      "it. The supply current rows with EN_N high have no counterpart in the tree.", ""]
        for name, corner in study["corners"].items():
            heading = (f"{titles[pair]} at {name} ({corner['vdd']:.2f} V, {corner['temp']:g} C, "
                       f"mos_{corner['process']}, res_{corner['res']}, cap_{corner['cap']})")
            lines += [heading, "~" * len(heading), ""]
            rows = pair_rows(pair, corner["sides"], corner["ratios"][pair])
            lines += [table(["Figure", "Opwor", "Kit tree", "Ratio"], rows)]

    # area
    area = study["area"]
    lines += ["Area", "----", "",
              "The device box of a cell is the bounding box of its Activ (GDS 1/0) that GatPoly (5/0) crosses and of "
              "the GatPoly that touches that Activ, so rail ties fall out. A tree's box is the sum of its three "
              "cells' boxes. Transistors and gate width come from the extracted netlists.", ""]
    rows = []
    for pair, (own, kit) in PAIRS.items():
        mine, theirs = area[own.name], area[kit.name]
        rows += [[f"{titles[pair]}, device box (um2)", f"{mine['box_um2']:.3f}", f"{theirs['box_um2']:.3f}",
                  f"{mine['ratio']:.3f}"],
                 [f"{titles[pair]}, transistors", mine["transistors"], theirs["transistors"], ""],
                 [f"{titles[pair]}, gate width (um)", f"{mine['gate_width_um']:.2f}", f"{theirs['gate_width_um']:.2f}",
                  ""],
                 [f"{titles[pair]}, cell boundaries (um2)", f"{mine['boundary_um2']:.2f}",
                  f"{theirs['boundary_um2']:.2f}", ""]]
    lines += [table(["Figure", "Opwor", "Kit tree", "Ratio"], rows)]
    kit_boundaries = {}
    for side in SIDES.values():
        if not side.own:
            kit_boundaries |= area[side.name]["boundaries_um2"]
    listed = [f"{value:.2f} um2 (``{cell}``)" for cell, value in sorted(kit_boundaries.items())]
    listed = ", ".join(listed[:-1]) + f" and {listed[-1]}"
    slice_area = area[DOMINO_SIDE.name]["boundary_um2"]
    lines += [f"Each Opwor slice fills a whole 13.44 um by 7.56 um site ({slice_area:.2f} um2, its prBoundary). The "
              "site also carries the column's pass-through buses and supply spines, which the kit cells do not, so "
              "the boundary rows overstate what the gate itself costs, and the device box is the fairer comparison. "
              f"The kit cells' boundaries are {listed}.", ""]

    # conditions
    settings = study["conditions"]
    lines += ["Conditions", "----------", "",
              table(["Condition", "Value"], [
                  ["Load on Y", f"{settings['load_f'] * 1e15:g} fF"],
                  ["Input and clock edges", f"{settings['slew_s'] * 1e12:g} ps from 20% to 80%, a straight "
                                            f"PWL of {settings['edge_s'] * 1e12:.1f} ps rail to rail"],
                  ["Ramp mode", "the PWL source at the pin"],
                  ["Driven mode", "the PWL source into an extracted sg13g2_buf_1 on its own supply"],
                  ["Delay", "from the PWL source's 50% point to Y's 50% point"],
                  ["Other inputs", "at VSS"],
                  ["Domino schedule", "PCLK rises at 1 ns, the input rises at 2 ns, PCLK falls at 4 ns, the input "
                                      "falls at 4.2 ns while PCLK is low, then one idle PCLK cycle from 5 ns"],
                  ["Tree and NOR schedule", "the input rises at 1 ns and falls at 3 ns, then an idle cycle from 5 ns"],
                  ["Energy windows", "firing cycle 1 ns to 5 ns, idle cycle 5 ns to 9 ns, ramp mode only"],
                  ["Input capacitance", "charge from the input source over 0.8 ns from each edge's start, over vdd"],
                  ["Static currents", "operating points with every input at a rail"],
                  ["Time step", f"at most {settings['step_s'] * 1e12:g} ps, run to "
                                f"{settings['stop_s'] * 1e9:g} ns"],
              ]),
              "The supply energy is the integral of the gate's own supply power over the cycle. An ideal source "
              "takes back on a falling edge most of what it gave on the rising one, so the PCLK and input energies "
              "are what a CMOS driver would draw from its own supply, the charge of the rising edge times vdd "
              "(capacitance times vdd squared). The energy a cycle in all is the sum of the three.", ""]

    # the paper
    lines += ["Context", "-------", "",
              "The paper High Fan-In Circuit Design is context for these gates only. Its figures are for a 0.6 um "
              "process, and none of them are compared with the figures on this page.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.study")
    commands = parser.add_subparsers(dest="command", required=True)
    standalone = commands.add_parser("run", help="measure both pairs at the corners into build/study/study.json")
    standalone.add_argument("--corner", action="append", help="a corner of the specification; default every one")
    standalone.add_argument("--workers", type=int, default=None)
    under_signoff = commands.add_parser("bench", help="print the delay and energy ratios under signoff")
    under_signoff.add_argument("--workers", type=int, default=None)
    commands.add_parser("report", help=f"write {REPORT.relative_to(ROOT)} from build/study/study.json")
    args = parser.parse_args(argv)
    try:
        {"run": run, "bench": bench, "report": report}[args.command](args)
    except (StudyError, corner_table.CornerError) as error:
        print(f"study: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
