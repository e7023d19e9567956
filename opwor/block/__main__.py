"""Build, stream, check and time the routed column block."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from opwor import library

OUT = Path("build/block")
DESIGN = "opwor_column_block"
SOURCES = [Path("flow/block.tcl"), Path("flow/timing.tcl"), Path("flow/stream.py"),
           Path("blocks/column_block.v"), Path("blocks/column_block.sdc"), Path("lef/opwor_sites.lef")]
LIBERTY = [Path("lib/opwor_typ_1p20V_25C.lib"), Path("lib/opwor_slow_1p08V_125C.lib")]


class BlockError(Exception):
    pass


def tech_lef():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def inputs(cells):
    """Every file that the steps read; a missing one stops the build before it starts."""
    for name in ["PDK_ROOT", "FLOW_HOME"]:
        if not os.environ.get(name):
            raise BlockError(f"{name} is not set")
    if not tech_lef().is_file():
        raise BlockError(f"PDK_ROOT ({os.environ['PDK_ROOT']}) holds no ihp-sg13g2 technology LEF")
    for tool in ["openroad"]:
        if not shutil.which(tool):
            raise BlockError(f"{tool} is not on PATH")
    needed = SOURCES + LIBERTY
    for cell in cells:
        needed += [Path(f"lef/{cell}.lef"), Path(f"build/gds/{cell}.gds"), Path(f"build/extracted/{cell}.spice")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise BlockError(f"missing {', '.join(missing)}")


def step(name, command, log=None):
    """Run one step, keeping its output in a log when it is long."""
    print(f"block: {name}: {' '.join(str(word) for word in command)}", flush=True)
    if log is None:
        code = subprocess.call([str(word) for word in command])
    else:
        with open(log, "w") as handle:
            code = subprocess.call([str(word) for word in command], stdout=handle, stderr=subprocess.STDOUT)
        lines = Path(log).read_text().splitlines()
        shown = [line for line in lines if line.startswith(("block:", "timing:"))]
        if code != 0:
            shown = lines[-20:]
        for line in shown:
            print(f"  {line}")
    if code != 0:
        raise BlockError(f"{name} failed (exit {code})" + (f", see {log}" if log else ""))


def build(cells):
    inputs(cells)
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    lefs = [tech_lef(), Path("lef/opwor_sites.lef")] + [Path(f"lef/{cell}.lef") for cell in cells]
    python = sys.executable

    # place and route
    step("place and route", ["openroad", "-no_init", "-exit", "flow/block.tcl"], OUT / "block.log")

    # stream with the slices' layouts
    stream = [python, "flow/stream.py", "--def", OUT / f"{DESIGN}.def", "--out", OUT / f"{DESIGN}.gds"]
    for lef in lefs:
        stream += ["--lef", lef]
    step("stream", stream)

    # own checks of the placed and routed block
    checks = [python, "-m", "opwor.block.checks", "--odb", OUT / f"{DESIGN}.odb", "--def", OUT / f"{DESIGN}.def"]
    for lef in lefs:
        checks += ["--lef", lef]
    step("checks", checks)

    # timing on parasitics, then the same path in ngspice
    step("timing", ["openroad", "-no_init", "-exit", "flow/timing.tcl"], OUT / "timing.log")
    step("chain", [python, "-m", "opwor.block.chain", "--path", OUT / "path_tt.txt", "--spef", OUT / f"{DESIGN}.spef",
                   "--sdc", "blocks/column_block.sdc", "--verilog", "blocks/column_block.v",
                   "--extracted", "build/extracted", "--out", OUT / "chain_tt"])


def main(argv):
    if len(argv) > 1:
        print("usage: python -m opwor.block", file=sys.stderr)
        return 2
    try:
        build(library.cells())
    except (BlockError, library.LibraryError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print(f"block: wrote {OUT}/{DESIGN}.odb, .def, .gds and the timing reports")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
