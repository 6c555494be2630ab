import numpy as np
import pytest

from measure import units
from measure.waves import MeasureError

TONE = 100e6


def unit(g1, g2, g3, g5, capacitance=0.3e-12, amplitude=50e-3, phase=0.4):
    """Input tone and the current of a memoryless fifth-order unit with a linear capacitance to its input"""
    time = np.sort(np.random.default_rng(5).uniform(0, 400e-9, 200_000))
    time = np.unique(np.concatenate([[0.0, 400e-9], time]))
    v = amplitude * np.sin(2 * np.pi * TONE * time + phase)
    dv = amplitude * 2 * np.pi * TONE * np.cos(2 * np.pi * TONE * time + phase)
    current = 1e-3 + g1 * v + g2 * v**2 + g3 * v**3 + g5 * v**5 + capacitance * dv
    return time, v, current


@pytest.mark.parametrize("g3", [0.08, -0.05])
def test_coefficients(g3):
    time, v, current = unit(-15e-3, 0.1, g3, 20.0)
    found = units.coefficients(time, v, current, TONE, 300e-9, 400e-9)
    assert found.g1 == pytest.approx(-15e-3, rel=1e-6)
    assert found.g3 == pytest.approx(g3, rel=1e-5)


def test_amplitude_does_not_matter():
    for amplitude in (20e-3, 80e-3):
        time, v, current = unit(-15e-3, 0.1, 0.08, 20.0, amplitude=amplitude)
        found = units.coefficients(time, v, current, TONE, 300e-9, 400e-9)
        assert found.g3 == pytest.approx(0.08, rel=1e-5)


def test_ratio():
    assert units.ratio(-14e-3, -16e-3, "g1") == pytest.approx(0.875)
    assert units.ratio(0.02, -0.04, "g3") == pytest.approx(-0.5)
    with pytest.raises(MeasureError, match="g3 of the LNA unit is zero"):
        units.ratio(0.02, 0.0, "g3")


def test_no_tone():
    time, v, current = unit(-15e-3, 0.1, 0.08, 20.0)
    with pytest.raises(MeasureError, match="no tone"):
        units.coefficients(time, np.zeros_like(v), current, TONE, 300e-9, 400e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        units.coefficients(time, v, current, TONE, 300e-9, 500e-9)


def test_settling_level():
    # The unit's output level settles by 4 uA over the read periods, a hundred times the third harmonic.
    time, v, current = unit(-15e-3, 0.1, 0.08, 20.0)
    settling = 4e-6 * (time - 300e-9) / 100e-9
    found = units.coefficients(time, v, current + settling, TONE, 300e-9, 400e-9)
    assert found.g3 == pytest.approx(0.08, rel=1e-5)
