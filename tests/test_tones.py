import numpy as np
import pytest

from measure import tones
from measure.waves import MeasureError

LO = 2.4e9
EDGE = 1 / LO / 4


def edge_grid(start, stop, seed=1):
    """Random steps of 2 to 18 ps, and a tight cluster of points at every LO edge"""
    rng = np.random.default_rng(seed)
    coarse = start + np.cumsum(rng.uniform(2e-12, 18e-12, int((stop - start) / 10e-12)))
    clusters = (np.arange(start, stop, EDGE)[:, None] + np.linspace(-0.15e-12, 0.15e-12, 7)).ravel()
    time = np.unique(np.concatenate([[start, stop], coarse, clusters]))
    return time[(time >= start) & (time <= stop)]


def outputs(time, offsets, amplitudes, phases):
    """ip, in, qp and qn of a receiver with RF tones at fLO + offset"""
    angle = 2 * np.pi * np.outer(time, offsets) + phases
    i = np.cos(angle) @ amplitudes + 0.02 + 1e5 * time
    q = -np.sin(angle) @ amplitudes - 0.01 - 3e4 * time
    return {"ip": 0.45 + i / 2, "in": 0.45 - i / 2, "qp": 0.46 + q / 2, "qn": 0.46 - q / 2}


@pytest.mark.parametrize("upper, lower", [(1.0, 0.3), (0.3, 1.0)])
def test_sidebands_in_order(upper, lower):
    time = edge_grid(150e-9, 750e-9)
    columns = outputs(time, [2e6, -2e6], [upper, lower], [0.4, -1.2])
    found = tones.fit_offsets(time, tones.baseband(columns), [2e6, -2e6, 20e6], 200e-9, 700e-9)
    assert found[0] == pytest.approx(upper * np.exp(0.4j), abs=1e-9)
    assert found[1] == pytest.approx(lower * np.exp(-1.2j), abs=1e-9)
    assert abs(found[2]) < 1e-9


def test_fit_without_orthogonality():
    time = edge_grid(190e-9, 550e-9)
    offsets = [1e6, 1.5e6, -3e6]
    columns = outputs(time, offsets, [0.2, 0.5, 0.05], [0.0, 2.0, 1.0])
    found = tones.fit_offsets(time, tones.baseband(columns), offsets, 200e-9, 537e-9)
    assert np.abs(found) == pytest.approx([0.2, 0.5, 0.05], abs=1e-9)


def test_time_step_weights():
    # At every LO edge the output collapses for 0.2 ps, on five of the points
    # of the cluster. Unweighted, these points would take a third off the amplitude.
    time = edge_grid(100e-9, 200e-9)
    columns = outputs(time, [20e6, 50e6], [1.0, 0.5], [0.3, 0.0])
    offset = (time - 100e-9 + EDGE / 2) % EDGE - EDGE / 2
    collapsed = np.abs(offset) < 0.11e-12
    for name in columns:
        columns[name][collapsed] = 0.45
    found = tones.fit_offsets(time, tones.baseband(columns), [20e6, 50e6], 100e-9, 200e-9)
    assert np.abs(found) == pytest.approx([1.0, 0.5], rel=5e-3)


def test_window():
    time = edge_grid(50e-9, 250e-9)
    columns = outputs(time, [20e6], [1.0], [0.0])
    outside = (time < 100e-9) | (time > 200e-9)
    columns["ip"][outside] += 0.5 * np.cos(2 * np.pi * 20e6 * time[outside])
    found = tones.fit_offsets(time, tones.baseband(columns), [20e6], 100e-9, 200e-9)
    assert abs(found[0]) == pytest.approx(1.0, abs=1e-9)


def test_port_phasors():
    time = edge_grid(100e-9, 200e-9)
    carriers = [LO + 20e6, LO + 50e6]
    voltage = (
        1e-3 * np.cos(2 * np.pi * carriers[0] * time + 0.4)
        + 2e-3 * np.cos(2 * np.pi * carriers[1] * time - 1.0)
        + 5e-3 * np.cos(2 * np.pi * LO * time)
        + 0.2
    )
    found = tones.fit_carriers(time, voltage, carriers, 100e-9, 200e-9)
    assert found[0] == pytest.approx(1e-3 * np.exp(0.4j), abs=1e-6)
    assert found[1] == pytest.approx(2e-3 * np.exp(-1.0j), abs=1e-6)


def test_gain():
    assert tones.gain_db(2.0 * np.exp(1j), 0.5j) == pytest.approx(12.0412, abs=1e-4)
    assert tones.gain_db(0.5, 2.0) == pytest.approx(-12.0412, abs=1e-4)
    with pytest.raises(MeasureError):
        tones.gain_db(1.0, 0.0)
    with pytest.raises(MeasureError):
        tones.gain_db(0.0, 1.0)


@pytest.mark.parametrize(
    "resistance, capacitance",
    [(50.0, 0.0), (300.0, 0.0), (100.0, 0.5e-12)],
)
def test_reflection_of_a_load(resistance, capacitance):
    # A source of 100 Ohm drives five tones into the load, and we read S11 at fLO + 20 MHz.
    time = np.sort(np.random.default_rng(2).uniform(290e-9, 1310e-9, 200_000))
    carriers = LO + np.array([1e6, 2e6, -2e6, 20e6, 50e6])
    load = 1 / (1 / resistance + 2j * np.pi * carriers * capacitance)
    current = 1e-3 * np.exp(1j * np.arange(5)) / (100 + load)
    phase = np.exp(2j * np.pi * np.outer(time, carriers))
    port_voltage = (phase @ (load * current)).real
    port_current = (phase @ current).real

    voltages = tones.fit_carriers(time, port_voltage, carriers, 300e-9, 1300e-9)
    currents = tones.fit_carriers(time, port_current, carriers, 300e-9, 1300e-9)
    expected = (load[3] - 100) / (load[3] + 100)
    assert tones.reflection(voltages[3], currents[3]) == pytest.approx(expected, abs=1e-6)


def test_reflection_sign():
    assert tones.reflection(1.0, 1 / 50) == pytest.approx(-1 / 3)
    assert tones.reflection(1.0, 1 / 300) == pytest.approx(0.5)
    assert tones.db(abs(tones.reflection(1.0, 1 / 50))) == pytest.approx(-9.542, abs=1e-3)
    with pytest.raises(MeasureError):
        tones.reflection(1.0, -1 / 100)


def test_fit_that_cannot_run():
    time = edge_grid(100e-9, 200e-9)
    signal = np.cos(2 * np.pi * 20e6 * time)
    with pytest.raises(MeasureError):
        tones.fit_offsets(time, signal, [20e6, 20e6], 100e-9, 200e-9)
    with pytest.raises(MeasureError):
        sparse = np.arange(0, 301e-9, 50e-9)
        tones.fit_offsets(sparse, np.ones_like(sparse), [20e6, 50e6], 100e-9, 200e-9)
    with pytest.raises(MeasureError):
        tones.fit_carriers(time, signal, [LO], 150e-9, 250e-9)
