"""Static supply current of the pseudo-NMOS NOR."""

from opwor.proof.run import ProofError, body, deck, exactly, figure, readings, simulate

OFF_STATES = 256
INPUTS = 8


def worst(currents):
    """The state with the largest current, and that current."""
    if not currents:
        raise ProofError("no current to judge")
    state = max(currents, key=currents.get)
    return state, currents[state]


def off_currents(text):
    """Current with EN_N high by input state, A0 as the lowest bit, in amperes."""
    names = [f"off_{state:08b}" for state in range(OFF_STATES)]
    values = exactly(readings(text, "off_"), names, "static bench")
    return dict(zip(range(OFF_STATES), values))


def on_currents(text):
    """Current with EN_N low by the one input that is high, in amperes."""
    names = [f"on_a{index}" for index in range(INPUTS)]
    values = exactly(readings(text, "on_"), names, "static bench")
    return dict(zip(range(INPUTS), values))


def high_inputs(state):
    return " ".join(f"A{index}" for index in range(INPUTS) if state >> index & 1) or "none"


def prove(setup):
    """Run the static bench; return the figures."""
    print(f"static: corner {setup.corner}, netlist {setup.netlist}", flush=True)
    text = simulate(setup, "static", deck(setup, "static", body("static")))

    # pick the worst of each group
    off_state, off_current = worst(off_currents(text))
    on_input, on_current = worst(on_currents(text))
    print(f"static: worst with EN_N high has {high_inputs(off_state)} high", flush=True)
    print(f"static: worst with EN_N low has A{on_input} high", flush=True)

    result = {"idd_off_na": 1e9 * off_current, "idd_off_state": off_state,
              "idd_on_ua": 1e6 * on_current, "idd_on_input": on_input}
    figure("idd_off_na", result["idd_off_na"], 4)
    figure("idd_off_state", off_state, 0)
    figure("idd_on_ua", result["idd_on_ua"], 4)
    figure("idd_on_input", on_input, 0)
    return result
