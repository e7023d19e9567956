"""Worst hit path against ngspice."""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from opwor import netlist
from opwor.bench import NUMBER
from opwor.char import cell as cell_description
from opwor.char import corners as corner_table
from opwor.char.characterise import CLOCK_TO_DATA, PRECHARGE, ramp, settle, time_step
from opwor.char.measure import DELAY_LEVEL, SETTLED
from opwor.char.runner import RunError, fatal_lines, ngspice, spiceinit

NS = 1e-9
PF = 1e-12
FF = 1e-15

# STA may differ from ngspice by this share of ngspice's delay. Each stage is about half
# the chain, so a factor of 2 on one stage moves the chain by 23% or more. The lumped loads
# leave out the routed nets' resistance and the input net's own RC, a few ps in all, and
# STA adds its table interpolation. A swapped edge is judged on the edges that ngspice
# shows, because the NOR's rise and fall delays differ by about this share alone.
TOLERANCE = 0.15

# Measures that fail when a node does not cross on the path's edge, which is a verdict.
CROSSINGS = ("delay", "mid_delay")
FAILED_MEASURE = re.compile(r"^error: measure\s+(\w+)\s", re.IGNORECASE)

# Figures that every run prints.
LEVELS = ("mid_start", "mid_end", "out_start", "out_end", "probe_start")

# SDC units are the Liberty's (ns and pF); a value beyond these is a unit slip.
SLEW_RANGE_NS = (0.001, 5.0)
LOAD_RANGE_PF = (0.0, 2.0)

SUPPLIES = ("VDD", "VSS")
EDGES = ("rise", "fall")
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")


class ChainError(Exception):
    pass


def finite(text, what):
    if not NUMBER.fullmatch(text):
        raise ChainError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ChainError(f"{what}: {text!r} is not finite")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ChainError(f"{what} {path} is missing") from None
    except UnicodeDecodeError:
        raise ChainError(f"{what} {path} is no text file") from None
    except OSError as error:
        raise ChainError(f"{what} {path}: {error.strerror}") from None


# path file

@dataclass
class Point:
    pin: str
    edge: str
    arrival: float


@dataclass
class TimingPath:
    corner: str
    points: list
    arrival_ns: float


def read_path(path):
    text = read_text(path, "path file")
    corner, arrival, slack, points = None, None, None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("#"):
            continue

        # read one keyword line
        key = words[0]
        if key == "corner":
            if len(words) != 2:
                raise ChainError(f"{where}: corner takes one name")
            if corner is not None:
                raise ChainError(f"{where}: a second corner line")
            corner = words[1]
        elif key == "point":
            if len(words) != 4 or words[2] not in EDGES:
                raise ChainError(f"{where}: a point is 'point PIN rise|fall ARRIVAL_NS', not {line.strip()!r}")
            points.append(Point(words[1], words[2], finite(words[3], where)))
        elif key in ("arrival_ns", "slack_ns"):
            if len(words) != 2:
                raise ChainError(f"{where}: {key} takes one number")
            value = finite(words[1], where)
            if (arrival if key == "arrival_ns" else slack) is not None:
                raise ChainError(f"{where}: a second {key} line")
            if key == "arrival_ns":
                arrival = value
            else:
                slack = value
        else:
            raise ChainError(f"{where}: unknown line {line.strip()!r}")

    # check what was read
    if corner is None:
        raise ChainError(f"{path}: no corner line")
    if arrival is None:
        raise ChainError(f"{path}: no arrival_ns line")
    if not points:
        raise ChainError(f"{path}: the path has no points")
    for before, after in zip(points, points[1:]):
        if after.arrival < before.arrival:
            raise ChainError(f"{path}: {after.pin} arrives before {before.pin}")

    # Both are printed to 0.1 ps, so they may differ in the last digit.
    if abs(points[-1].arrival - arrival) > 1.5e-4:
        raise ChainError(f"{path}: arrival_ns {arrival} is not the last point's arrival {points[-1].arrival}")
    return TimingPath(corner, points, arrival)


# SDC

