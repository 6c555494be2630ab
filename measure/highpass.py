"""Share and zero of the clocked feedback high-pass, from the RF current of the up quad."""

import numpy as np

from measure import tones
from measure.waves import MeasureError

# 25% four-phase conversion of one quad, from the fundamental of its switching
A_MIX = np.sqrt(2) / np.pi


def response(time, current, offsets, amplitude, lo_frequency, start, stop):
    """Feedback response H at each offset, from the differential RF current (rf_p less rf_n) that a
    differential test current of the given amplitude at that offset drives through the up quad"""
    carriers = [lo_frequency + sign * offset for offset in offsets for sign in (-1, 1)]
    phasors = tones.fit_carriers(time, current, carriers, start, stop)

    # A baseband current i on the I pair gives 2 A_MIX H i on each RF side, so each sideband
    # of rf_p less rf_n carries 2 A_MIX |H| i.
    responses = []
    for index, offset in enumerate(offsets):
        lower, upper = abs(phasors[2 * index]), abs(phasors[2 * index + 1])
        if not min(lower, upper) > 0.5 * max(lower, upper):
            raise MeasureError(f"the sidebands at {offset / 1e6:g} MHz differ by more than a factor of 2")
        responses.append((lower + upper) / 2 / (2 * A_MIX * amplitude))
    return responses


def first_order(offsets, responses):
    """Share s and zero f_z of |H| = s (f / f_z) / sqrt(1 + (f / f_z)^2), from two offsets"""
    if len(offsets) != 2 or len(responses) != 2:
        raise MeasureError("the high-pass needs exactly two offsets")
    (low, high), (h_low, h_high) = offsets, responses
    if not 0 < low < high:
        raise MeasureError("the offsets must be positive and rising")

    # |H(high)| / |H(low)| = (high / low) sqrt((f_z^2 + low^2) / (f_z^2 + high^2)) gives the
    # square of the zero from the ratio of the two responses.
    ratio = h_high / h_low
    if not 1 < ratio < high / low:
        raise MeasureError(f"a response ratio of {ratio:.3g} fits no first-order high-pass")
    square = low**2 * high**2 * (ratio**2 - 1) / (high**2 - ratio**2 * low**2)
    zero = np.sqrt(square)
    share = h_high * np.sqrt(1 + square / high**2)
    return share, zero
