"""Loop gain by Middlebrook's method, and its crossover, margins and poles."""

from typing import NamedTuple

import numpy as np

from measure.waves import MeasureError


class Crossover(NamedTuple):
    """Unity-gain crossing of a loop, frequency in Hz and phase margin in degrees"""

    frequency: float
    margin: float


def middlebrook(tv, ti):
    """Loop gain from the voltage and current return ratios, each taken as minus return over injected"""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("the voltage and current return ratios cancel, so the loop gain is undefined")
    return (tv * ti - 1) / denominator


def phase_deg(frequency, loop):
    """Phase of the loop gain in degrees, continuous from the lowest frequency, where it lies within 90 degrees of 0"""
    _check(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"the loop phase is {phase[0]:.0f} degrees at the lowest frequency, so the feedback is not negative there"
        )
    return phase


def crossovers(frequency, loop):
    """Every unity-gain crossing with its phase margin, in order of frequency"""
    phase = phase_deg(frequency, loop)
    level = np.log(np.abs(loop))
    if level[0] <= 0:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    above = level > 0
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        at = _where(frequency, level, 0.0, index)
        found.append(Crossover(at, 180 + _interpolate(frequency, phase, at, index)))
    if not found:
        raise MeasureError(f"the loop gain does not fall to 1 below {frequency[-1] / 1e6:g} MHz")
    return found


def worst_crossover(frequency, loop):
    """The unity-gain crossing with the least phase margin"""
    return min(crossovers(frequency, loop), key=lambda crossing: crossing.margin)


def gain_margin_db(frequency, loop):
    """Gain margin at the first -180 degree crossing of the phase, or None where the phase stays above it"""
    phase = phase_deg(frequency, loop)
    below = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    if below.size == 0:
        return None
    index = below[0]
    at = _where(frequency, phase, -180.0, index)
    return -20 * _interpolate(frequency, np.log10(np.abs(loop)), at, index)


def poles(frequency, loop):
    """Dominant pole, where the gain falls 3 dB below its low-frequency value, and the next pole, where the
    phase falls 45 degrees below that of the dominant pole alone; both in Hz"""
    phase = phase_deg(frequency, loop)
    level = np.log(np.abs(loop) / np.abs(loop[0]))
    dominant = _first(frequency, level, np.log(np.sqrt(0.5)), "the loop gain does not fall by 3 dB")
    excess = phase + np.degrees(np.arctan(frequency / dominant))
    following = _first(frequency, excess, -45.0, "the phase does not fall 45 degrees below a single pole")
    return dominant, following


def _check(frequency, loop):
    frequency, loop = np.asarray(frequency), np.asarray(loop)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise MeasureError("the loop gain needs two points or more, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies are not positive and increasing")


def _first(frequency, values, level, failure):
    below = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if values[0] <= level or below.size == 0:
        raise MeasureError(f"{failure} within {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz")
    return _where(frequency, values, level, below[0])


def _where(frequency, values, level, index):
    """Frequency at which values, linear in log frequency between points index and index + 1, reach level"""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    return float(np.exp(low + fraction * (high - low)))


def _interpolate(frequency, values, at, index):
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    fraction = (np.log(at) - low) / (high - low)
    return float(values[index] + fraction * (values[index + 1] - values[index]))
