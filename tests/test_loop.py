import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop
from measure.waves import MeasureError

FREQUENCY = np.logspace(4, 10, 241)


def poles_loop(frequency, dc, poles):
    """dc / prod(1 + j f / p)"""
    gain = np.full(np.shape(frequency), dc, dtype=complex)
    for pole in poles:
        gain = gain / (1 + 1j * np.asarray(frequency) / pole)
    return gain


def test_middlebrook_recovers_the_loop():
    # Tv = T (1 + r) + r and Ti = T (1 + 1/r) + 1/r, r the driver over the load impedance
    rng = np.random.default_rng(4)
    gain = rng.normal(size=20) + 1j * rng.normal(size=20)
    ratio = rng.uniform(0.01, 3, 20) * np.exp(1j * rng.uniform(-1, 1, 20))
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    assert loop.middlebrook(tv, ti) == pytest.approx(gain, abs=1e-12)
    with pytest.raises(MeasureError, match="undefined"):
        loop.middlebrook([1.0], [-3.0])


@pytest.mark.parametrize("second", [30e6, 100e6, 300e6])
def test_two_pole_margin(second):
    dc, first = 1000.0, 100e3
    gain = poles_loop(FREQUENCY, dc, [first, second])
    crossing = brentq(lambda f: abs(poles_loop(f, dc, [first, second])) - 1, 1e5, 1e10)
    margin = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    found = loop.worst_crossover(FREQUENCY, gain)
    assert found.frequency == pytest.approx(crossing, rel=2e-3)
    assert found.margin == pytest.approx(margin, abs=0.2)
    assert loop.gain_margin_db(FREQUENCY, gain) is None


def test_three_pole_gain_margin():
    dc, poles = 100.0, [1e6, 50e6, 200e6]
    gain = poles_loop(FREQUENCY, dc, poles)
    at_180 = brentq(lambda f: sum(np.degrees(np.arctan(f / p)) for p in poles) - 180, 1e6, 1e10)
    expected = -20 * np.log10(abs(poles_loop(at_180, dc, poles)))
    assert loop.gain_margin_db(FREQUENCY, gain) == pytest.approx(expected, abs=0.05)


def test_poles():
    gain = poles_loop(FREQUENCY, 300.0, [200e3, 80e6])
    dominant, following = loop.poles(FREQUENCY, gain)
    assert dominant == pytest.approx(200e3, rel=5e-3)
    assert following == pytest.approx(80e6, rel=5e-3)


LEVEL_KNOTS = (np.log10([1e4, 15e6, 40e6, 1e10]), [1.0, -0.1, 0.3, -2.0])


def level_at(frequency):
    return np.interp(np.log10(frequency), *LEVEL_KNOTS)


# The level falls through 1 on its first segment, rises on its second and falls on its third.
CROSSINGS = [brentq(level_at, low, high) for low, high in [(1e4, 15e6), (15e6, 40e6), (40e6, 1e10)]]


def two_crossings(first_margin, second_margin):
    """A loop that falls through 1, rises above it and falls again, with the given margins at the two falls"""
    knots = np.log10([1e4, 1e5, CROSSINGS[0], CROSSINGS[1], CROSSINGS[2], 1e10])
    phase = np.interp(np.log10(FREQUENCY), knots, [0, -90, first_margin - 180, -120, second_margin - 180, -260])
    return 10 ** level_at(FREQUENCY) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 30.0), (30.0, 70.0)])
def test_worst_of_several_crossings(first, second):
    gain = two_crossings(first, second)
    found = loop.crossovers(FREQUENCY, gain)
    assert [crossing.frequency for crossing in found] == pytest.approx(CROSSINGS, rel=1e-9)
    assert found[0].margin == pytest.approx(first, abs=1)
    assert found[1].margin == pytest.approx(60, abs=1)
    assert found[2].margin == pytest.approx(second, abs=1)
    assert loop.worst_crossover(FREQUENCY, gain) == found[0 if first < second else 2]


def test_phase_wraps_past_180():
    gain = poles_loop(FREQUENCY, 1e4, [1e5, 1e6, 1e7, 1e8])
    phase = loop.phase_deg(FREQUENCY, gain)
    assert phase[-1] == pytest.approx(-360, abs=1)
    assert loop.worst_crossover(FREQUENCY, gain).margin < 0


@pytest.mark.parametrize(
    "gain, message",
    [
        (-poles_loop(FREQUENCY, 100.0, [1e6]), "not negative"),
        (poles_loop(FREQUENCY, 0.5, [1e6]), "below 1 at the lowest"),
        (poles_loop(FREQUENCY, 1e9, [1e4]), "does not fall to 1"),
        (np.where(FREQUENCY > 1e8, np.nan, poles_loop(FREQUENCY, 100.0, [1e6])), "not finite"),
        (poles_loop(FREQUENCY, 100.0, [1e6])[:-1], "one for each frequency"),
    ],
)
def test_loop_that_cannot_be_read(gain, message):
    with pytest.raises(MeasureError, match=message):
        loop.worst_crossover(FREQUENCY, gain)


def test_frequencies_must_increase():
    gain = poles_loop(FREQUENCY, 100.0, [1e6])
    with pytest.raises(MeasureError, match="increasing"):
        loop.worst_crossover(FREQUENCY[::-1], gain)


def test_poles_outside_the_sweep():
    gain = poles_loop(FREQUENCY, 100.0, [1e6])
    with pytest.raises(MeasureError, match="45 degrees"):
        loop.poles(FREQUENCY, gain)