def read_sdc(path, output):
    """The input transition of every input and the load on output, in ns and pF."""
    text = read_text(path, "SDC")
    text = re.sub(r"\\\n", " ", text)
    slews, loads = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("#"):
            continue

        # match the two commands in the one form that is read
        words = line.split()
        if words[0] == "set_input_transition":
            match = re.fullmatch(r"set_input_transition\s+(\S+)\s+\[all_inputs\]", line)
            if not match:
                raise ChainError(f"{where}: set_input_transition must read 'set_input_transition VALUE [all_inputs]'")
            slews.append(finite(match[1], where))
        elif words[0] == "set_load":
            match = re.fullmatch(r"set_load\s+(\S+)\s+\[get_ports\s+\{?([\w\[\]]+)\}?\]", line)
            if not match:
                raise ChainError(f"{where}: set_load must read 'set_load VALUE [get_ports PORT]'")
            if match[2] == output:
                loads.append(finite(match[1], where))

    # exactly one of each, in range
    if len(slews) != 1:
        raise ChainError(f"{path}: {len(slews)} set_input_transition lines for all inputs, not 1")
    if len(loads) != 1:
        raise ChainError(f"{path}: {len(loads)} set_load lines on {output}, not 1")
    slew, load = slews[0], loads[0]
    if not SLEW_RANGE_NS[0] <= slew <= SLEW_RANGE_NS[1]:
        raise ChainError(f"{path}: input transition {slew} lies outside {SLEW_RANGE_NS[0]} to {SLEW_RANGE_NS[1]} ns")
    if not LOAD_RANGE_PF[0] <= load <= LOAD_RANGE_PF[1]:
        raise ChainError(f"{path}: load {load} lies outside {LOAD_RANGE_PF[0]} to {LOAD_RANGE_PF[1]} pF")
    return slew, load


# Verilog

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Module:
    name: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    instances: dict = field(default_factory=dict)

    @property
    def nets(self):
        return self.inputs + self.outputs + self.wires


def names_of(text, where):
    names = [name.strip() for name in text.split(",")]
    for name in names:
        if not IDENTIFIER.fullmatch(name):
            raise ChainError(f"{where}: {name!r} is not a plain net name")
    return names


def read_verilog(path):
    """One flat module of named port connections, as the block netlist is written."""
    text = read_text(path, "Verilog")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.fullmatch(r"\s*module\s+(\w+)\s*\((.*?)\)\s*;(.*)\bendmodule\s*", text, re.DOTALL)
    if not match:
        raise ChainError(f"{path}: not one module ... endmodule with a port list")
    module = Module(match[1])
    ports = names_of(match[2], f"{path}: module port list")

    # read each statement
    for statement in match[3].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        where = f"{path}: {statement[:40]!r}"
        declaration = re.fullmatch(r"(input|output|wire)\s+(.+)", statement)
        instance = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement)
        if declaration:
            getattr(module, declaration[1] + "s").extend(names_of(declaration[2], where))
        elif instance:
            cell, name, body = instance[1], instance[2], instance[3]
            if name in module.instances:
                raise ChainError(f"{path}: instance {name} is declared twice")
            pins = {}
            for connection in body.split(","):
                pin = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*", connection)
                if not pin:
                    raise ChainError(f"{path}: {name}: {connection.strip()!r} is no named connection .PIN(NET)")
                if pin[1] in pins:
                    raise ChainError(f"{path}: {name}: pin {pin[1]} is connected twice")
                pins[pin[1]] = pin[2]
            module.instances[name] = Instance(name, cell, pins)
        else:
            raise ChainError(f"{where}: not a declaration or an instance")

    # check the declarations against the port list and the connections
    for net in set(module.nets):
        if module.nets.count(net) > 1:
            raise ChainError(f"{path}: net {net} is declared twice")
    if sorted(ports) != sorted(module.inputs + module.outputs) or len(set(ports)) != len(ports):
        raise ChainError(f"{path}: the port list does not match the input and output declarations")
    for instance in module.instances.values():
        for pin, net in instance.pins.items():
            if net not in module.nets:
                raise ChainError(f"{path}: {instance.name}.{pin} connects undeclared net {net}")
    return module


