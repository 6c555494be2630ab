"""Tone amplitudes by weighted least squares, conversion gain and S11."""

import numpy as np

from measure.waves import MeasureError, step_weights, window


def baseband(columns):
    """Complex IF signal z = I - jQ from the ip, in, qp and qn columns"""
    # With our LO order a tone at fLO + D gives I ~ cos(2 pi D t) and Q ~ -sin(2 pi D t),
    # so the upper sideband is the +D component of z.
    return (columns["ip"] - columns["in"]) - 1j * (columns["qp"] - columns["qn"])


def fit_offsets(time, signal, offsets, start, stop, others=(), decays=()):
    """Complex amplitudes of a baseband signal at the signed offsets, fitted with a constant, a drift,
    components at the other offsets and transients exp(s (t - start)) at the complex rates s of decays"""
    points = window(time, start, stop)
    t = time[points]
    basis = [np.exp(2j * np.pi * offset * t) for offset in [*offsets, *others]]
    basis += [np.ones_like(t), (t - (start + stop) / 2) / (stop - start)]
    basis += [np.exp(rate * (t - start)) for rate in decays]
    return _solve(np.column_stack(basis), signal[points], step_weights(t))[: len(offsets)]


def fit_carriers(time, signal, frequencies, start, stop, drift=False):
    """Phasors P of a real signal, v = Re(P exp(j 2 pi f t)), fitted with a constant, and a drift if asked"""
    points = window(time, start, stop)
    t = time[points]
    basis = []
    for frequency in frequencies:
        basis += [np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t)]
    basis.append(np.ones_like(t))
    if drift:
        basis.append((t - (start + stop) / 2) / (stop - start))
    coefficients = _solve(np.column_stack(basis), signal[points], step_weights(t))
    count = 2 * len(frequencies)
    return coefficients[0:count:2] - 1j * coefficients[1:count:2]


def _solve(basis, values, weights):
    # Weight each point by its time step, so that the dense points around LO edges
    # count no more than the sparse ones between them.
    scale = np.sqrt(weights)
    coefficients, _, rank, _ = np.linalg.lstsq(basis * scale[:, None], values * scale, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("tone fit is singular: too few points in the window, or two equal frequencies")
    return coefficients


def db(ratio):
    """20 log10 of a magnitude ratio"""
    if not (np.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"cannot take the dB of a ratio of {ratio}")
    return 20 * np.log10(ratio)


def gain_db(output, port):
    """Conversion gain from the port amplitude to the IF sideband amplitude"""
    if port == 0:
        raise MeasureError("no tone at the port")
    return db(abs(output) / abs(port))


def reflection(voltage, current, impedance=100.0):
    """Reflection coefficient b / a of the port from its voltage and inflowing current phasors"""
    incident = (voltage + impedance * current) / 2
    reflected = (voltage - impedance * current) / 2
    if incident == 0:
        raise MeasureError("no incident wave at the port")
    return reflected / incident
