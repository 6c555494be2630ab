import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import channel, post
from measure.waves import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LO = 2.4e9


def grid(stop, average_step, corners=()):
    """Random non-uniform points with every corner of the LO ripple and of the signals among them"""
    ripple = np.arange(0, stop + 1 / LO / 4, 1 / LO / 2)
    steps = np.random.default_rng(1).uniform(0.25, 1.75, int(stop / average_step) + 10) * average_step

    # Round to 0.1 fs, so that no two points print as the same time.
    time = np.unique(np.round(np.concatenate([[0.0, stop], ripple, np.cumsum(steps), corners]), 16))
    return time[time <= stop]


def ripple(time, amplitude):
    corners = np.arange(0, time[-1] + 1 / LO, 1 / LO / 2)
    return amplitude * np.interp(time, corners, (-1.0) ** np.arange(corners.size))


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.15e", header=" ".join(names), comments="")


def receiver(time, offsets, port, gains, extra=0):
    """Port and IF columns for RF tones at fLO + offset with the given port phasors and gains, and more baseband"""
    carriers = np.exp(2j * np.pi * np.outer(time, LO + np.array(offsets)))
    voltage = (carriers @ np.array(port)).real + ripple(time, 2e-3)
    baseband = np.exp(2j * np.pi * np.outer(time, offsets)) @ (np.array(gains) * np.array(port)) + extra
    i, q = baseband.real, -baseband.imag
    return {
        "vp": 0.6 + voltage / 2, "vn": 0.6 - voltage / 2,
        "ip": 0.45 + i / 2, "in": 0.45 - i / 2, "qp": 0.45 + q / 2, "qn": 0.45 - q / 2,
    }


def run(capsys, *arguments):
    code = post.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    return code, figures, err


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")

    # rx_open: 8 times gain at +20 MHz and 0.5 at +50 MHz, and twice the gain at +20 MHz outside 100 to 200 ns
    time = grid(250e-9, 8e-12)
    columns = receiver(time, [20e6, 50e6], [1e-3, 3e-3 * np.exp(1j)], [8.0, 0.5])
    doubled = receiver(time, [20e6, 50e6], [1e-3, 3e-3 * np.exp(1j)], [16.0, 0.5])
    outside = (time < 100e-9) | (time > 200e-9)
    for name in columns:
        columns[name][outside] = doubled[name][outside]
    write(folder / "rx_open.txt", {"time": time, **columns})

    # rx_closed: a 100 Ohm source into a 60 Ohm port, 28 mA of supply current in the window and 40 mA outside,
    # in-channel gains of a loop turned by -20 degrees, the channel's transient from start-up at five times
    # the largest tone, and third-order products at +5 and -7 MHz
    time = grid(1350e-9, 20e-12)
    port = 60 / 160 * np.array([1e-3, 1e-3, 1e-3j, 1e-3, 1e-3, 1e-3j, 1e-3, 1e-3, 3e-3, 10e-3])
    gains = [10 ** (channel.model_db(offset * 1e6, *CHANNEL) / 20) for offset in CLOSED_OFFSETS[:8]] + [2.0, 0.7]
    rate = channel.pole(channel.Fit(*CHANNEL[:3], 0.0), CHANNEL[3])
    extra = 20e-3 * np.exp(rate * time) + 50e-6 * np.exp(2j * np.pi * 5e6 * time) + 30e-6j * np.exp(-2j * np.pi * 7e6 * time)
    columns = receiver(time, np.array(CLOSED_OFFSETS) * 1e6, port, gains, extra)
    columns["iport"] = (columns["vp"] - columns["vn"]) / 60
    level = np.where((time >= 150e-9) & (time <= 1150e-9), 28e-3, 40e-3)
    columns["idd"] = -(level + ripple(time, 5e-3))
    write(folder / "rx_closed.txt", {"time": time, **columns})

    # vdd at 90% at 18 ns, vbias_gm settled at 20 ns plus ln(15) times 30 ns, vcm_if at 123.33 ns
    time = grid(800e-9, 10e-12, np.array([20, 40, 100, 110, 130]) * 1e-9)
    after = np.clip(time - 20e-9, 0, None)
    bias = {
        "time": time,
        "vcm_if": np.interp(time, np.array([0, 40, 100, 110, 130]) * 1e-9, [0, 0.5, 0.5, 0.56, 0.5]),
        "vdd": np.interp(time, [0, 20e-9], [0, 1.2]),
        "vbias_gm": np.where(time < 20e-9, 0.03 * time / 1e-9, 0.6 + 0.3 * np.exp(-after / 30e-9)),
    }
    write(folder / "rx_closed_bias.txt", bias)

    # Steps at 150 ns: 30% on the differential I output and 10% on the common mode, under a 70 ns creep
    time = grid(750e-9, 10e-12)
    after = np.clip(time - 150e-9, 0, None)
    differential = loop_step(after, 0.3) * 1e-3 + 10e-3 * (1 - np.exp(-after / 70e-9))
    common = loop_step(after, 0.1) * 0.5e-3 + 5e-3 * (1 - np.exp(-after / 70e-9)) + ripple(time, 1e-3)
    steps = {
        "time": time,
        "ip": 0.45 + common + differential / 2,
        "in": 0.45 + common - differential / 2,
        "qp": 0.45 + common - differential / 3,
        "qn": 0.45 + common + differential / 3,
    }
    write(folder / "rx_step.txt", steps)
    return folder


