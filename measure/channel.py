"""The closed channel as a first-order loop with a turned loop gain, fitted to its in-channel gains."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from measure.waves import MeasureError

# least number of tones on each side of the LO
MIN_SIDE = 2
HALF_POWER_DB = 10 * np.log10(2)


class Fit(NamedTuple):
    """Closed-loop gain A0 in dB, loop gain T0, turn of the loop in degrees and the fit's rms error in dB"""

    gain_db: float
    loop_gain: float
    turn_deg: float
    rms_db: float


def model_db(offset, gain_db, loop_gain, turn_deg, zero):
    """Gain in dB at signed offsets from the LO of A0 / |1 + T0 exp(j phi) H|, H a first-order high-pass at zero"""
    x = 1j * np.asarray(offset, float) / zero
    loop = loop_gain * np.exp(1j * np.radians(turn_deg)) * x / (1 + x)
    return gain_db - 20 * np.log10(np.abs(1 + loop))


def fit(offsets, gains_db, zero, max_rms_db):
    """Fit of the model to gains in dB at signed offsets in Hz, with the high-pass zero held at its design value"""
    offsets, gains_db = np.asarray(offsets, float), np.asarray(gains_db, float)
    if offsets.shape != gains_db.shape or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(gains_db))):
        raise MeasureError("the channel fit needs one finite gain for each offset")
    if len(set(offsets)) < offsets.size:
        raise MeasureError("the channel fit has two gains at one offset")
    if np.count_nonzero(offsets < 0) < MIN_SIDE or np.count_nonzero(offsets > 0) < MIN_SIDE:
        raise MeasureError(f"the channel fit needs {MIN_SIDE} tones or more on each side of the LO")
    if not zero > 0:
        raise MeasureError(f"the high-pass zero of {zero} Hz is not positive")

    def residual(parameters):
        gain_db, log_loop, turn_deg = parameters
        return model_db(offsets, gain_db, np.exp(log_loop), turn_deg, zero) - gains_db

    # Starts over the turn and the loop gain, because the error has a local minimum at
    # the mirrored turn when the channel is nearly symmetric.
    best = None
    for turn_deg in np.arange(-75, 76, 15):
        for loop_gain in (3, 10, 30):
            start = [np.max(gains_db), np.log(loop_gain), turn_deg]
            result = least_squares(residual, start, bounds=([-np.inf, np.log(0.1), -90], [np.inf, np.log(1e3), 90]),
                                   xtol=1e-12, ftol=1e-12, gtol=1e-12)
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise MeasureError("the channel fit does not converge")
    gain_db, log_loop, turn_deg = best.x
    rms_db = float(np.sqrt(np.mean(best.fun**2)))
    if not rms_db <= max_rms_db:
        raise MeasureError(f"the channel fit leaves {rms_db:.3f} dB rms, above the {max_rms_db:g} dB allowed")
    if best.active_mask[1] != 0 or best.active_mask[2] != 0:
        raise MeasureError("the channel fit ends at a bound of the loop gain or of the turn")
    return Fit(float(gain_db), float(np.exp(log_loop)), float(turn_deg), rms_db)


def pole(result, zero):
    """Complex rate s of the fitted channel's transient exp(s t), at baseband, in 1/s"""
    return -2 * np.pi * zero / (1 + result.loop_gain * np.exp(1j * np.radians(result.turn_deg)))


def edges(result, zero, span):
    """Offsets in Hz, both as positive numbers, at which the fitted channel lies at half the power of its
    peak, below and above the LO. The search runs over signed offsets within span of the LO."""
    offset = np.linspace(-span, span, 200_001)
    gain = model_db(offset, result.gain_db, result.loop_gain, result.turn_deg, zero)
    peak = int(np.argmax(gain))
    if peak in (0, offset.size - 1):
        raise MeasureError(f"the fitted channel has no peak within {span / 1e6:g} MHz of the LO")
    level = gain[peak] - HALF_POWER_DB
    lower = np.flatnonzero(gain[:peak] < level)
    upper = np.flatnonzero(gain[peak:] < level)
    if lower.size == 0 or upper.size == 0:
        raise MeasureError(f"the fitted channel does not fall 3 dB below its peak within {span / 1e6:g} MHz of the LO")
    low, high = lower[-1], peak + upper[0]
    return -_cross(offset, gain, level, low), _cross(offset, gain, level, high - 1)


def _cross(offset, gain, level, index):
    fraction = (level - gain[index]) / (gain[index + 1] - gain[index])
    return float(offset[index] + fraction * (offset[index + 1] - offset[index]))
