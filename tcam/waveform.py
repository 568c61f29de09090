# ----------------------------------------------------------------------------
# waveform.py: crossings, delays, window maxima and supply power
# ----------------------------------------------------------------------------
"""Measurements on sampled transient waveforms.

Every function takes time and value arrays of equal length, strictly
increasing time, and raises MeasurementError instead of returning a
default when the asked-for event is not in the record.
"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform lacks the event or the data that a measurement needs."""


# ----------------------------------------------------------------------------
# input
# ----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by lower-case vector name, with the
    time axis under 'time'. A missing file, a missing header, a ragged or
    non-numeric row, or a missing requested vector raises MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: first column is not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    waves = {name: data[:, column] for column, name in enumerate(header)}
    check_time(waves["time"])
    for name in names or []:
        if name.lower() not in waves:
            raise MeasurementError(f"{path}: no vector {name}")
    return waves


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time axis needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time axis is not strictly increasing")
    return time


def _pair(time, value):
    time = check_time(time)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasurementError("time and value differ in length")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("non-finite sample")
    return time, value


# ----------------------------------------------------------------------------
# crossings and delays
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation.

    edge is 'rise', 'fall' or 'both'. A sample exactly at level counts once,
    at the sample where the signal leaves the other side.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, value = _pair(time, value)
    above = value >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in changes:
        rising = above[index + 1]
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


def first_crossing(time, value, level, edge="rise", after=-math.inf, before=math.inf):
    """First crossing within (after, before]; MeasurementError if none."""
    times = crossings(time, value, level, edge)
    inside = times[(times > after) & (times <= before)]
    if len(inside) == 0:
        raise MeasurementError(f"no {edge} crossing of {level:g} between {after:g} and {before:g}")
    return float(inside[0])


def last_crossing(time, value, level, after=-math.inf, before=math.inf):
    """Last crossing either way within (after, before], or None where the
    signal stays on one side."""
    times = crossings(time, value, level, "both")
    inside = times[(times > after) & (times <= before)]
    return float(inside[-1]) if len(inside) else None


def delay(time, start, stop, start_level, stop_level, start_edge="rise", stop_edge="rise",
          after=-math.inf, before=math.inf):
    """Delay from the first start crossing after `after` to the next stop crossing."""
    t_start = first_crossing(time, start, start_level, start_edge, after, before)
    t_stop = first_crossing(time, stop, stop_level, stop_edge, t_start, before)
    return t_stop - t_start


def value_at(time, value, at):
    """Linearly interpolated value at one instant inside the record."""
    time, value = _pair(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:g} lies outside the record")
    return float(np.interp(at, time, value))


# ----------------------------------------------------------------------------
# window statistics
# ----------------------------------------------------------------------------

def _window(time, value, start, stop):
    """Samples over [start, stop], with the ends interpolated into the record."""
    time, value = _pair(time, value)
    if not start < stop:
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} leaves the record")
    keep = (time > start) & (time < stop)
    t = np.concatenate(([start], time[keep], [stop]))
    v = np.concatenate((np.interp([start], time, value), value[keep], np.interp([stop], time, value)))
    return t, v


def window_max(time, value, start, stop):
    """Largest value over [start, stop], the window's ends interpolated."""
    return float(_window(time, value, start, stop)[1].max())


def excursion(time, value, windows):
    """Largest move either way from the value at each window's start, over (start, stop) windows."""
    if not windows:
        raise MeasurementError("no window to measure an excursion over")
    worst = 0.0
    for start, stop in windows:
        settled = value_at(time, value, start)
        inside = _window(time, value, start, stop)[1]
        worst = max(worst, float(inside.max()) - settled, settled - float(inside.min()))
    return worst


def average(time, value, start, stop):
    """Time average over [start, stop] by the trapezoidal rule."""
    t, v = _window(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def supply_power(time, branch_current, volts, start, stop):
    """Average power that a supply delivers, from its ngspice branch current.

    ngspice's branch current flows into the source's positive terminal, so a
    supply that delivers power shows a negative current: P = -V * mean(i).
    """
    return -volts * average(time, branch_current, start, stop)
