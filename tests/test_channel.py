import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from measure import channel
from measure.waves import MeasureError

ZERO = 30e6
OFFSETS = np.array([1, -1, 2, -2, 3, -3, 4, -4]) * 1e6


def closed_loop_db(offset, gain_db, loop_gain, turn_deg, zero=ZERO):
    """A0 (1 + jx) / (1 + jx (1 + T0 exp(j phi))) with x = offset / zero, written out apart from the module"""
    x = offset / zero
    c = 1 + loop_gain * np.exp(1j * np.radians(turn_deg))
    power = (1 + x**2) / ((1 - x * c.imag) ** 2 + (x * c.real) ** 2)
    return gain_db + 10 * np.log10(power)


def half_power_edges(gain_db, loop_gain, turn_deg, zero=ZERO):
    peak = minimize_scalar(lambda f: -closed_loop_db(f, gain_db, loop_gain, turn_deg, zero),
                           bounds=(-10e6, 10e6), method="bounded", options={"xatol": 1e-3})
    level = closed_loop_db(peak.x, gain_db, loop_gain, turn_deg, zero) - 10 * np.log10(2)
    below = brentq(lambda f: closed_loop_db(f, gain_db, loop_gain, turn_deg, zero) - level, -zero / 2, peak.x)
    above = brentq(lambda f: closed_loop_db(f, gain_db, loop_gain, turn_deg, zero) - level, peak.x, zero / 2)
    return -below, above


def test_model_against_its_closed_form():
    offsets = np.linspace(-10e6, 10e6, 41)
    for turn_deg in (-20, 0, 35):
        expected = closed_loop_db(offsets, 25.0, 13.0, turn_deg)
        assert channel.model_db(offsets, 25.0, 13.0, turn_deg, ZERO) == pytest.approx(expected, abs=1e-9)


def test_symmetric_channel():
    # Unturned, both edges lie at fz / sqrt((1 + T0)^2 - 2).
    gains = closed_loop_db(OFFSETS, 25.0, 13.0, 0.0)
    result = channel.fit(OFFSETS, gains, ZERO, 0.1)
    assert result.gain_db == pytest.approx(25.0, abs=1e-6)
    assert result.loop_gain == pytest.approx(13.0, rel=1e-6)
    assert result.turn_deg == pytest.approx(0.0, abs=1e-6)
    assert result.rms_db < 1e-6
    edge = ZERO / np.sqrt(14.0**2 - 2)
    assert channel.edges(result, ZERO, ZERO / 2) == pytest.approx((edge, edge), rel=1e-4)


# Turned one way the channel leans below the LO, the other way above it.
@pytest.mark.parametrize("turn_deg", [-20.0, 20.0, -45.0])
def test_turned_channel(turn_deg):
    gains = closed_loop_db(OFFSETS, 22.0, 9.0, turn_deg)
    result = channel.fit(OFFSETS, gains, ZERO, 0.1)
    assert result.turn_deg == pytest.approx(turn_deg, abs=1e-4)
    assert result.loop_gain == pytest.approx(9.0, rel=1e-5)
    low, high = channel.edges(result, ZERO, ZERO / 2)
    assert (low, high) == pytest.approx(half_power_edges(22.0, 9.0, turn_deg), rel=1e-4)
    if turn_deg < 0:
        assert low > 1.5 * high
    else:
        assert high > 1.5 * low


def test_gains_in_any_order():
    order = np.random.default_rng(3).permutation(OFFSETS.size)
    gains = closed_loop_db(OFFSETS, 22.0, 9.0, -20.0)
    result = channel.fit(OFFSETS[order], gains[order], ZERO, 0.1)
    assert result.turn_deg == pytest.approx(-20.0, abs=1e-4)


def test_rms_error():
    # 0.03 dB up and down from one offset to the next on both sides, which the fit cannot follow
    ripple = 0.03 * (-1.0) ** np.round(np.abs(OFFSETS) / 1e6)
    gains = closed_loop_db(OFFSETS, 22.0, 9.0, -20.0) + ripple
    result = channel.fit(OFFSETS, gains, ZERO, 0.1)
    assert 0.02 < result.rms_db < 0.035
    assert result.turn_deg == pytest.approx(-20.0, abs=2.0)
    with pytest.raises(MeasureError, match="rms"):
        channel.fit(OFFSETS, gains, ZERO, 0.01)


def test_channel_that_is_no_first_order_loop():
    # A notch at the LO in place of a channel
    gains = 20 + 2 * np.abs(OFFSETS) / 1e6
    with pytest.raises(MeasureError, match="rms|bound|converge"):
        channel.fit(OFFSETS, gains, ZERO, 0.1)


@pytest.mark.parametrize(
    "offsets, gains, message",
    [
        (OFFSETS, [20.0] * 7 + [np.nan], "finite"),
        (OFFSETS, [20.0] * 7, "one finite gain"),
        (OFFSETS[OFFSETS > 0], [20.0] * 4, "each side"),
        (np.array([1, -1, 2, -2]) * 1e6 * [1, 1, 1, 0], [20.0] * 4, "each side"),
        (np.array([1, -1, 2, -2, 2]) * 1e6, [20.0] * 5, "two gains at one offset"),
    ],
)
def test_input_that_cannot_be_fitted(offsets, gains, message):
    with pytest.raises(MeasureError, match=message):
        channel.fit(offsets, gains, ZERO, 0.1)


def test_zero_must_be_positive():
    gains = closed_loop_db(OFFSETS, 22.0, 9.0, 0.0)
    with pytest.raises(MeasureError, match="not positive"):
        channel.fit(OFFSETS, gains, 0.0, 0.1)


def test_edges_outside_the_search():
    result = channel.Fit(22.0, 9.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="3 dB"):
        channel.edges(result, ZERO, 1e6)
