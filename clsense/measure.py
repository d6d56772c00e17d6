"""Threshold crossings, delays and slews on sampled waveforms.

The characteriser reads the waveforms that ngspice writes with wrdata and
measures them here, so that every figure of the Liberty files comes from code
that the unit tests can feed with synthetic waveforms. Crossings are found by
linear interpolation between samples, as ngspice's own measure does.
"""

import math
from pathlib import Path


class MeasureError(Exception):
    pass


class Waveforms:
    """Columns of one wrdata file, named by its header line."""

    def __init__(self, names, columns, source):
        self.names = names
        self.columns = columns
        self.source = source

    def __getitem__(self, name):
        try:
            return self.columns[self.names.index(name)]
        except ValueError:
            raise MeasureError(f"{self.source}: no column {name!r} (has {', '.join(self.names)})") from None

    @property
    def time(self):
        return self.columns[0]


def read_wrdata(path, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    # with wr_singlescale and wr_vecnames the first line names the scale column and every vector
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise MeasureError(f"{path}: header {lines[0]!r} does not start with {scale}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable values {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: {scale} does not increase")
    return Waveforms(names, columns, str(path))


def crossing(times, values, level, rising, start=None):
    """Time at which values first cross level in the given direction at or after start."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs two or more samples, as many times as values")
    begin = times[0] if start is None else start
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < begin:
            continue
        v0, v1 = values[index - 1], values[index]
        if rising and not (v0 < level <= v1):
            continue
        if not rising and not (v0 > level >= v1):
            continue
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= begin:
            return moment
    direction = "rise through" if rising else "fall through"
    raise MeasureError(f"the waveform does not {direction} {level:.4g} after {begin:.4g} s")


def delay(times, stimulus, response, vdd, stimulus_rising, response_rising, start, threshold=0.5):
    """Delay from the stimulus to the response, both at threshold times vdd."""
    level = threshold * vdd
    cause = crossing(times, stimulus, level, stimulus_rising, start)
    effect = crossing(times, response, level, response_rising, start)
    return effect - cause


def transition(times, values, vdd, rising, start, lower=0.2, upper=0.8, least_points=0):
    """Time between the lower and upper thresholds of one edge, which must hold least_points samples."""
    first, second = (lower, upper) if rising else (upper, lower)
    begin = crossing(times, values, first * vdd, rising, start)
    end = crossing(times, values, second * vdd, rising, begin)
    points = sum(1 for moment in times if begin <= moment <= end)
    if points < least_points:
        raise MeasureError(f"the edge at {begin:.4g} s holds {points} samples, fewer than {least_points}")
    return end - begin


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= moment:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return values[-1]


def settled(times, values, target, tolerance, moment):
    """Fails unless the waveform lies within tolerance of target at moment."""
    level = value_at(times, values, moment)
    if abs(level - target) > tolerance:
        raise MeasureError(f"the waveform is at {level:.4g} at {moment:.4g} s, "
                           f"not within {tolerance:.3g} of {target:.4g}")
    return level
