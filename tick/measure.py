"""Waveform measurements for the whole-timer benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, whose first
    column is the scale (time, or frequency for a spectrum)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no '{scale}' header")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    return _columns(path, header, data, names, scale)


def _columns(path, header, data, names, scale="time"):
    """The scale column and the named ones of a table whose first column is the scale."""
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    lowered = [name.lower() for name in header]
    columns = {scale: data[:, 0]}
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, lowered.index(name.lower())]
    if np.any(np.diff(columns[scale]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return columns


def read_raw(path, names, partial=False):
    """Columns of an ngspice binary rawfile that holds one real transient plot.

    With partial, the file may end inside a point, as it does while ngspice is still writing it or
    after the run was stopped; that point is dropped.
    """
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    lines = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in lines:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    if fields.get("flags") != "real":
        raise MeasureError(f"{path}: not a real plot")
    try:
        count = int(fields["no. variables"])
        points = int(fields.get("no. points", "0"))
        start = [line.strip().lower() for line in lines].index("variables:") + 1
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: unparsed header") from error
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(words) < 2 for words in variables):
        raise MeasureError(f"{path}: {len(variables)} of {count} variables listed")
    header = [words[1].lower() for words in variables]
    if header[0] != "time":
        raise MeasureError(f"{path}: the first variable is not time")

    values = np.frombuffer(blob, dtype="<f8", count=(len(blob) - marker - 8) // 8, offset=marker + 8)
    whole = values.size // count
    if not partial and (values.size != whole * count or (points and points != whole)):
        raise MeasureError(f"{path}: {values.size} values for {points} points of {count} variables")
    data = values[:whole * count].reshape(whole, count)
    if whole < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return _columns(path, header, data, names)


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


def first_settled_period(ticks, clocks, after, tolerance_pct, per_tick=4):
    """The first whole tick period that starts after `after` and whose ring periods agree within
    tolerance_pct of their mean, with the tick rise that starts it; None if none has settled yet.

    The ring periods of a tick period are those that end at the clock rises after its first tick rise,
    up to and including its second. Any other count than per_tick fails.
    """
    ticks = np.asarray(ticks, dtype=float)
    clocks = np.asarray(clocks, dtype=float)
    if np.any(np.diff(ticks) <= 0) or np.any(np.diff(clocks) <= 0):
        raise MeasureError("edges are not in time order")
    ticks = ticks[ticks > after]
    for start, end in zip(ticks[:-1], ticks[1:]):
        ends = np.nonzero((clocks > start) & (clocks <= end))[0]
        if ends.size != per_tick:
            raise MeasureError(f"{ends.size} clock rises in the tick period from {start:g} s, not {per_tick}")
        if ends[0] == 0:
            raise MeasureError(f"no clock rise before the tick period from {start:g} s")
        ring = clocks[ends] - clocks[ends - 1]
        if 100.0 * (ring.max() - ring.min()) / ring.mean() <= tolerance_pct:
            return float(end - start), float(start)
    return None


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
