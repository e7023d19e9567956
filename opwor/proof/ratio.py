"""Low level of RATIO against the threshold it drives."""

from opwor.proof import threshold
from opwor.proof.run import CELL, ProofError, body, deck, exactly, figure, readings, simulate

INPUTS = [f"a{index}" for index in range(8)]


def lowest_margin(levels, volts):
    """Highest low level, its input and the margin below volts."""
    if not levels:
        raise ProofError("no low level to judge")
    worst = max(levels, key=levels.get)
    return worst, levels[worst], volts - levels[worst]


def low_levels(text):
    """RATIO's level for each input high, from the bench output, in volts."""
    names = [f"low_{name}" for name in INPUTS]
    values = exactly(readings(text, "low_"), names, "ratio bench")
    return dict(zip(INPUTS, values))


def prove(setup, prefix=""):
    """Run the low-level bench and the threshold sweep; print the figures with prefix and return them in mV."""
    print(f"ratio: corner {setup.corner}, netlist {setup.netlist}", flush=True)

    # find the driven device first, so a bad netlist stops before any deck
    driven = threshold.find(setup.netlist, CELL)
    names = " ".join(item.name for item in driven.fingers)
    print(f"ratio: RATIO drives {names} from {driven.drain} to {driven.source}, "
          f"W {driven.width * 1e6:.4g} um, L {driven.length * 1e6:.4g} um, "
          f"target {driven.target * 1e9:.4g} nA", flush=True)

    # run both decks
    levels = low_levels(simulate(setup, "ratio", deck(setup, "ratio", body("ratio"))))
    volts = threshold.measure(setup, driven)

    # judge the highest low level
    worst, level, margin = lowest_margin(levels, volts)
    print(f"ratio: highest low level with {worst.upper()} high", flush=True)
    result = {f"low_{name}_mv": 1e3 * value for name, value in levels.items()}
    result |= {"low_max_mv": 1e3 * level, "threshold_mv": 1e3 * volts, "margin_mv": 1e3 * margin}
    for name, value in result.items():
        figure(prefix + name, value, 3)
    return result
