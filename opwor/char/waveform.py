"""Waveforms written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, time, columns, source="waveform"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name.lower(): np.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = source

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.source}: no vector {name}") from None

    def value(self, name, at):
        return float(np.interp(at, self.time, self[name]))


def read(path, names, stop):
    """Read a wrdata file with one time column, and check it covers the run."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing: the transient did not finish")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path} holds {len(lines)} lines, too few for a waveform")

    # check the header
    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in names]
    if [word.lower() for word in header] != wanted:
        raise WaveformError(f"{path}: header {header} is not {wanted}")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(wanted):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where {len(wanted)} were expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)

    # check time runs forward to the stop
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {time[-1]:.4g} s, before the stop at {stop:.4g} s")
    return Waveform(time, {name: data[:, index + 1] for index, name in enumerate(names)}, str(path))


def crossing(time, values, level, rising, start=None):
    """First time at or after start where values cross level in the given direction."""
    time = np.asarray(time)
    values = np.asarray(values)
    before, after = values[:-1], values[1:]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]

    # interpolate each crossing, keep the first from start on
    for index in hits:
        share = (level - before[index]) / (after[index] - before[index])
        found = time[index] + share * (time[index + 1] - time[index])
        if start is None or found >= start:
            return float(found)
    sense = "rise" if rising else "fall"
    origin = 0.0 if start is None else start
    raise WaveformError(f"no {sense} through {level:.4g} V after {origin:.4g} s")


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, with the ends interpolated."""
    if not start < stop:
        raise WaveformError(f"integral from {start:.4g} s to {stop:.4g} s is empty")
    time = np.asarray(time)
    values = np.asarray(values)

    # allow for the rounding of the last printed time
    if time[-1] < stop <= time[-1] * (1 + 1e-6):
        stop = float(time[-1])
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"integral from {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)
