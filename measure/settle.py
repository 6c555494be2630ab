"""Start-up settling time and mean supply current."""

import numpy as np

from measure.waves import MeasureError, mean, period_average

SUPPLY = "vdd"


def supply_current(time, current, start, stop, lo_frequency):
    """Magnitude of the mean current over a window of whole LO periods, in A"""
    periods = (stop - start) * lo_frequency
    if abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"current window holds {periods:.3f} LO periods, not a whole number")
    return abs(mean(time, current, start, stop))


def settling_time(columns, lo_period, final_span=100e-9, tolerance=20e-3):
    """Time from vdd at 90% to the last node settling within the tolerance, in s"""
    time = columns["time"]
    nodes = {name: values for name, values in columns.items() if name != "time"}
    if SUPPLY not in nodes:
        raise MeasureError(f"no {SUPPLY} column")
    if len(nodes) < 2:
        raise MeasureError(f"no bias node beside {SUPPLY}")
    final_start = time[-1] - final_span

    # Supply at 90%
    centre, supply = period_average(time, nodes[SUPPLY], lo_period)
    supply_up = _first_rise(centre, supply, 0.9 * mean(time, nodes[SUPPLY], final_start, time[-1]))

    # Last node settled
    settled = []
    for name, values in nodes.items():
        final = mean(time, values, final_start, time[-1])
        centre, average = period_average(time, values, lo_period)
        settled.append(_last_exit(centre, average - final, tolerance, final_start, name))
    return max(settled) - supply_up


def _last_exit(time, deviation, tolerance, final_start, name):
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return time[0]

    # A node still outside the band within the final-value span has no final value,
    # so it fails here rather than giving a settling time near the end of the record.
    last = outside[-1]
    if time[last] >= final_start:
        raise MeasureError(f"{name} does not settle within {tolerance * 1e3:g} mV by the end of the record")

    edge = np.sign(deviation[last]) * tolerance
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def _first_rise(time, values, level):
    if level <= 0:
        raise MeasureError(f"{SUPPLY} has no positive final value")
    above = np.flatnonzero(values >= level)
    first = above[0]
    if first == 0:
        return time[0]
    fraction = (level - values[first - 1]) / (values[first] - values[first - 1])
    return time[first - 1] + fraction * (time[first] - time[first - 1])
