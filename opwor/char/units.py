"""Range checks that catch a unit slip."""

import math

# Liberty units: ns, pF, pJ and nW. A figure outside its range is far more
# likely a slip of units (s for ns, fF for pF) than a real value.
RANGES = {
    "time": (1e-3, 50.0),
    "capacitance": (1e-5, 1.0),
    "energy": (0.0, 10.0),
    "leakage": (0.0, 1e6),
}

# An input edge can push charge back into VDD through gate and wiring
# capacitance, so its energy can be negative; leakage only from noise.
NOISE = {"energy": -0.1, "leakage": -1e-2}


class UnitError(Exception):
    pass


def check(value, kind, what):
    low, high = RANGES[kind]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UnitError(f"{what}: {value!r} is not a finite number")
    if kind in ("time",):
        if not abs(value) <= high:
            raise UnitError(f"{what}: {value:.4g} lies outside {high} in magnitude; check the unit (ns)")
        return float(value)
    if kind in NOISE:
        if not NOISE[kind] <= value <= high:
            raise UnitError(f"{what}: {value:.4g} lies outside {NOISE[kind]} to {high}; check the unit")
        return float(value)
    if not low <= value <= high:
        raise UnitError(f"{what}: {value:.4g} lies outside {low} to {high}; check the unit")
    return float(value)


def internal_energy(value, drawn, what):
    """An input's internal energy, the energy drawn from VDD less the static energy of the states before and after.

    A ratioed cell's static current changes along a slow input ramp, so its internal energy can lie further below
    zero than charge pushed back into VDD explains. The range check therefore judges the energy drawn and the static
    energy taken out, each of which must lie in the energy range."""
    drawn = check(drawn, "energy", f"{what}, drawn from VDD")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UnitError(f"{what}: {value!r} is not a finite number")
    check(drawn - value, "energy", f"{what}, static energy taken out")
    return float(value)


def pin_energy(value, drawn, ratioed, what):
    """An input's internal energy: judged in its parts in a ratioed cell, and as a whole in any other."""
    if ratioed:
        return internal_energy(value, drawn, what)
    return check(value, "energy", what)


def check_shape(rows, what, shape=None):
    """Refuse a table that is empty, not a list of rows, ragged, or of another shape than asked."""
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and row for row in rows):
        raise UnitError(f"{what}: the table is empty or not a list of rows")
    if shape is not None and (len(rows), len(rows[0])) != tuple(shape) or len({len(row) for row in rows}) != 1:
        sizes = [len(row) for row in rows]
        raise UnitError(f"{what}: rows of {sizes} values do not fill a {shape[0] if shape else '?'} by "
                        f"{shape[1] if shape else '?'} table")
    return rows


def check_table(rows, kind, what, shape=None, clamped=False):
    check_shape(rows, what, shape)
    flat = [value for row in rows for value in row]
    for value in flat:
        check(value, kind, what)

    # a table of times must reach a size that only ns give, unless clamped to zero
    if kind == "time" and not clamped and max(abs(value) for value in flat) < RANGES["time"][0]:
        raise UnitError(f"{what}: the largest value is {max(abs(v) for v in flat):.4g}; check the unit (ns)")
    return rows
