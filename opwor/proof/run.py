"""Proof runs in their own folders."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from opwor.bench import NUMBER
from opwor.char import corners
from opwor.char.runner import RunError, ngspice, spiceinit
from opwor.template import ROOT

BENCHES = ROOT / "benches"
CELL = "opwor_pseudo_nor8_1"

# Hang guard for one deck; a deck that hits it fails.
TIMEOUT_S = 300

READING = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class ProofError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    """Where one proof runs: its corner, header, netlist and folder."""

    corner: str
    header: Path
    netlist: Path
    folder: Path
    init: str = ""


def from_signoff():
    names = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ProofError(f"{', '.join(missing)} not set; run this under signoff, or use the corners command")
    return Setup(
        corner=os.environ["SIGNOFF_CORNER"],
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )


def header_text(corner, pdk_root):
    """The header that signoff writes: models, seed, temperature and supply."""
    lines = [f"* {corner.name}"] + corner.model_lines(pdk_root)
    lines += [".option seed=1 ", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def standalone(corner, pdk_root, netlist, folder):
    """A setup outside signoff, with its own header and start-up file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner, pdk_root))
    return Setup(corner.name, header, Path(netlist), folder, spiceinit(corners.osdi_lines(pdk_root)))


def body(name):
    """A bench body from benches/, without its closing .end."""
    path = BENCHES / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ProofError(f"{path} is missing") from None
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines) + "\n"


def deck(setup, title, text):
    """A run deck: title, the corner's header and netlist, then the body."""
    lines = [f"* {title} at {setup.corner}"]
    lines += [f'.include "{Path(setup.header).resolve()}"', f'.include "{Path(setup.netlist).resolve()}"']
    return "\n".join(lines) + "\n" + text + ".end\n"


def simulate(setup, name, text):
    """Run one deck in its own folder; return ngspice's output, or fail on any error."""
    folder = Path(setup.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(text)

    # Outside signoff the folder's own start-up file must win over an inherited one.
    environment = dict(os.environ)
    if setup.init:
        (folder / ".spiceinit").write_text(setup.init)
        environment.pop("SPICE_USERINIT_DIR", None)

    # run ngspice
    print(f"{name}: ngspice on {path}", flush=True)
    try:
        return ngspice(folder, path.name, name, environment, TIMEOUT_S)
    except RunError as error:
        raise ProofError(f"{error}; see {folder / 'deck.out'}") from None


def readings(text, prefix):
    """Values of the lines 'name = number' whose name has prefix; a repeat, a word or a non-finite value fails."""
    found = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match or not match[1].lower().startswith(prefix):
            continue
        name, raw = match[1].lower(), match[2]
        if name in found:
            raise ProofError(f"{name} is printed twice")
        if not NUMBER.fullmatch(raw):
            raise ProofError(f"{name} has no number: {raw!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise ProofError(f"{name} is not finite: {raw!r}")
        found[name] = value
    return found


def exactly(found, names, what):
    """The values of names in order; a missing or an unexpected name fails."""
    missing = [name for name in names if name not in found]
    if missing:
        raise ProofError(f"{what}: no value for {', '.join(missing)}")
    extra = sorted(set(found) - set(names))
    if extra:
        raise ProofError(f"{what}: unexpected {', '.join(extra)}")
    return [found[name] for name in names]


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)
