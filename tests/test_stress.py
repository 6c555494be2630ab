import numpy as np
import pytest

from measure import stress
from measure.waves import MeasureError


def columns(first_peak, second_peak):
    """Two gate columns over 100 ns, each with a peak at 30 ns and a level of 1.4 and 1.3 V after 80 ns"""
    time = np.linspace(0, 100e-9, 10_001)
    bump = np.exp(-(((time - 30e-9) / 2e-9) ** 2))
    late = time >= 80e-9
    return {
        "time": time,
        "down_0p": np.where(late, 1.4, 1.0 + (first_peak - 1.0) * bump),
        "up_90n": np.where(late, 1.3, 1.0 + (second_peak - 1.0) * bump),
    }


@pytest.mark.parametrize("first, second, name", [(1.7, 1.5, "down_0p"), (1.5, 1.7, "up_90n")])
def test_worst_column(first, second, name):
    data = columns(first, second)
    assert stress.worst(data, 0, 100e-9) == pytest.approx((1.7, name))
    assert stress.worst(data, 80e-9, 100e-9) == (1.4, "down_0p")


def test_window_leaves_out_the_rest():
    data = columns(1.7, 1.5)
    data["up_90n"][-1] = 2.0
    assert stress.worst(data, 0, 99.95e-9) == pytest.approx((1.7, "down_0p"))
    assert stress.worst(data, 90e-9, 100e-9) == (2.0, "up_90n")


def test_stress_that_cannot_be_read():
    data = columns(1.7, 1.5)
    with pytest.raises(MeasureError, match="no voltage columns"):
        stress.worst({"time": data["time"]}, 0, 100e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        stress.worst(data, 0, 120e-9)
    with pytest.raises(MeasureError, match="no point"):
        stress.worst(data, 50.0001e-9, 50.0002e-9)
