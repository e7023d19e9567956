"""Measurements on one run's waveforms."""

import math
from dataclasses import dataclass

from opwor.char.waveform import WaveformError, crossing, integral, mean

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Share of the supply within which a node counts as settled on a rail.
SETTLED = 0.02

# Span over which the static current before and after an edge is averaged, in s.
STATIC_SPAN = 50e-12


class MeasureError(Exception):
    pass


@dataclass
class Edge:
    pin: str
    rising: bool
    start: float
    end: float
    output: str = None
    out_rising: bool = None


def settled(wave, name, at, high, vdd, what):
    level = wave.value(name, at)
    target = vdd if high else 0.0
    if abs(level - target) > SETTLED * vdd:
        rail = "VDD" if high else "VSS"
        raise MeasureError(f"{what}: {name} is at {level:.4g} V at {at:.4g} s, not settled at {rail}")


def static_current(wave, at_start, edge):
    """Mean supply current drawn from VDD just before or just after an edge, in A."""
    if at_start:
        low, high = edge.start - STATIC_SPAN, edge.start
    else:
        low, high = edge.end - STATIC_SPAN, edge.end
    return -mean(wave.time, wave["i(vvdd)"], low, high)


def drawn_energy(wave, edge, vdd):
    """Energy from VDD over the edge's window."""
    return -integral(wave.time, wave["i(vvdd)"], edge.start, edge.end) * vdd


def static_energy(wave, edge, vdd, middle):
    """The static current of the state before the edge up to middle, and of the state after it from there."""
    before = static_current(wave, True, edge) * vdd * (middle - edge.start)
    after = static_current(wave, False, edge) * vdd * (edge.end - middle)
    return before + after


def supply_energy(wave, edge, vdd, middle):
    """Energy from VDD over the edge's window, less the static current of the states before and after."""
    return drawn_energy(wave, edge, vdd) - static_energy(wave, edge, vdd, middle)


def arc(wave, edge, vdd, load, what, ratioed=False):
    """Delay, transition and energy of one output edge; times in s, energy in J.

    The static current of the states before and after is split at the output's
    50% point, or at the input's for a ratioed cell, whose static path follows
    the input that opens or closes it."""
    pin, output = f"v({edge.pin})", f"v({edge.output})"
    try:
        settled(wave, output, edge.start, not edge.out_rising, vdd, what)
        settled(wave, output, edge.end, edge.out_rising, vdd, what)

        # delay between 50% points
        t_in = crossing(wave.time, wave[pin], DELAY_LEVEL * vdd, edge.rising, edge.start)
        t_out = crossing(wave.time, wave[output], DELAY_LEVEL * vdd, edge.out_rising, edge.start)

        # transition from 20% to 80%
        if edge.out_rising:
            low = crossing(wave.time, wave[output], SLEW_LOW * vdd, True, edge.start)
            high = crossing(wave.time, wave[output], SLEW_HIGH * vdd, True, low)
            transition = high - low
        else:
            high = crossing(wave.time, wave[output], SLEW_HIGH * vdd, False, edge.start)
            low = crossing(wave.time, wave[output], SLEW_LOW * vdd, False, high)
            transition = low - high

        # energy less the load's CV2 where the supply charges it
        energy = supply_energy(wave, edge, vdd, t_in if ratioed else t_out)
        if edge.out_rising:
            energy -= load * vdd * vdd
    except WaveformError as error:
        raise MeasureError(f"{what}: {error}") from None
    return {"delay": t_out - t_in, "transition": transition, "energy": energy}


def pin(wave, edge, vdd, what):
    """Charge over swing of the driven pin, and the energy from VDD, for one input edge."""
    name = edge.pin.lower()
    try:
        settled(wave, f"v({name})", edge.start, not edge.rising, vdd, what)
        settled(wave, f"v({name})", edge.end, edge.rising, vdd, what)
        charge = -integral(wave.time, wave[f"i(v_{name})"], edge.start, edge.end)
        if not edge.rising:
            charge = -charge
        middle = crossing(wave.time, wave[f"v({name})"], DELAY_LEVEL * vdd, edge.rising, edge.start)
        drawn = drawn_energy(wave, edge, vdd)
        energy = drawn - static_energy(wave, edge, vdd, middle)
    except WaveformError as error:
        raise MeasureError(f"{what}: {error}") from None
    return {"capacitance": charge / vdd, "energy": energy, "drawn": drawn}


def slowest(results, count=1):
    """The count keys of results with the largest delay, slowest first; ties go to the earlier key."""
    if not results:
        raise MeasureError("no side state was measured")
    for key, values in results.items():
        if not math.isfinite(values["delay"]):
            raise MeasureError(f"side state {key} has no finite delay")
    order = sorted(results, key=lambda key: (-results[key]["delay"], key))
    return order[:count]
