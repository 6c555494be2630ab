from pathlib import Path

import numpy as np
import pytest

from measure import waves
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
OUTPUTS = ["ip", "in", "qp", "qn"]


def test_columns_by_name():
    columns = waves.read(CASES / "good.txt", OUTPUTS)
    assert list(columns) == ["time", *OUTPUTS]
    assert columns["time"] == pytest.approx([0, 1e-9, 2.5e-9, 3e-9, 5e-9])
    assert columns["ip"][2] == 0.48
    assert columns["in"][2] == 0.42
    assert columns["qn"][-1] == 0.454


def test_every_column():
    columns = waves.read(CASES / "good.txt")
    assert list(columns) == ["time", "qn", "ip", "vdd", "in", "qp"]
    assert columns["vdd"][-1] == 0.3


@pytest.mark.parametrize(
    "case, message",
    [
        ("nowhere.txt", "cannot read"),
        ("empty.txt", "empty"),
        ("no_time.txt", "time column"),
        ("missing_column.txt", "no column qp"),
        ("header_only.txt", "0 rows"),
        ("one_row.txt", "1 rows"),
        ("short_row.txt", "line 5 has 5 entries for 6 columns"),
        ("text_entry.txt", "line 4 has a non-numeric entry"),
        ("nan_entry.txt", "line 4 has nan in in"),
        ("inf_entry.txt", "line 3 has -inf in qn"),
        ("time_backwards.txt", "line 4: time does not increase"),
        ("time_repeated.txt", "line 4: time does not increase"),
    ],
)
def test_garbled_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        waves.read(CASES / case, OUTPUTS)


def test_window_must_be_covered():
    time = np.linspace(100e-9, 200e-9, 101)
    assert waves.window(time, 100e-9, 200e-9) == slice(0, 101)
    assert waves.window(time, 120e-9, 130.5e-9) == slice(20, 31)
    for start, stop in [(99e-9, 150e-9), (150e-9, 201e-9), (150e-9, 150e-9)]:
        with pytest.raises(MeasureError):
            waves.window(time, start, stop)


def test_mean_between_points():
    time = np.array([0.0, 1.0, 4.0, 10.0])
    values = 3 * time + 2
    assert waves.mean(time, values, 0.5, 7.0) == pytest.approx(3 * 3.75 + 2)
    with pytest.raises(MeasureError):
        waves.mean(time, values, 5.0, 11.0)


def test_period_average_removes_ripple():
    period = 1 / 2.4e9
    corners = np.arange(0, 40) * period / 2
    time = np.unique(np.concatenate([corners, np.sort(np.random.default_rng(1).uniform(0, corners[-1], 500))]))
    ramp = 0.1 + 2e6 * time
    ripple = 0.05 * np.interp(time, corners, (-1) ** np.arange(40))

    centre, average = waves.period_average(time, ramp + ripple, period)
    assert centre[0] >= period / 2
    assert centre[-1] <= corners[-1] - period / 2
    assert average == pytest.approx(0.1 + 2e6 * centre, abs=1e-12)
