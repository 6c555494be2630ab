"""Waveform files from ngspice's wrdata, and integrals over their points."""

import numpy as np

MIN_ROWS = 2


class MeasureError(Exception):
    """A figure that cannot be measured from the waveforms at hand"""


def read(path, names=None, scale="time"):
    """Columns of a wrdata file by name, with its scale (time or frequency) first, or every column if names is None"""
    try:
        with open(path) as file:
            lines = [(number, line.split()) for number, line in enumerate(file, start=1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # Header
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0][1]
    rows = lines[1:]
    if header[0] != scale:
        raise MeasureError(f"{path} does not begin with a {scale} column")
    if len(set(header)) < len(header):
        raise MeasureError(f"{path} repeats a column name")
    wanted = header if names is None else [scale, *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path} has {len(rows)} rows of data")

    # Numbers
    data = np.empty((len(rows), len(header)))
    for index, (number, row) in enumerate(rows):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} entries for {len(header)} columns")
        try:
            data[index] = row
        except ValueError:
            raise MeasureError(f"{path} line {number} has a non-numeric entry") from None
    garbled = ~np.isfinite(data)
    if garbled.any():
        index, column = np.argwhere(garbled)[0]
        raise MeasureError(f"{path} line {rows[index][0]} has {data[index, column]} in {header[column]}")
    # A repeated time usually means that wrdata printed two close points with its
    # default 9 digits, which numdgt=15 in the deck avoids.
    backwards = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if backwards.size:
        raise MeasureError(f"{path} line {rows[backwards[0] + 1][0]}: {scale} does not increase")

    return {name: data[:, header.index(name)] for name in wanted}


def window(time, start, stop):
    """Slice of the points inside [start, stop], which the record must cover"""
    if not stop > start:
        raise MeasureError(f"empty window from {start * 1e9:g} to {stop * 1e9:g} ns")

    # Slack for printed rounding
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"record from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns"
            f" does not cover {start * 1e9:g} to {stop * 1e9:g} ns"
        )
    return slice(np.searchsorted(time, start), np.searchsorted(time, stop, side="right"))


def step_weights(time):
    """Trapezoid weight of every point, half of the time step on either side"""
    steps = np.diff(time) / 2
    return np.concatenate(([0.0], steps)) + np.concatenate((steps, [0.0]))


def integral(time, values, points):
    """Integral of the linearly interpolated waveform from the first point to each of the points"""
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    between = np.interp(points, time, values)
    return running[index] + (points - time[index]) * (values[index] + between) / 2


def mean(time, values, start, stop):
    """Time average over [start, stop]"""
    window(time, start, stop)
    return float(np.diff(integral(time, values, np.array([start, stop])))[0] / (stop - start))


def period_average(time, values, period):
    """Sliding average over one period, centred on every point that has a whole period around it"""
    if time[-1] - time[0] <= period:
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:g} ns is shorter than one averaging period")
    keep = (time >= time[0] + period / 2) & (time <= time[-1] - period / 2)
    centre = time[keep]
    upper = integral(time, values, centre + period / 2)
    lower = integral(time, values, centre - period / 2)
    return centre, (upper - lower) / period
