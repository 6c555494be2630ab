"""Transconductance coefficients of a unit from its harmonics under one input tone."""

from typing import NamedTuple

import numpy as np

from measure.tones import fit_carriers
from measure.waves import MeasureError


class Coefficients(NamedTuple):
    """g1 in A/V and g3 in A/V^3 of i = g1 v + g2 v^2 + g3 v^3 + ..., read at the input pin"""

    g1: float
    g3: float


def coefficients(time, voltage, current, frequency, start, stop):
    """Odd coefficients of a memoryless polynomial up to the fifth order, from the in-phase parts of the
    first, third and fifth harmonics of the current under the voltage tone"""
    # A drift beside the harmonics takes the unit's output level settling from the tone's
    # rectified current, which over a few periods leaks into the third harmonic otherwise.
    drive = fit_carriers(time, voltage, [frequency], start, stop, drift=True)[0]
    amplitude = abs(drive)
    if not amplitude > 0:
        raise MeasureError("the input carries no tone")
    phasors = fit_carriers(time, current, [k * frequency for k in range(1, 6)], start, stop, drift=True)

    # In phase with the drive's own harmonic, which leaves out the currents of the capacitances.
    first, _, third, _, fifth = (
        (phasor * np.exp(-1j * k * np.angle(drive))).real for k, phasor in enumerate(phasors, start=1)
    )

    # cos^3 = (3 cos + cos 3x) / 4 and cos^5 = (10 cos + 5 cos 3x + cos 5x) / 16
    g5 = 16 * fifth / amplitude**5
    g3 = 4 * (third - 5 * g5 * amplitude**5 / 16) / amplitude**3
    g1 = (first - 3 * g3 * amplitude**3 / 4 - 10 * g5 * amplitude**5 / 16) / amplitude
    return Coefficients(float(g1), float(g3))


def ratio(numerator, denominator, name):
    """numerator / denominator, failing where the denominator is zero"""
    if denominator == 0:
        raise MeasureError(f"the {name} of the LNA unit is zero")
    return numerator / denominator
