"""Overshoot of a loop's step response that creeps slowly to its final value."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize_scalar

from measure.waves import MeasureError, mean, period_average, step_weights


class Readings(NamedTuple):
    """Overshoot in percent, read on the fast part and on the whole response"""

    fast: float
    raw: float


def overshoot(time, response, step_time, lo_period, **settings):
    """Larger of the two overshoot readings, in percent"""
    return max(readings(time, response, step_time, lo_period, **settings))


def readings(time, response, step_time, lo_period, fit_delay=20e-9, min_record=600e-9, baseline_span=50e-9,
             fast_delay=15e-9, fast_span=30e-9):
    """Overshoot of the fast part over its own plateau, and of the response over its final value"""
    # Record and baseline
    if time[-1] - step_time < min_record * (1 - 1e-6):
        raise MeasureError(
            f"record ends {(time[-1] - step_time) * 1e9:g} ns after the step,"
            f" {min_record * 1e9:g} ns are needed for a final value"
        )
    baseline = mean(time, response, step_time - baseline_span, step_time)
    centre, average = period_average(time, response, lo_period)
    after = centre >= step_time
    t, y = centre[after], average[after]

    # Creep over the whole record, for the final value
    final, creep, time_constant = _fit_creep(t, y, step_time, fit_delay)

    # Fast part against the creep fitted just after it
    # The receiver's creep holds more than one time constant, so one exponential fitted over
    # the whole record and taken back to the step misses the plateau by a few percent of the
    # final value, which is as large as the plateau itself. A fit over fast_span after
    # fast_delay takes the creep back over fast_delay alone.
    near = t <= step_time + fast_delay + fast_span
    near_final, near_creep, near_constant = _fit_creep(t[near], y[near], step_time, fast_delay)
    fast = y[near] - near_creep * (np.exp(-(t[near] - step_time) / near_constant) - 1)
    result = Readings(_peak_over(fast, near_final + near_creep, baseline), _peak_over(y, final, baseline))

    # Final value reached
    if abs(creep) * np.exp(-(t[-1] - step_time) / time_constant) > 0.01 * abs(final - baseline):
        raise MeasureError(
            f"creep with a {time_constant * 1e9:.0f} ns time constant has not settled"
            f" by the end of the record, so there is no final value"
        )
    return result


def settled_angle(time, reference, other, step_time, lo_period, fit_delay=20e-9, min_record=600e-9,
                  baseline_span=50e-9):
    """Angle in degrees of the settled change of other against the settled change of reference,
    positive where other moves with reference turned by +90 degrees"""
    changes = []
    for values in (reference, other):
        if time[-1] - step_time < min_record * (1 - 1e-6):
            raise MeasureError(
                f"record ends {(time[-1] - step_time) * 1e9:g} ns after the step,"
                f" {min_record * 1e9:g} ns are needed for a final value"
            )
        baseline = mean(time, values, step_time - baseline_span, step_time)
        centre, average = period_average(time, values, lo_period)
        after = centre >= step_time
        final, creep, time_constant = _fit_creep(centre[after], average[after], step_time, fit_delay)
        changes.append((final - baseline, creep * np.exp(-(centre[-1] - step_time) / time_constant)))
    (moved, left), (moved_other, left_other) = changes

    # Both creeps are held to the reference's change, since the other may barely move.
    if abs(moved) < 1e-6:
        raise MeasureError("the reference response has no step against its baseline")
    for name, remainder in (("reference", left), ("other", left_other)):
        if abs(remainder) > 0.01 * np.hypot(moved, moved_other):
            raise MeasureError(f"the {name} response has not settled by the end of the record")
    return float(np.degrees(np.arctan2(moved_other, moved)))


def _fit_creep(time, values, step_time, fit_delay):
    """final, creep and tau of final + creep exp(-(t - step_time) / tau), fitted from fit_delay after the step"""
    use = time >= step_time + fit_delay
    if fit_delay <= 0 or np.count_nonzero(use) < 4:
        raise MeasureError("no points to fit the creep after the step")
    t, y = time[use], values[use]
    scale = np.sqrt(step_weights(t))

    def solve(log_tau):
        decay = np.exp(-(t - t[0]) / np.exp(log_tau))
        basis = np.column_stack([np.ones_like(t), decay]) * scale[:, None]
        coefficients = np.linalg.lstsq(basis, y * scale, rcond=None)[0]
        return coefficients, np.sum((basis @ coefficients - y * scale) ** 2)

    # A creep faster than the fit delay cannot be told from the loop's own response,
    # so the search over tau starts at the fit delay.
    grid = np.linspace(np.log(fit_delay), np.log(10 * (t[-1] - t[0])), 30)
    best = np.argmin([solve(log_tau)[1] for log_tau in grid])
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    log_tau = minimize_scalar(lambda x: solve(x)[1], bounds=bounds, method="bounded").x

    (final, creep_at_start), _ = solve(log_tau)
    time_constant = np.exp(log_tau)
    return final, creep_at_start * np.exp((t[0] - step_time) / time_constant), time_constant


def _peak_over(values, level, baseline):
    # A step below 1 uV is simulator noise, and one below 1% of the largest
    # excursion leaves the percentage meaningless.
    step = level - baseline
    if abs(step) < max(1e-6, 0.01 * np.max(np.abs(values - baseline))):
        raise MeasureError("the response has no step against its baseline")
    return 100 * max(0.0, np.max(np.sign(step) * (values - level))) / abs(step)
