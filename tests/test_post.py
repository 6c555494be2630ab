import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post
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


def receiver(time, offsets, port, gains):
    """Port and IF columns for RF tones at fLO + offset with the given port phasors and gains"""
    carriers = np.exp(2j * np.pi * np.outer(time, LO + np.array(offsets)))
    voltage = (carriers @ np.array(port)).real + ripple(time, 2e-3)
    baseband = np.exp(2j * np.pi * np.outer(time, offsets)) @ (np.array(gains) * np.array(port))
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

    # rx_closed: a 100 Ohm source into a 60 Ohm port, 28 mA of supply current in the window and 40 mA outside
    time = grid(1350e-9, 20e-12)
    port = 60 / 160 * np.array([1e-3, 1e-3, 1e-3j, 3e-3, 10e-3])
    columns = receiver(time, [1e6, 2e6, -2e6, 20e6, 50e6], port, [12.0, 10.0, 7.0, 2.0, 0.7])
    columns["iport"] = (columns["vp"] - columns["vn"]) / 60
    level = np.where((time >= 300e-9) & (time <= 1300e-9), 28e-3, 40e-3)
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

    # Steps: 30% on the differential I output and 10% on the common mode, under a 70 ns creep
    time = grid(900e-9, 10e-12)
    after = np.clip(time - 300e-9, 0, None)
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
    shutil.copy(folder / "rx_step.txt", folder / "rx_step_cm.txt")
    return folder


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
    expected = {
        "gain1_db": 21.584,
        "gain2_db": 20.0,
        "gainm2_db": 16.902,
        "gain20_db": 6.021,
        "gain50_db": -3.098,
        "rejection_db": 24.682,
        "channel_peak_db": (20.0 + 16.902) / 2 - 21.584,
        "s11_db": -12.041,
        "idd_ma": 28.0,
        "settle_ns": 123.333 - 18,
    }
    assert list(figures) == list(expected)
    assert figures == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("upper, lower", [(20.0, 16.0), (16.0, 20.0)])
def test_channel_peak_takes_the_mean_of_the_sides(upper, lower):
    figures = {"gain1_db": 21.0, "gain2_db": upper, "gainm2_db": lower}
    assert post.channel_peak(figures, 1, 2) == pytest.approx(-3.0)


def test_channel_peak_needs_its_tones():
    with pytest.raises(MeasureError):
        post.channel_peak({"gain1_db": 21.0, "gain2_db": 20.0}, 1, 2)


@pytest.mark.parametrize("bench, percent", [("rx_step", 30.0), ("rx_step_cm", 10.0)])
def test_rx_step(folder, capsys, bench, percent):
    code, figures, err = run(capsys, bench, "--dir", folder)
    assert (code, err) == (0, "")
    assert figures == pytest.approx({"overshoot_pct": percent}, abs=0.5)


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
    command = [sys.executable, "-m", "measure.post", "rx_step_cm", "--dir"]
    done = subprocess.run(command + [str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.startswith("overshoot_pct = ")

    done = subprocess.run(command + [str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("measure.post rx_step_cm: cannot read ")
    assert done.stderr.count("\n") == 1
