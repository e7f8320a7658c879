"""Waveform measurements for the whole-timer benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    columns = {"time": data[:, 0]}
    lowered = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, lowered.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level on a rising or falling edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need equal length of at least 2")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_period(edges, start, stop):
    """Mean spacing of the edges that fall between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges between {start:g} and {stop:g} s")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def settled_period(edges, after, tolerance_pct):
    """The last whole period of the edges after `after`, once the one before it agrees within
    tolerance_pct; None while the two still differ by more (the run was too short to settle)."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > after]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges after {after:g} s; two whole periods need three")
    last, before = edges[-1] - edges[-2], edges[-2] - edges[-3]
    if not (last > 0 and before > 0):
        raise MeasureError("edges are not in time order")
    if abs(100.0 * (last / before - 1.0)) > tolerance_pct:
        return None
    return float(last)


def first_and_last_period(edges, start, stop):
    """The first and the last whole period of the edges that lie between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges between {start:g} and {stop:g} s; two periods need three")
    periods = np.diff(inside)
    if not np.all(periods > 0):
        raise MeasureError("edges are not in time order")
    return float(periods[0]), float(periods[-1])


def change_between(time, value, start, stop):
    """Change of value from start to stop, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need equal length of at least 2")
    if not stop > start:
        raise MeasureError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{start:g} to {stop:g} s lies outside the record")
    return float(np.interp(stop, time, value) - np.interp(start, time, value))


def window_average(time, value, start, stop):
    """Time average of value from start to stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start:
        raise MeasureError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(samples, grid) / (stop - start))


def sequenced_refreshes(time, sample, vdd, release):
    """Start and end times of each refresh that the sequencer starts by itself.

    sample is high through reset and the tracking after it, so only rising edges after the release
    of reset mark sequenced refreshes.
    """
    rises = crossings(time, sample, vdd / 2, "rise")
    rises = rises[rises > release]
    falls = crossings(time, sample, vdd / 2, "fall")
    refreshes = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else math.nan
        refreshes.append((float(rise), float(end)))
    return refreshes


def error_pct(period, target):
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"period {period!r} is not a positive number")
    return 100.0 * (period / target - 1.0)


def largest_deviation_pct(periods, reference):
    """Largest magnitude of deviation from reference, in percent, and the key where it lies."""
    if not periods:
        raise MeasureError("no periods")
    worst_key, worst = None, -1.0
    for key, period in periods.items():
        deviation = abs(error_pct(period, reference))
        if deviation > worst:
            worst_key, worst = key, deviation
    return worst, worst_key
