"""Waveform measurements shared by the post-processing scripts."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def load_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names on the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    waves = {name: data[:, i] for i, name in enumerate(header)}
    time = waves.pop(header[0])
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, waves


def load_pairs(path):
    """Name and number on each line of a run's small record file."""
    pairs = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        pairs[parts[0]] = float(parts[1])
    return pairs


def wave(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise MeasureError(f"no vector {name} among {sorted(waves)}") from None


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, values))


def crossings(time, values, level, direction=0, start=None, stop=None):
    """Times where values pass level; direction +1 rising, -1 falling, 0 both."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        rising = not above[i]
        if direction and (rising != (direction > 0)):
            continue
        t0, t1, v0, v1 = time[i], time[i + 1], values[i], values[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if (start is None or t >= start) and (stop is None or t <= stop):
            found.append(float(t))
    return found


def first_crossing(time, values, level, direction, start, stop):
    found = crossings(time, values, level, direction, start, stop)
    return found[0] if found else math.nan


def average(time, values, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"average window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.trapezoid(v, t) / (stop - start))


def largest_departure(time, values, reference, start, stop, direction):
    """Largest signed departure of values from reference, positive above for direction +1, below for -1."""
    if direction not in (+1, -1):
        raise MeasureError(f"direction {direction!r} is not +1 or -1")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    departure = list(direction * (values[inside] - reference[inside]))
    for t in (start, stop):
        departure.append(direction * (value_at(time, values, t) - value_at(time, reference, t)))
    return float(max(departure))


def logic_level(value, supply):
    """1 above 80% of the supply, 0 below 20%, None between."""
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    return None


def print_figures(lines, result):
    """A run's report lines, then each figure as name = value for the sign-off command."""
    for line in lines:
        print(line)
    for name, value in result.items():
        if isinstance(value, float) and math.isinf(value):
            value = math.nan
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
