import numpy as np
import pytest

from measure import highpass
from measure.waves import MeasureError

LO = 2.4e9
OFFSETS = [10e6, 60e6]
TEST = 5e-6


def magnitude(offset, share, zero):
    ratio = offset / zero
    return share * ratio / np.sqrt(1 + ratio**2)


def rf_current(share, zero, lower_scale=1.0):
    """rf_p less rf_n for a test current of TEST on the I pair, with LO harmonics and an offset"""
    time = np.unique(np.concatenate([np.linspace(0, 250e-9, 300_001), [250e-9]]))
    per_side = np.zeros_like(time)
    for offset, phase in zip(OFFSETS, [0.3, -1.1]):
        size = 2 * highpass.A_MIX * magnitude(offset, share, zero) * TEST
        upper = size / 2 * np.cos(2 * np.pi * (LO + offset) * time + phase + 0.2)
        lower = lower_scale * size / 2 * np.cos(2 * np.pi * (LO - offset) * time - phase + 0.2)
        per_side += upper + lower
    junk = 3e-6 * np.cos(2 * np.pi * 3 * LO * time) + 1e-6
    return time, 2 * per_side + junk


@pytest.mark.parametrize("share, zero", [(1.0, 35e6), (0.6, 55e6)])
def test_known_high_pass(share, zero):
    time, current = rf_current(share, zero)
    responses = highpass.response(time, current, OFFSETS, TEST, LO, 150e-9, 250e-9)
    assert responses == pytest.approx([magnitude(f, share, zero) for f in OFFSETS], rel=1e-3)
    fitted_share, fitted_zero = highpass.first_order(OFFSETS, responses)
    assert fitted_share == pytest.approx(share, rel=1e-3)
    assert fitted_zero == pytest.approx(zero, rel=1e-3)


def test_zero_and_share_move_the_right_way():
    low_zero = highpass.first_order(OFFSETS, [magnitude(f, 1.0, 20e6) for f in OFFSETS])
    high_zero = highpass.first_order(OFFSETS, [magnitude(f, 1.0, 40e6) for f in OFFSETS])
    assert high_zero[1] == pytest.approx(2 * low_zero[1], rel=1e-6)
    doubled = highpass.first_order(OFFSETS, [2 * magnitude(f, 1.0, 20e6) for f in OFFSETS])
    assert doubled[0] == pytest.approx(2 * low_zero[0], rel=1e-6)


def test_unequal_sidebands_fail():
    time, current = rf_current(1.0, 35e6, lower_scale=0.3)
    with pytest.raises(MeasureError, match="sidebands"):
        highpass.response(time, current, OFFSETS, TEST, LO, 150e-9, 250e-9)


@pytest.mark.parametrize("responses", [[0.5, 0.4], [0.1, 0.7]])
def test_responses_that_fit_no_high_pass_fail(responses):
    with pytest.raises(MeasureError, match="fits no first-order"):
        highpass.first_order(OFFSETS, responses)


def test_offsets_out_of_order_fail():
    with pytest.raises(MeasureError, match="rising"):
        highpass.first_order(OFFSETS[::-1], [0.8, 0.3])


def test_window_outside_the_record_fails():
    time, current = rf_current(1.0, 35e6)
    with pytest.raises(MeasureError):
        highpass.response(time, current, OFFSETS, TEST, LO, 150e-9, 300e-9)


def test_post_prints_share_and_zero(tmp_path, capsys):
    from measure import post

    time, current = rf_current(0.8, 40e6)
    np.savetxt(tmp_path / "hpf_clocked.txt", np.column_stack([time, current]), fmt="%.15e",
               header="time irf", comments="")
    assert post.main(["hpf_clocked", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["hpf_share"]) == pytest.approx(0.8, abs=0.002)
    assert float(figures["hpf_zero_mhz"]) == pytest.approx(40, abs=0.1)