CLOSED_OFFSETS = [1, -1, 2, -2, 3, -3, 4, -4, 20, 50]
CHANNEL = (20.0, 12.0, -20.0, 30e6)


def loop_step(after, overshoot, natural=150e6):
    omega = 2 * np.pi * natural
    damping = -np.log(overshoot) / np.hypot(np.pi, np.log(overshoot))
    ringing = omega * np.sqrt(1 - damping**2)
    decay = np.exp(-damping * omega * after)
    return 1 - decay * (np.cos(ringing * after) + damping / np.sqrt(1 - damping**2) * np.sin(ringing * after))


def test_rx_open(folder, capsys):
    code, figures, err = run(capsys, "rx_open", "--dir", folder)
    assert (code, err) == (0, "")
    assert list(figures) == ["gain_db", "gain50_db"]
    assert figures["gain_db"] == pytest.approx(18.062, abs=0.01)
    assert figures["gain50_db"] == pytest.approx(-6.021, abs=0.01)


def test_rx_open_options(folder, capsys):
    options = ["--offsets-mhz", 50, 20, "--start-ns", 0, "--stop-ns", 100]
    code, figures, _ = run(capsys, "rx_open", "--dir", folder, *options)
    assert code == 0
    assert figures == pytest.approx({"gain_db": -6.021, "gain20_db": 24.082}, abs=0.01)


def test_rx_closed(folder, capsys):
    code, figures, err = run(capsys, "rx_closed", "--dir", folder)
    assert (code, err) == (0, "")
    gains = {post.gain_name(offset): channel.model_db(offset * 1e6, *CHANNEL) for offset in CLOSED_OFFSETS[:8]}
    expected = {
        **gains,
        "gain20_db": 6.021,
        "gain50_db": -3.098,
        "rejection_db": gains["gain1_db"] + 3.098,
        "channel_peak_db": (gains["gain2_db"] + gains["gainm2_db"]) / 2 - gains["gain1_db"],
        "channel_tilt_db": gains["gainm2_db"] - gains["gain2_db"],
        # half-power edges of this channel (test_channel.half_power_edges)
        "edge_low_mhz": 2.953,
        "edge_high_mhz": 1.467,
        "loop_turn_deg": figures["loop_turn_deg"],
        "fit_rms_db": 0.0,
        "s11_db": -12.041,
        "idd_ma": 28.0,
        "settle_ns": 123.333 - 18,
    }
    assert list(figures) == list(expected)
    assert figures == pytest.approx(expected, abs=0.01)
    assert figures["loop_turn_deg"] == pytest.approx(-20.0, abs=0.05)
    assert figures["channel_tilt_db"] > 1.0


