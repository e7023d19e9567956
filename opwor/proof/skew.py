"""Ratio margin at the skewed and fast corners."""

import tomllib

from opwor.char import corners
from opwor.proof import ratio
from opwor.proof.run import ProofError, standalone

ROW = "ratio_low"

# Process names as in cornerMOSlv.lib: the first letter is the NMOS, the second the PMOS.
PROCESSES = {
    "sf": "slow NMOS, fast PMOS",
    "fs": "fast NMOS, slow PMOS",
    "ff": "fast NMOS, fast PMOS",
}
VDD = 1.20
TEMP = 125


def limit(path=corners.LIMITS):
    """The ratio_low row's minimum margin, in mV."""
    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    if ROW not in rows or "min" not in rows[ROW]:
        raise ProofError(f"{path} has no {ROW} row with a min")
    if rows[ROW].get("figure") != "ratio.margin_mv":
        raise ProofError(f"{path}: row {ROW} judges {rows[ROW].get('figure')}, not ratio.margin_mv")
    return float(rows[ROW]["min"])


def prove(pdk_root, netlist, out):
    """Run the ratio proof at each corner; return the margins in mV and the limit."""
    minimum = limit()
    margins = {}
    for process, about in PROCESSES.items():
        corner = corners.Corner(process, process, VDD, TEMP)
        print(f"corners: {process} ({about}), {VDD:.2f} V, {TEMP} C", flush=True)
        setup = standalone(corner, pdk_root, netlist, out / process)
        margins[process] = ratio.prove(setup, f"{process}_")["margin_mv"]

    # report every corner against the row
    for process, margin in margins.items():
        verdict = "passes" if margin >= minimum else "misses"
        print(f"corners: {process} ({PROCESSES[process]}) {verdict} the {minimum:g} mV minimum", flush=True)
    return margins, minimum
