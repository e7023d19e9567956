"""Characterisation description of a cell."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from opwor import netlist
from opwor.char.logic import Function, FunctionError
from opwor.template import ROOT

KINDS = ("combinational", "precharged", "ratioed", "sequential", "passive")
STATE = "IQ"
STORAGE_KEYS = {"clocked_on", "next_state", "clear", "preset", "nodes"}
NAME = re.compile(r"[A-Za-z_]\w*")
SUPPLIES = ("VDD", "VSS")


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    kind: str
    ports: list
    outputs: dict
    clock: str = None
    probe: str = None
    constraint_slews: list = field(default_factory=list)
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    area: float = 0.0
    schematic: Path = None
    storage: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.outputs and port not in SUPPLIES]

    @property
    def used(self):
        names = set()
        for function in list(self.outputs.values()) + list(self.storage.values()):
            if isinstance(function, Function):
                names.update(function.names)
        if self.storage.get("clocked_on"):
            names.add(self.storage["clocked_on"])
        return [port for port in self.inputs if port in names]

    @property
    def passthrough(self):
        return [port for port in self.inputs if port not in self.used]

    @property
    def data(self):
        return [port for port in self.used if port != self.clock]


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CellError(f"{name}: LEF {path} is missing") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CellError(f"{name}: {path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def numbers(data, key, name, unit, low, high):
    values = data.get(key)
    if not isinstance(values, list) or len(values) < 2:
        raise CellError(f"{name}: {key} must list at least two values in {unit}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not low <= value <= high:
            raise CellError(f"{name}: {key} holds {value!r}, outside {low} to {high} {unit}")
    if sorted(values) != values or len(set(values)) != len(values):
        raise CellError(f"{name}: {key} must rise strictly")
    return [float(value) for value in values]


def storage_nodes(name, table, ports):
    """Internal nodes of the storage loops, each with its level as a function of the inputs and IQ, from which an
    operating point starts in the wanted state."""
    if not isinstance(table, dict) or not table:
        raise CellError(f"{name}: [state] nodes must be a table of node = function of the inputs and IQ")
    nodes = {}
    for node, text in table.items():
        if not NAME.fullmatch(node) or not isinstance(text, str):
            raise CellError(f"{name}: [state] nodes: {node} = {text!r} is not a node name with a function")
        try:
            function = Function(text)
        except FunctionError as error:
            raise CellError(f"{name}: [state] nodes: {node}: {error}") from None
        for pin in function.names:
            if pin != STATE and (pin not in ports or pin in SUPPLIES):
                raise CellError(f"{name}: [state] nodes: {node} reads {pin}, which is not an input port or IQ")
        nodes[node] = function
    return nodes


def storage_description(name, kind, table, ports, outputs):
    """The [state] table of a sequential cell: a flip-flop (clocked_on, next_state) or a latch (preset),
    each with an asynchronous clear."""
    if kind != "sequential":
        if table is not None:
            raise CellError(f"{name}: only a sequential cell has a [state] table")
        return {}
    if not isinstance(table, dict):
        raise CellError(f"{name}: a sequential cell needs a [state] table")
    unknown = sorted(set(table) - STORAGE_KEYS)
    if unknown:
        raise CellError(f"{name}: [state] has unknown keys {', '.join(unknown)}")
    if "clear" not in table:
        raise CellError(f"{name}: [state] needs a clear, which starts every run from a known state")
    if ("clocked_on" in table) != ("next_state" in table):
        raise CellError(f"{name}: a flip-flop needs both clocked_on and next_state")
    if "clocked_on" not in table and "preset" not in table:
        raise CellError(f"{name}: [state] needs clocked_on and next_state, or a preset")
    if "clocked_on" in table and "preset" in table:
        raise CellError(f"{name}: a flip-flop with a preset is not supported")
    storage = {}
    for key, text in table.items():
        if not isinstance(text, str) and key != "nodes":
            raise CellError(f"{name}: [state] {key} must be text")
        if key == "nodes":
            storage[key] = storage_nodes(name, text, ports)
            continue
        if key == "clocked_on":
            if text not in ports or text in SUPPLIES or text in outputs:
                raise CellError(f"{name}: clocked_on {text} is not an input port")
            storage[key] = text
            continue
        try:
            function = Function(text)
        except FunctionError as error:
            raise CellError(f"{name}: [state] {key}: {error}") from None
        for pin in function.names:
            if pin == STATE and key == "next_state":
                continue
            if pin not in ports or pin in SUPPLIES or pin in outputs:
                raise CellError(f"{name}: [state] {key} reads {pin}, which is not an input port")
        storage[key] = function
    if not any(STATE in function.names for function in outputs.values()):
        raise CellError(f"{name}: no output reads the state {STATE}")
    return storage


def load(name, root=ROOT):
    folder = Path(root) / "cells" / name
    path = folder / "char.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{name}: {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{name}: {path}: {error}") from None

    # kind and ports
    kind = data.get("kind")
    if kind not in KINDS:
        raise CellError(f"{name}: kind {kind!r} is not one of {', '.join(KINDS)}")
    schematic = folder / f"{name}.spice"
    try:
        ports = netlist.subckt_ports(schematic, name)
    except netlist.NetlistError as error:
        raise CellError(f"{name}: schematic {error}") from None
    for supply in SUPPLIES:
        if supply not in ports:
            raise CellError(f"{name}: the schematic has no {supply} port")

    # output functions
    outputs = {}
    table = data.get("outputs", {})
    if not isinstance(table, dict):
        raise CellError(f"{name}: outputs must be a table of output = function")
    for output, text in table.items():
        if not isinstance(text, str):
            raise CellError(f"{name}: the function of output {output} must be text")
        if output not in ports:
            raise CellError(f"{name}: output {output} is not a port")
        try:
            function = Function(text)
        except FunctionError as error:
            raise CellError(f"{name}: output {output}: {error}") from None
        for pin in function.names:
            if pin == STATE and kind == "sequential":
                continue
            if pin not in ports or pin in SUPPLIES or pin in data.get("outputs", {}):
                raise CellError(f"{name}: output {output} reads {pin}, which is not an input port")
        outputs[output] = function
    if kind != "passive" and not outputs:
        raise CellError(f"{name}: a {kind} cell needs outputs")

    # clock of a precharged cell
    clock = data.get("clock")
    if kind == "precharged":
        if not clock or not all(clock in function.names for function in outputs.values()):
            raise CellError(f"{name}: a precharged cell needs a clock that every output reads")

    # probed node of a precharged cell's clock checks
    probe = data.get("probe")
    if kind == "precharged" and (not isinstance(probe, str) or not NAME.fullmatch(probe)):
        raise CellError(f"{name}: a precharged cell needs the probe, the labelled node that its clock checks watch")

    # storage of a sequential cell
    storage = storage_description(name, kind, data.get("state"), ports, outputs)
    if kind == "sequential":
        clock = storage.get("clocked_on")

    cell = Cell(name=name, kind=kind, ports=ports, outputs=outputs, clock=clock, probe=probe, schematic=schematic,
                storage=storage)
    if kind != "passive":
        cell.slews = numbers(data, "slews_ns", name, "ns", 0.005, 5.0)
        cell.loads = numbers(data, "loads_pf", name, "pF", 0.0001, 2.0)
    if kind in ("precharged", "sequential"):
        cell.constraint_slews = numbers(data, "constraint_slews_ns", name, "ns", 0.005, 5.0)
    cell.area = lef_area(Path(root) / "lef" / f"{name}.lef", name)
    return cell