@pytest.mark.parametrize("upper, lower", [(20.0, 16.0), (16.0, 20.0)])
def test_channel_peak_takes_the_mean_of_the_sides(upper, lower):
    figures = {"gain1_db": 21.0, "gain2_db": upper, "gainm2_db": lower}
    assert post.channel_peak(figures, 1, 2) == pytest.approx(-3.0)


def test_channel_peak_needs_its_tones():
    with pytest.raises(MeasureError):
        post.channel_peak({"gain1_db": 21.0, "gain2_db": 20.0}, 1, 2)


@pytest.mark.parametrize("upper, lower", [(20.0, 16.0), (16.0, 20.0)])
def test_channel_tilt_is_a_magnitude(upper, lower):
    assert post.channel_tilt({"gain2_db": upper, "gainm2_db": lower}, 2) == pytest.approx(4.0)


def test_channel_tilt_needs_its_tones():
    with pytest.raises(MeasureError):
        post.channel_tilt({"gain1_db": 21.0, "gain2_db": 20.0}, 2)


def test_rx_closed_fits_the_products(folder, capsys):
    # Left out of the fit, the products at +5 and -7 MHz pull the gains through the transient.
    code, figures, err = run(capsys, "rx_closed", "--dir", folder, "--products-mhz", 0)
    assert code == 0
    assert abs(figures["gain1_db"] - channel.model_db(1e6, *CHANNEL)) > 0.05


@pytest.mark.parametrize("start, stop", [(150, 1050), (150, 1200), (150, 650)])
def test_rx_closed_window_of_whole_periods(folder, capsys, start, stop):
    code, figures, err = run(capsys, "rx_closed", "--dir", folder, "--start-ns", start, "--stop-ns", stop)
    assert (code, figures) == (1, {})
    assert "not a whole number" in err


def test_rx_closed_fit_that_fails(folder, tmp_path, capsys):
    code, figures, err = run(capsys, "rx_closed", "--dir", folder, "--max-fit-rms-db", 0.0)
    assert (code, figures) == (1, {})
    assert "rms" in err


def test_rx_step(folder, capsys):
    # Q moves -2/3 of I, so it settles at -33.69 degrees from I.
    code, figures, err = run(capsys, "rx_step", "--dir", folder)
    assert (code, err) == (0, "")
    expected = {"overshoot_pct": 30.0, "overshoot_cm_pct": 10.0, "qi_angle_deg": -33.690, "qi_angle_magnitude_deg": 33.690}
    assert list(figures) == list(expected)
    assert figures == pytest.approx(expected, abs=0.5)


def test_folder_from_environment(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code, figures, _ = run(capsys, "rx_step")
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(30.0, abs=0.5)

    monkeypatch.delenv("SIGNOFF_DIR")
    code, figures, err = run(capsys, "rx_step")
    assert (code, figures) == (1, {})
    assert "SIGNOFF_DIR" in err


def test_missing_bias_file_prints_nothing(folder, tmp_path, capsys):
    shutil.copy(folder / "rx_closed.txt", tmp_path)
    code, figures, err = run(capsys, "rx_closed", "--dir", tmp_path)
    assert (code, figures) == (1, {})
    assert err.count("\n") == 1
    assert "rx_closed_bias.txt" in err


# good.txt is well formed but far too short for the step.
@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("*.txt")))
def test_bad_input_fails(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "rx_step.txt")
    code, figures, err = run(capsys, "rx_step", "--dir", tmp_path)
    assert (code, figures) == (1, {})
    assert err.count("\n") == 1


