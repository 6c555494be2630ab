"""Worst voltage across a device's terminals over a window."""

import numpy as np

from measure.waves import MeasureError, window


def worst(columns, start, stop):
    """Highest value of any column but time within [start, stop], with that column's name"""
    time = columns["time"]
    names = [name for name in columns if name != "time"]
    if not names:
        raise MeasureError("no voltage columns beside time")
    points = window(time, start, stop)
    if points.stop - points.start < 1:
        raise MeasureError(f"no point within {start * 1e9:g} to {stop * 1e9:g} ns")
    peaks = {name: float(np.max(columns[name][points])) for name in names}
    name = max(peaks, key=peaks.get)
    return peaks[name], name
