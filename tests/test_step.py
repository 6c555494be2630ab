import numpy as np
import pytest

from measure import step
from measure.waves import MeasureError

LO_PERIOD = 1 / 2.4e9
STEP = 300e-9


def grid(stop, seed=1):
    """Random non-uniform points with the step and every ripple corner among them"""
    ripple = np.arange(0, stop + LO_PERIOD / 4, LO_PERIOD / 2)
    random = np.random.default_rng(seed).uniform(0, stop, int(stop / 10e-12))
    time = np.unique(np.concatenate([[0.0, STEP, stop], ripple, random]))
    return time[time <= stop]


def loop_step(after, overshoot, natural=150e6):
    """Unit step response of a second-order loop with the given overshoot"""
    omega = 2 * np.pi * natural
    if overshoot == 0:
        return 1 - np.exp(-omega * after) * (1 + omega * after)
    damping = -np.log(overshoot) / np.hypot(np.pi, np.log(overshoot))
    ringing = omega * np.sqrt(1 - damping**2)
    decay = np.exp(-damping * omega * after)
    return 1 - decay * (np.cos(ringing * after) + damping / np.sqrt(1 - damping**2) * np.sin(ringing * after))


def response(time, overshoot, fast, creep, time_constant=70e-9):
    """IF output with a fast loop step, a slow creep and a triangle LO ripple"""
    after = np.clip(time - STEP, 0, None)
    corners = np.arange(0, time[-1] + LO_PERIOD, LO_PERIOD / 2)
    ripple = 2e-3 * np.interp(time, corners, (-1.0) ** np.arange(corners.size))
    return 0.45 + fast * loop_step(after, overshoot) + creep * (1 - np.exp(-after / time_constant)) + ripple


def raw_overshoot(overshoot, fast, creep):
    """Peak over final of the response without ripple, in percent"""
    after = np.linspace(0, 600e-9, 600_001)
    values = fast * loop_step(after, overshoot) + creep * (1 - np.exp(-after / 70e-9))
    final = fast + creep
    return 100 * max(0.0, np.max(np.sign(final) * (values - final))) / abs(final)


# The fast part jumps to 1/11 of the final value and the rest creeps in, so a plain
# peak over final reads nothing.
@pytest.mark.parametrize("overshoot", [0.1, 0.3])
@pytest.mark.parametrize("sign", [1, -1])
def test_fast_part_dominates(overshoot, sign):
    time = grid(900e-9)
    values = response(time, overshoot, sign * 10e-3 / 11, sign * 100e-3 / 11)
    readings = step.readings(time, values, STEP, LO_PERIOD)
    assert readings.fast == pytest.approx(100 * overshoot, abs=0.5)
    assert readings.raw < 0.1
    assert step.overshoot(time, values, STEP, LO_PERIOD) == readings.fast


# The creep runs against the step, so the raw peak over final is the larger reading.
@pytest.mark.parametrize("overshoot", [0.0, 0.1])
@pytest.mark.parametrize("sign", [1, -1])
def test_raw_peak_dominates(overshoot, sign):
    time = grid(900e-9)
    values = response(time, overshoot, sign * 10e-3, -sign * 2e-3)
    readings = step.readings(time, values, STEP, LO_PERIOD)
    assert readings.fast == pytest.approx(100 * overshoot, abs=0.5)
    assert readings.raw == pytest.approx(raw_overshoot(overshoot, 1.0, -0.2), abs=0.5)
    assert readings.raw > readings.fast + 10
    assert step.overshoot(time, values, STEP, LO_PERIOD) == readings.raw


# The receiver's creep holds two time constants. A single exponential fitted over the whole
# record and taken back to the step misses the small plateau, so a response with no ringing
# at all read 52% at typical. The local fit of the creep reads such a response near zero, and
# reads ringing on it up to 4 points low (17% for 20%).
@pytest.mark.parametrize("ringing, low, high", [(0.0, 0.0, 1.0), (0.2, 15.0, 21.0), (0.3, 24.0, 31.0)])
def test_creep_of_two_time_constants(ringing, low, high):
    time = grid(900e-9)
    after = np.clip(time - STEP, 0, None)
    values = 0.54 + 4e-3 * loop_step(after, ringing, natural=400e6) \
        + 30e-3 * (1 - np.exp(-after / 100e-9)) + 26e-3 * (1 - np.exp(-after / 40e-9))
    readings = step.readings(time, values, STEP, LO_PERIOD)
    assert low <= readings.fast <= high
    assert readings.raw < 1.0


def test_record_too_short():
    time = grid(850e-9)
    values = response(time, 0.1, 1e-3, 10e-3)
    with pytest.raises(MeasureError, match="needed for a final value"):
        step.readings(time, values, STEP, LO_PERIOD)
    with pytest.raises(MeasureError, match="does not cover"):
        step.readings(time, values, 30e-9, LO_PERIOD, min_record=100e-9)


def test_creep_too_slow_for_the_record():
    time = grid(900e-9)
    values = response(time, 0.1, 1e-3, 10e-3, time_constant=300e-9)
    with pytest.raises(MeasureError, match="no final value"):
        step.readings(time, values, STEP, LO_PERIOD)


def test_no_step():
    time = grid(900e-9)
    values = response(time, 0.1, 0.0, 0.0)
    with pytest.raises(MeasureError, match="no step"):
        step.readings(time, values, STEP, LO_PERIOD)


# Q follows I turned by the angle, with its own ringing, and both creep
@pytest.mark.parametrize("angle", [20.0, -20.0, 3.0, 120.0])
def test_settled_angle(angle):
    time = grid(900e-9)
    after = np.clip(time - STEP, 0, None)
    settled = 10e-3 * (1 - np.exp(-after / 70e-9))
    i = 0.45 + np.cos(np.radians(angle)) * settled + 1e-3 * loop_step(after, 0.2)
    q = 0.45 + np.sin(np.radians(angle)) * settled - 2e-3 * loop_step(after, 0.1)
    assert step.settled_angle(time, i, q, STEP, LO_PERIOD) == pytest.approx(
        np.degrees(np.arctan2(np.sin(np.radians(angle)) * 10e-3 - 2e-3, np.cos(np.radians(angle)) * 10e-3 + 1e-3)),
        abs=0.05,
    )


def test_settled_angle_of_a_still_q():
    time = grid(900e-9)
    i = response(time, 0.1, 1e-3, 10e-3)
    assert step.settled_angle(time, i, np.full_like(time, 0.45), STEP, LO_PERIOD) == pytest.approx(0.0, abs=1e-3)
    assert step.settled_angle(time, i, 2 * i, STEP, LO_PERIOD) == pytest.approx(np.degrees(np.arctan(2)), abs=0.05)


def test_settled_angle_that_cannot_be_read():
    time = grid(900e-9)
    still = np.full_like(time, 0.45)
    moving = response(time, 0.1, 1e-3, 10e-3)
    slow = response(time, 0.1, 1e-3, 10e-3, time_constant=300e-9)
    with pytest.raises(MeasureError, match="reference response has no step"):
        step.settled_angle(time, still, moving, STEP, LO_PERIOD)
    with pytest.raises(MeasureError, match="other response has not settled"):
        step.settled_angle(time, moving, slow, STEP, LO_PERIOD)
    with pytest.raises(MeasureError, match="reference response has not settled"):
        step.settled_angle(time, slow, moving, STEP, LO_PERIOD)
    with pytest.raises(MeasureError, match="needed for a final value"):
        step.settled_angle(time[time < 850e-9], moving[time < 850e-9], moving[time < 850e-9], STEP, LO_PERIOD)