def test_command_line(folder, tmp_path):
    command = [sys.executable, "-m", "measure.post", "rx_step", "--dir"]
    done = subprocess.run(command + [str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.startswith("overshoot_pct = ")

    done = subprocess.run(command + [str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("measure.post rx_step: cannot read ")
    assert done.stderr.count("\n") == 1


def test_loop(tmp_path, capsys):
    # dc 1000 with poles at 100 kHz and 100 MHz, broken where the driver is a fifth of the load
    frequency = np.logspace(4, 10, 241)
    gain = 1000 / ((1 + 1j * frequency / 100e3) * (1 + 1j * frequency / 100e6))
    ratio = 0.2
    tv, ti = gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio
    write(tmp_path / "loop.txt", {"frequency": frequency, "tv_re": tv.real, "tv_im": tv.imag,
                                  "ti_re": ti.real, "ti_im": ti.imag})
    code, figures, err = run(capsys, "loop", "loop.txt", "--dir", tmp_path, "--poles")
    assert (code, err) == (0, "")
    # |T| = 1 at 78.6 MHz, where the phase is -90 - 38.2 degrees
    expected = {"loop_gain_dc": 1000.0, "fc_mhz": 78.62, "phase_margin_deg": 51.8,
                "fdom_mhz": 0.1, "fnext_mhz": 100.0, "fc_over_fnext": 0.786}
    assert list(figures) == list(expected)
    assert figures == pytest.approx(expected, rel=5e-3, abs=2e-3)

    code, figures, err = run(capsys, "loop", "other.txt", "--dir", tmp_path)
    assert (code, figures) == (1, {})
    assert "other.txt" in err


def test_gate_stress(tmp_path, capsys):
    time = np.linspace(0, 80e-9, 40_001)
    lo = 0.2 * np.sin(2 * np.pi * 2.4e9 * time)
    columns = {"time": time, "down_0p": 1.2 + lo + np.where(time < 20e-9, 0.4, 0.0), "up_0p": 1.3 + lo}
    write(tmp_path / "lo_stress.txt", columns)
    code, figures, err = run(capsys, "gate_stress", "lo_stress.txt", "--dir", tmp_path)
    assert (code, err) == (0, "")
    assert figures == pytest.approx({"gate_stress_v": 1.8, "gate_stress_steady_v": 1.5}, abs=1e-3)

    write(tmp_path / "bad.txt", {"time": time})
    code, figures, err = run(capsys, "gate_stress", "bad.txt", "--dir", tmp_path)
    assert (code, figures) == (1, {})


def test_units(tmp_path, capsys):
    # The LNA at 2.4 GHz with a slow offset from its input, the feedback unit at 100 MHz with a capacitance
    time = np.linspace(0, 5e-9, 20_001)
    vin = 50e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    lna = -16e-3 * vin + 0.1 * vin**3 + 2e-6 * np.exp(-time / 42e-9)
    write(tmp_path / "units_lna.txt", {"time": time, "vin": vin, "lna": lna})
    time = np.linspace(0, 70e-9, 20_001)
    vin = 50e-3 * np.sin(2 * np.pi * 100e6 * time)
    fb = -14e-3 * vin + 0.05 * vin**3 + 0.2 * vin**2 + 0.2e-12 * np.gradient(vin, time)
    write(tmp_path / "units_fb.txt", {"time": time, "vin": vin, "fb": fb})
    code, figures, err = run(capsys, "units", "--dir", tmp_path)
    assert (code, err) == (0, "")
    expected = {"g1_lna_ms": 16.0, "g1_fb_ms": 14.0, "g3_lna_ma_v3": 100.0, "g3_fb_ma_v3": 50.0, "m": 0.875, "gm3_ratio": 0.5}
    assert list(figures) == list(expected)
    assert figures == pytest.approx(expected, abs=2e-3, rel=1e-3)

    write(tmp_path / "units_fb.txt", {"time": time, "vin": vin})
    code, figures, err = run(capsys, "units", "--dir", tmp_path)
    assert (code, figures) == (1, {})
    assert "no column fb" in err
