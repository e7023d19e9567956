"""Hand-written decks on an extracted netlist."""

import os
import re
import subprocess
from pathlib import Path

from opwor.char import corners

ROOT = Path(__file__).resolve().parent.parent


def kit():
    pdk = os.environ.get("PDK_ROOT", "")
    assert pdk, "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"
    assert (Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice").is_dir(), f"PDK_ROOT ({pdk}) holds no ihp-sg13g2 kit"
    return pdk


def built(path, target):
    assert path.is_file(), f"{path} is missing: run `make {target}` first"
    return path


def typical():
    corner = corners.load()["tt"]
    assert corner.vdd == 1.2 and corner.temp == 25, f"corner tt is {corner.vdd} V, {corner.temp} C, not 1.2 V, 25 C"
    return corner


def slow():
    corner = corners.load()["ss"]
    assert corner.vdd == 1.08 and corner.temp == 125, f"corner ss is {corner.vdd} V, {corner.temp} C, not 1.08 V, 125 C"
    return corner


def run_case(folder, name, case, netlist, params, corner=None):
    """Run the deck body case on netlist at corner (tt unless given) in folder, one thread; return ngspice's
    output."""
    pdk = kit()
    corner = corner or typical()
    built(netlist, "extract")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + corners.osdi_lines(pdk)) + "\n")

    # write the run deck
    values = " ".join(f"{key}={value}" for key, value in params.items())
    lines = [f"* {Path(case).name} on {Path(netlist).name} at {corner.name}"] + corner.model_lines(pdk) + [
        f".temp {corner.temp}",
        f".param vdd={corner.vdd} {values}",
        f".include {netlist}",
        f".include {case}",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    # run one thread
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    assert result.returncode == 0, f"{deck}: ngspice exited {result.returncode}: {output[-600:]}"
    return output


def printed(output):
    return dict((key, float(value)) for key, value in
                re.findall(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", output, re.MULTILINE))


def write_case(folder, name, lines):
    """Write a test's own input file into tests/cases and return its path."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    print(f"case {path.relative_to(ROOT)}")
    return path
