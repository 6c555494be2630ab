import numpy as np
import pytest

from measure import settle
from measure.waves import MeasureError

LO_PERIOD = 1 / 2.4e9


def grid(stop, corners=(), seed=1):
    """Random non-uniform points with every ripple and signal corner among them"""
    ripple = np.arange(0, stop + LO_PERIOD / 4, LO_PERIOD / 2)
    random = np.random.default_rng(seed).uniform(0, stop, int(stop / 10e-12))
    time = np.unique(np.concatenate([[0.0, stop], ripple, random, corners]))
    return time[time <= stop]


def ripple(time, amplitude):
    """LO ripple as a triangle wave, which the period average removes exactly"""
    corners = np.arange(0, time[-1] + LO_PERIOD, LO_PERIOD / 2)
    return amplitude * np.interp(time, corners, (-1.0) ** np.arange(corners.size))


def start_up(time_constant):
    """vdd, an exponential node and a node that leaves its band once more"""
    time = grid(800e-9, np.array([20, 40, 100, 110, 130, 720, 721]) * 1e-9)
    after = np.clip(time - 20e-9, 0, None)
    columns = {
        "time": time,
        "vdd": np.interp(time, [0, 20e-9], [0, 1.2]),
        "vbias_gm": np.where(time < 20e-9, 0.03 * time / 1e-9, 0.6 + 0.3 * np.exp(-after / time_constant)),
        "vcm_if": np.interp(time, np.array([0, 40, 100, 110, 130]) * 1e-9, [0, 0.5, 0.5, 0.56, 0.5]),
    }
    for name in ["vdd", "vbias_gm", "vcm_if"]:
        columns[name] = columns[name] + ripple(time, 0.05)
    return columns


# vdd reaches 90% at 18 ns. vbias_gm leaves its band last at 20 ns plus ln(15) time constants,
# vcm_if at 123.33 ns (after entering it at 38.4 ns and leaving again at 103.33 ns).
@pytest.mark.parametrize("time_constant, settled", [(30e-9, 123.333e-9), (45e-9, 20e-9 + 45e-9 * np.log(15))])
@pytest.mark.parametrize("order", [["vdd", "vbias_gm", "vcm_if"], ["vcm_if", "vdd", "vbias_gm"]])
def test_settling_time(time_constant, settled, order):
    columns = start_up(time_constant)
    columns = {"time": columns["time"], **{name: columns[name] for name in order}}
    assert settle.settling_time(columns, LO_PERIOD) == pytest.approx(settled - 18e-9, abs=0.01e-9)


def test_settling_tolerance_and_final_span():
    columns = start_up(30e-9)
    assert settle.settling_time(columns, LO_PERIOD, tolerance=40e-3) == pytest.approx(116.667e-9 - 18e-9, abs=0.01e-9)

    # A late 30 mV shift over 720 to 721 ns leaves the band at 720.33 ns
    columns["vcm_if"] = columns["vcm_if"] + np.interp(columns["time"], [720e-9, 721e-9], [0, 0.03])
    assert settle.settling_time(columns, LO_PERIOD, final_span=60e-9) == pytest.approx(702.333e-9, abs=0.01e-9)


def test_node_that_never_settles():
    columns = start_up(30e-9)
    columns["vcm_if"] = columns["vcm_if"] + 0.03 * np.sin(2 * np.pi * 10e6 * columns["time"])
    with pytest.raises(MeasureError, match="vcm_if does not settle"):
        settle.settling_time(columns, LO_PERIOD)


def test_node_that_moves_in_the_final_span():
    columns = start_up(30e-9)
    columns["vbias_gm"] = columns["vbias_gm"] + np.where(np.abs(columns["time"] - 750e-9) < 5e-9, 0.04, 0.0)
    with pytest.raises(MeasureError, match="vbias_gm does not settle"):
        settle.settling_time(columns, LO_PERIOD)


def test_settling_that_cannot_run():
    columns = start_up(30e-9)
    with pytest.raises(MeasureError, match="no vdd"):
        settle.settling_time({name: columns[name] for name in ["time", "vbias_gm"]}, LO_PERIOD)
    with pytest.raises(MeasureError, match="no bias node"):
        settle.settling_time({name: columns[name] for name in ["time", "vdd"]}, LO_PERIOD)
    with pytest.raises(MeasureError, match="does not cover"):
        settle.settling_time(columns, LO_PERIOD, final_span=900e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_current(sign):
    # 30 mA with a large LO ripple inside the window, 45 mA outside it
    time = grid(1400e-9, np.array([299.9, 300, 1300, 1300.1]) * 1e-9)
    level = np.interp(time, np.array([299.9, 300, 1300, 1300.1]) * 1e-9, [45e-3, 30e-3, 30e-3, 45e-3])
    current = sign * (level + ripple(time, 20e-3))
    assert settle.supply_current(time, current, 300e-9, 1300e-9, 2.4e9) == pytest.approx(30e-3, abs=1e-9)

    with pytest.raises(MeasureError, match="whole number"):
        settle.supply_current(time, current, 300e-9, 1300.1e-9, 2.4e9)
    with pytest.raises(MeasureError, match="does not cover"):
        settle.supply_current(time, current, 1000e-9, 1500e-9, 2.4e9)