# SPEF

@dataclass
class SpefNet:
    name: str
    total: float
    cap_sum: float
    connections: set


def read_spef(path, wanted):
    """Total wire capacitance of each wanted net in F, checked against its *CAP entries."""
    text = read_text(path, "SPEF")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words and not words[0].startswith("//")]

    # read the header
    unit, pin_cap, names = None, None, {}
    for number, words in lines:
        if words[0] == "*C_UNIT":
            scale = {"PF": PF, "FF": FF}.get(words[2].upper() if len(words) == 3 else "")
            if scale is None or not NUMBER.fullmatch(words[1]):
                raise ChainError(f"{path}:{number}: *C_UNIT must be a number and PF or FF")
            unit = float(words[1]) * scale
        elif words[0] == "*DESIGN_FLOW":
            pin_cap = re.search(r'"PIN_CAP\s+(\w+)"', " ".join(words))
        elif words[0] == "*D_NET":
            break
        elif len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = words[1]
    if unit is None:
        raise ChainError(f"{path}: no *C_UNIT")
    if not pin_cap or pin_cap[1] != "NONE":
        raise ChainError(f"{path}: *DESIGN_FLOW does not give \"PIN_CAP NONE\", so the totals may hold pin capacitance")

    def named(node):
        head, _, tail = node.partition(":")
        head = names.get(head, head)
        return f"{head}:{tail}" if tail else head

    # read each wanted *D_NET up to its *END
    found = {}
    index = 0
    while index < len(lines):
        number, words = lines[index]
        index += 1
        if words[0] != "*D_NET" or len(words) < 2 or named(words[1]) not in wanted:
            continue
        net = named(words[1])
        if net in found:
            raise ChainError(f"{path}:{number}: a second *D_NET {net}")
        if len(words) != 3:
            raise ChainError(f"{path}:{number}: *D_NET {net} must give one total")
        total = finite(words[2], f"{path}:{number}: total of {net}")
        section, cap_sum, connections = None, 0.0, set()
        while True:
            if index >= len(lines):
                raise ChainError(f"{path}: *D_NET {net} has no *END")
            number, words = lines[index]
            index += 1
            where = f"{path}:{number}"
            if words[0] == "*END":
                break
            if words[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
                section = words[0]
            elif words[0] == "*D_NET":
                raise ChainError(f"{where}: *D_NET {net} has no *END")
            elif section == "*CONN" and words[0] in ("*P", "*I") and len(words) >= 3:
                connections.add(named(words[1]))
            elif section == "*CAP" and len(words) in (3, 4):
                cap_sum += finite(words[-1], f"{where}: capacitance of {net}")
            elif section in ("*RES", "*INDUC") and len(words) == 4:
                pass
            else:
                raise ChainError(f"{where}: garbled line in *D_NET {net}: {' '.join(words)!r}")
        if section is None:
            raise ChainError(f"{path}: *D_NET {net} has no *CONN or *CAP section")
        found[net] = SpefNet(net, total * unit, cap_sum * unit, connections)

    # check each total against its entries
    for net in wanted:
        if net not in found:
            raise ChainError(f"{path}: no *D_NET for net {net}")
        entry = found[net]
        if entry.total < 0 or abs(entry.total - entry.cap_sum) > 1e-3 * entry.total + 1e-19:
            raise ChainError(f"{path}: total of {net} is {entry.total / FF:.6g} fF, its *CAP entries add to "
                             f"{entry.cap_sum / FF:.6g} fF")
    return found


# the chain

@dataclass
class Stage:
    instance: Instance
    cell: object
    pin: str
    output: str
    netlist: Path
    ports: list


@dataclass
class Chain:
    corner: object
    input: str
    stages: list
    mid_net: str
    mid_edge: str
    out_net: str
    out_edge: str
    slew_ns: float
    load_pf: float
    mid_farads: float = 0.0
    out_wire_farads: float = 0.0

    @property
    def out_farads(self):
        return self.out_wire_farads + self.load_pf * PF


def split_pin(point, module, path):
    instance, slash, pin = point.pin.partition("/")
    if not slash or instance not in module.instances:
        raise ChainError(f"{path}: {point.pin} is no pin of an instance of the Verilog")
    return module.instances[instance], pin


def trace(timing_path, module, extracted, path):
    """The two stages of the path, checked against the netlist and the cells."""
    points = timing_path.points
    if len(points) != 6:
        raise ChainError(f"{path}: the path has {len(points)} points; the chain reads an input port, "
                         f"two cells' input and output and an output port (6)")
    first, last = points[0], points[-1]
    if first.pin not in module.inputs:
        raise ChainError(f"{path}: the path starts at {first.pin}, which is no input of the Verilog")
    if last.pin not in module.outputs:
        raise ChainError(f"{path}: the path ends at {last.pin}, which is no output of the Verilog")
    if first.edge != "rise":
        raise ChainError(f"{path}: the chain drives a rising input, and {first.pin} falls")

    # read each stage: an input pin then its output pin on the same instance
    stages, driving = [], first
    for into, out in (points[1:3], points[3:5]):
        instance, pin = split_pin(into, module, path)
        other, output = split_pin(out, module, path)
        if other is not instance:
            raise ChainError(f"{path}: {into.pin} and {out.pin} are not pins of one instance")
        net = driving.pin if driving is first else stages[-1].instance.pins.get(stages[-1].output)
        if instance.pins.get(pin) != net:
            raise ChainError(f"{path}: {into.pin} is not on net {net}")
        if into.edge != driving.edge:
            raise ChainError(f"{path}: {into.pin} has edge {into.edge} where its driver {driving.pin} "
                             f"has {driving.edge}")
        try:
            cell = cell_description.load(instance.cell)
        except cell_description.CellError as error:
            raise ChainError(str(error)) from None
        if output not in cell.outputs or pin not in cell.data:
            raise ChainError(f"{path}: {into.pin} to {out.pin} is no arc of {instance.cell}")
        stages.append(Stage(instance, cell, pin, output, Path(extracted) / f"{instance.cell}.spice", []))
        driving = out
    if stages[0].cell.kind != "precharged":
        raise ChainError(f"{path}: the chain starts on a precharged cell, not {stages[0].cell.name}")
    if stages[1].instance.pins.get(stages[1].output) != last.pin or last.edge != points[4].edge:
        raise ChainError(f"{path}: {last.pin} is not driven on edge {last.edge} by {points[4].pin}")

    # read each extracted netlist's ports
    for stage in stages:
        if not stage.netlist.is_file():
            raise ChainError(f"{stage.netlist} is missing; run make extract first")
        try:
            stage.ports = netlist.subckt_ports(stage.netlist, stage.cell.name)
        except netlist.NetlistError as error:
            raise ChainError(str(error)) from None
        if sorted(stage.ports) != sorted(stage.cell.ports):
            raise ChainError(f"{stage.netlist}: ports {' '.join(stage.ports)} differ from the schematic's")
        unconnected = [port for port in stage.ports if port not in stage.instance.pins and port not in SUPPLIES]
        unknown = [pin for pin in stage.instance.pins if pin not in stage.ports]
        if unconnected or unknown:
            raise ChainError(f"{stage.instance.name} of the Verilog leaves {' '.join(unconnected) or 'no pin'} "
                             f"unconnected and connects {' '.join(unknown) or 'no unknown pin'}")

    mid = stages[0].instance.pins[stages[0].output]
    return stages, mid, points[2].edge, last.pin, last.edge


def build(path_file, sdc, verilog, spef, extracted):
    timing_path = read_path(path_file)
    try:
        corners = corner_table.load()
    except corner_table.CornerError as error:
        raise ChainError(str(error)) from None
    if timing_path.corner not in corners:
        raise ChainError(f"{path_file}: corner {timing_path.corner} is not in {corner_table.LIMITS}")
    module = read_verilog(verilog)
    stages, mid, mid_edge, out, out_edge = trace(timing_path, module, extracted, path_file)
    slew, load = read_sdc(sdc, out)
    chain = Chain(corners[timing_path.corner], timing_path.points[0].pin, stages, mid, mid_edge, out, out_edge,
                  slew, load)

    # lump each routed net's wire capacitance
    nets = read_spef(spef, [mid, out])
    expected = {
        mid: {f"{stages[0].instance.name}:{stages[0].output}", f"{stages[1].instance.name}:{stages[1].pin}"},
        out: {f"{stages[1].instance.name}:{stages[1].output}", out},
    }
    for net, pins in expected.items():
        if not pins <= nets[net].connections:
            raise ChainError(f"{spef}: *D_NET {net} does not connect {' '.join(sorted(pins))}")
    chain.mid_farads = nets[mid].total
    chain.out_wire_farads = nets[out].total
    return timing_path, chain


# deck

def node(name):
    return name.lower()


def pwl(pairs):
    return "pwl(" + " ".join(f"{when:.6e} {volts:.6g}" for when, volts in pairs) + ")"


@dataclass
class Schedule:
    slew: float
    clock_start: float
    hit_start: float
    end: float
    stop: float
    step: float


def schedule(chain):
    """Precharge with the clock low, clock up, then the hit once the clock has settled."""
    slew = chain.slew_ns * NS

    # The characteriser's 1 ns precharge is about three times the slow library's PCLK low width at this slew.
    clock_start = PRECHARGE
    hit_start = clock_start + ramp(slew) + CLOCK_TO_DATA
    end = hit_start + ramp(slew) + settle(chain.mid_farads) + settle(chain.out_farads)
    return Schedule(slew, clock_start, hit_start, end, end + 0.1 * NS, time_step(slew))


def deck(chain, pdk_root):
    corner, when, vdd = chain.corner, schedule(chain), chain.corner.vdd
    first, second = chain.stages
    clocks = {stage.instance.pins[stage.cell.clock] for stage in chain.stages if stage.cell.kind == "precharged"}
    driven = {chain.mid_net, chain.out_net}

    # refuse nets that ngspice would take for one
    nets = set()
    for stage in chain.stages:
        nets.update(stage.instance.pins.values())
    nets.update(SUPPLIES)
    if len({node(net) for net in nets}) != len(nets):
        raise ChainError("two nets of the chain differ only in case, which ngspice reads as one node")
    if chain.input in clocks:
        raise ChainError(f"{chain.input} is the clock of a stage")

    lines = [f"* {chain.input} to {chain.out_net} through {first.instance.name} and {second.instance.name} "
             f"at {corner.name}, {corner.vdd} V, {corner.temp} C"]
    lines += corner.model_lines(pdk_root)
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f'.include "{stage.netlist.resolve()}"' for stage in chain.stages]

    # place the two cells on the block's nets
    lines.append("")
    for stage in chain.stages:
        pins = dict(stage.instance.pins, VDD="VDD", VSS="VSS")
        lines.append(f"x{node(stage.instance.name)} {' '.join(node(pins[port]) for port in stage.ports)} "
                     f"{stage.cell.name}")

    # supplies, the routed nets' wire and the load
    lines += ["", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines.append(f"c_{node(chain.mid_net)} {node(chain.mid_net)} 0 {chain.mid_farads:.6e}")
    lines.append(f"c_{node(chain.out_net)} {node(chain.out_net)} 0 {chain.out_farads:.6e}")

    # precharge, clock up, then the hit; every other net low
    lines.append("")
    for net in sorted(clocks):
        lines.append(f"v_{node(net)} {node(net)} 0 "
                     + pwl([(0.0, 0), (when.clock_start, 0), (when.clock_start + ramp(when.slew), vdd)]))
    lines.append(f"v_{node(chain.input)} {node(chain.input)} 0 "
                 + pwl([(0.0, 0), (when.hit_start, 0), (when.hit_start + ramp(when.slew), vdd)]))
    for net in sorted(nets - clocks - driven - {chain.input} - set(SUPPLIES), key=node):
        lines.append(f"v_{node(net)} {node(net)} 0 0")

    # run with the characteriser's step and options
    half = DELAY_LEVEL * vdd
    source, mid, out = node(chain.input), node(chain.mid_net), node(chain.out_net)
    probe = f"x{node(first.instance.name)}.{node(first.cell.probe)}"
    lines += [
        "",
        ".option method=gear reltol=1e-4",
        f".tran {when.step:.6e} {when.stop:.6e} 0 {when.step:.6e}",
        "",
        f".meas tran delay trig v({source}) val={half} rise=1 td={when.hit_start:.6e} "
        f"targ v({out}) val={half} {chain.out_edge}=1 td={when.hit_start:.6e}",
        f".meas tran mid_delay trig v({source}) val={half} rise=1 td={when.hit_start:.6e} "
        f"targ v({mid}) val={half} {chain.mid_edge}=1 td={when.hit_start:.6e}",
        f".meas tran probe_start find v({probe}) at={when.hit_start:.6e}",
        f".meas tran mid_start find v({mid}) at={when.hit_start:.6e}",
        f".meas tran mid_end find v({mid}) at={when.end:.6e}",
        f".meas tran out_start find v({out}) at={when.hit_start:.6e}",
        f".meas tran out_end find v({out}) at={when.end:.6e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(chain, pdk_root, folder):
    """Run the deck in folder with one thread; return the printed figures in s and V."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(corner_table.osdi_lines(pdk_root)))
    (folder / "chain.sp").write_text(deck(chain, pdk_root))

    # The folder's own start-up file must win over an inherited one.
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)

    # run, letting only the crossing measures fail
    print(f"chain: ngspice on {folder / 'chain.sp'}", flush=True)
    try:
        output = ngspice(folder, "chain.sp", "chain", environment)
    except RunError as error:
        output = (folder / "deck.out").read_text() if (folder / "deck.out").is_file() else ""
        fatal = fatal_lines(output)
        failed = [FAILED_MEASURE.match(line) for line in fatal]
        if not fatal or not all(match and match[1].lower() in CROSSINGS for match in failed):
            raise ChainError(f"{error}; see {folder / 'deck.out'}") from None
    return figures(output)


def figures(output):
    found = {}
    for name, raw in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE):
        name = name.lower()
        if name not in CROSSINGS + LEVELS:
            continue
        if name in found:
            raise ChainError(f"ngspice printed {name} twice")
        found[name] = finite(raw, f"ngspice figure {name}")
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise ChainError(f"ngspice printed no {', '.join(missing)}")
    return found


def seen_edge(start, end, vdd):
    """rise or fall if the node went from one rail to the other, else None."""
    low, high = SETTLED * vdd, (1 - SETTLED) * vdd
    if start <= low and end >= high:
        return "rise"
    if start >= high and end <= low:
        return "fall"
    return None


# comparison

@dataclass
class Verdict:
    passed: bool
    ratio: float
    reason: str


def compare(sta_ns, ngspice_ns, expected, seen, tolerance=TOLERANCE):
    """STA's delay against ngspice's, once each node has moved on the edge that STA gives it.

    expected and seen map a node to rise or fall; seen may hold None for a node that did not move."""
    for name, edge in expected.items():
        if seen.get(name) != edge:
            moved = seen.get(name)
            what = f"{'rises' if moved == 'rise' else 'falls'} in ngspice" if moved else "does not move in ngspice"
            return Verdict(False, math.nan, f"swapped edge: {name} {what} where the path has {edge}")
    if ngspice_ns is None or not (math.isfinite(ngspice_ns) and ngspice_ns > 0):
        return Verdict(False, math.nan, f"ngspice gives no positive delay ({ngspice_ns})")
    if not math.isfinite(sta_ns):
        return Verdict(False, math.nan, f"STA gives no finite delay ({sta_ns})")
    ratio = sta_ns / ngspice_ns
    if abs(sta_ns - ngspice_ns) <= tolerance * ngspice_ns:
        return Verdict(True, ratio, f"within {100 * tolerance:g}% of ngspice")
    return Verdict(False, ratio, f"STA differs from ngspice by {100 * (ratio - 1):+.1f}%, beyond {100 * tolerance:g}%")


# command

def run(args):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ChainError("PDK_ROOT is not set")
    out = Path(args.out)
    (out / "chain.txt").unlink(missing_ok=True)

    # read the inputs and the path
    timing_path, chain = build(args.path, args.sdc, args.verilog, args.spef, args.extracted)
    first, second = chain.stages
    print(f"chain: {timing_path.corner} {chain.input} to {first.instance.name}.{first.pin}, "
          f"{chain.mid_net} {chain.mid_farads / FF:.4g} fF, {second.instance.name}.{second.pin}, "
          f"{chain.out_net} {chain.out_farads / FF:.4g} fF", flush=True)

    # simulate and read the edges
    start = time.monotonic()
    found = simulate(chain, pdk_root, out)
    vdd = chain.corner.vdd
    if abs(found["probe_start"] - vdd) > SETTLED * vdd:
        raise ChainError(f"{first.instance.name} is not precharged at the hit: "
                         f"{first.cell.probe} at {found['probe_start']:.4g} V")
    expected = {f"{first.instance.name}/{first.output}": chain.mid_edge, chain.out_net: chain.out_edge}
    seen = {f"{first.instance.name}/{first.output}": seen_edge(found["mid_start"], found["mid_end"], vdd),
            chain.out_net: seen_edge(found["out_start"], found["out_end"], vdd)}
    delay = found.get("delay")
    ngspice_ns = delay / NS if delay is not None else None
    mid_delay = found.get("mid_delay")
    if all(seen[name] == edge for name, edge in expected.items()) and (delay is None or mid_delay is None):
        raise ChainError("ngspice shows the path's edges but measured no crossing; see " + str(out / "deck.out"))

    # compare with STA from the input port
    sta_ns = timing_path.arrival_ns - timing_path.points[0].arrival
    verdict = compare(sta_ns, ngspice_ns, expected, seen)
    seconds = time.monotonic() - start

    # write the figures
    def shown(value, digits=4):
        return "none" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"

    rows = [
        ("corner", chain.corner.name),
        ("input", chain.input),
        ("sta_ns", shown(sta_ns)),
        ("ngspice_ns", shown(ngspice_ns)),
        ("ratio", shown(verdict.ratio)),
        ("tolerance_pct", f"{100 * TOLERANCE:g}"),
        ("y_net", chain.mid_net),
        ("y_net_ff", f"{chain.mid_farads / FF:.4f}"),
        ("out_net", chain.out_net),
        ("out_net_ff", f"{chain.out_wire_farads / FF:.4f}"),
        ("load_ff", f"{chain.load_pf * PF / FF:.4f}"),
        ("sta_y_ns", shown(timing_path.points[2].arrival - timing_path.points[0].arrival)),
        ("ngspice_y_ns", shown(mid_delay / NS if mid_delay is not None else None)),
        ("seconds", f"{seconds:.1f}"),
        ("verdict", "pass" if verdict.passed else "fail"),
        ("reason", verdict.reason),
    ]
    (out / "chain.txt").write_text("".join(f"{name} = {value}\n" for name, value in rows))
    print(f"chain: {chain.corner.name} {chain.input} to {chain.out_net} {chain.out_edge}, STA {shown(sta_ns)} ns, "
          f"ngspice {shown(ngspice_ns)}{' ns' if ngspice_ns is not None else ''}, ratio {shown(verdict.ratio, 3)}: "
          f"{'pass' if verdict.passed else 'FAIL'}, {verdict.reason}", flush=True)
    return 0 if verdict.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.block.chain")
    parser.add_argument("--path", required=True, help="path file that flow/timing.tcl writes")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--extracted", required=True, help="folder of the extracted cell netlists")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except ChainError as error:
        print(f"chain: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
