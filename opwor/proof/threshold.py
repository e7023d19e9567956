"""Constant-current threshold of the NMOS that RATIO drives."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from opwor import netlist
from opwor.proof.run import ProofError, deck, simulate

MODEL = "sg13_lv_nmos"

# Criterion per square, with the corner's supply from drain to source.
CURRENT_PER_SQUARE = 100e-9

STEP_V = 1e-3


@dataclass(frozen=True)
class Finger:
    name: str
    nodes: tuple
    parameters: str


@dataclass(frozen=True)
class Driven:
    """The RATIO-driven NMOS: its fingers, nets and total size."""

    fingers: tuple
    drain: str
    source: str
    width: float
    length: float

    @property
    def target(self):
        return CURRENT_PER_SQUARE * self.width / self.length


def number(text):
    try:
        return netlist.number(text)
    except netlist.NetlistError as error:
        raise ProofError(str(error)) from None


def subckt_lines(text, cell):
    """The device lines of .subckt cell, continuation lines joined."""
    try:
        return netlist.subckt_lines(text, cell)
    except netlist.NetlistError as error:
        raise ProofError(str(error)) from None


def finger(line):
    """A Finger for an sg13_lv_nmos line, else None."""
    words = line.split()
    if words[0][0].lower() != "x":
        return None
    positional = [word for word in words if "=" not in word]
    if positional[-1].lower() != MODEL:
        return None
    nodes = tuple(positional[1:-1])
    if len(nodes) != 4:
        raise ProofError(f"{words[0]} has {len(nodes)} nodes, not drain, gate, source and bulk")
    parameters = " ".join(word for word in words if "=" in word)
    return Finger(words[0], nodes, parameters)


def parameter(item, name, default=None):
    for word in item.parameters.split():
        key, _, value = word.partition("=")
        if key.lower() == name:
            return number(value)
    if default is None:
        raise ProofError(f"{item.name} has no {name}")
    return default


def find(path, cell, gate="RATIO"):
    """The sg13_lv_nmos fingers of cell that gate drives, as one device."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ProofError(f"{path} is missing") from None

    # collect the fingers on the gate
    fingers = []
    for line in subckt_lines(text, cell):
        item = finger(line)
        if item and item.nodes[1].lower() == gate.lower():
            fingers.append(item)
    if not fingers:
        raise ProofError(f"{cell}: no {MODEL} has its gate on {gate}")

    # require one pair of nets and one length
    pairs = {frozenset((item.nodes[0].lower(), item.nodes[2].lower())) for item in fingers}
    if len(pairs) != 1:
        described = ", ".join(f"{item.name} ({item.nodes[0]} to {item.nodes[2]})" for item in fingers)
        raise ProofError(f"{cell}: {gate} drives {MODEL} devices on different nets: {described}")
    # Compare lengths in whole picometres, so 0.13u and 130n agree.
    lengths = {round(parameter(item, "l") * 1e12) for item in fingers}
    if len(lengths) != 1:
        raise ProofError(f"{cell}: the {MODEL} fingers on {gate} differ in length: {sorted(lengths)} pm")

    # take the side on the bulk net as the source
    first = fingers[0]
    bulk = first.nodes[3].lower()
    sides = [first.nodes[0].lower(), first.nodes[2].lower()]
    if bulk not in sides or sides[0] == sides[1]:
        raise ProofError(f"{cell}: {first.name} has no single side on its bulk net {first.nodes[3]}")
    source = bulk
    drain = sides[0] if sides[1] == source else sides[1]
    if any(item.nodes[3].lower() != bulk for item in fingers):
        raise ProofError(f"{cell}: the {MODEL} fingers on {gate} differ in bulk net")

    width = sum(parameter(item, "w") * parameter(item, "m", 1.0) for item in fingers)
    return Driven(tuple(fingers), drain, source, width, lengths.pop() * 1e-12)


def deck_text(driven):
    """Deck body: each finger from drain at vdd to source and bulk at 0, gate swept."""
    lines = [
        "* Constant-current threshold sweep",
        "",
        "vdrain drain 0 {vdd}",
        "vgate gate 0 0",
    ]
    for item in driven.fingers:
        ends = ["drain" if node.lower() == driven.drain else "0" for node in (item.nodes[0], item.nodes[2])]
        lines.append(f"{item.name} {ends[0]} gate {ends[1]} 0 {MODEL} {item.parameters}")
    lines += [
        "",
        f".dc vgate 0 {{vdd}} {STEP_V:g}",
        "",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "wrdata sweep.txt -i(vdrain)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Gate voltages and drain currents from a wrdata file."""
    try:
        rows = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ProofError(f"{path} is missing") from None
    gate, current = [], []
    for row in rows[1:]:
        words = row.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ProofError(f"{path}: no numbers in {row!r}") from None
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise ProofError(f"{path}: bad row {row!r}")
        gate.append(values[0])
        current.append(values[1])
    return gate, current


def search(gate, current, target):
    """Gate voltage where the current first reaches target, interpolated in log current."""
    if len(gate) < 2 or len(gate) != len(current):
        raise ProofError("the sweep holds too few points")
    if any(second <= first for first, second in zip(gate, gate[1:])):
        raise ProofError("the sweep's gate voltage does not rise")
    if current[0] >= target:
        raise ProofError(f"the current starts at {current[0]:.4g} A, above the target {target:.4g} A")

    # interpolate across the first crossing
    for index in range(1, len(gate)):
        if current[index] >= target:
            below = current[index - 1]
            if below <= 0:
                raise ProofError(f"the current before the crossing is {below:.4g} A, so no log interpolation")
            fraction = math.log(target / below) / math.log(current[index] / below)
            return gate[index - 1] + fraction * (gate[index] - gate[index - 1])
    raise ProofError(f"the current never reaches {target:.4g} A; it peaks at {max(current):.4g} A")


def measure(setup, driven, name="threshold"):
    """Threshold in volts of driven at the setup's corner."""
    simulate(setup, name, deck(setup, "threshold", deck_text(driven)))
    gate, current = read_sweep(setup.folder / name / "sweep.txt")
    return search(gate, current, driven.target)
