# ==============================================================================
# test_codes.py : best-fit line, INL, offset and gain error
# ==============================================================================

import numpy as np
import pytest

from measure.codes import LSB, best_fit, code_from_bits
from measure.waveform import MeasurementError

# Residual patterns orthogonal to a constant and to the inputs, so the fit
# leaves them exactly as they are.
STEPS = np.array([-3.0, -1.0, 1.0, 3.0])
BOW   = np.array([1.0, -1.0, -1.0, 1.0])
TILT  = np.array([-1.0, 3.0, -3.0, 1.0])
INPUTS = STEPS * 100 * LSB


def ideal(inputs, offset=0.0, gain=1.0):
    return gain * inputs / LSB + 511.5 + offset


def test_ideal_line_is_clean():
    fit = best_fit(INPUTS, ideal(INPUTS))
    assert fit["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert fit["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert fit["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_offset_has_its_sign():
    assert best_fit(INPUTS, ideal(INPUTS, offset=2.0))["offset_lsb"] == pytest.approx(2.0)
    assert best_fit(INPUTS, ideal(INPUTS, offset=-2.0))["offset_lsb"] == pytest.approx(-2.0)


def test_gain_error_in_percent():
    assert best_fit(INPUTS, ideal(INPUTS, gain=1.02))["gain_error_pct"] == pytest.approx(2.0)
    assert best_fit(INPUTS, ideal(INPUTS, gain=0.97))["gain_error_pct"] == pytest.approx(-3.0)


def test_range_ends_follow_gain_and_offset():
    fit = best_fit(INPUTS, ideal(INPUTS))
    assert fit["range_low_mv"] == pytest.approx(-511 * LSB * 1e3)
    assert fit["range_high_mv"] == pytest.approx(511 * LSB * 1e3)

    # a gain of 1.1 shrinks both ends by that factor, an offset of +2 LSB
    # moves both down by 2 LSB of input over that gain
    fit = best_fit(INPUTS, ideal(INPUTS, offset=2.0, gain=1.1))
    assert fit["range_low_mv"] == pytest.approx(-513 / 1.1 * LSB * 1e3)
    assert fit["range_high_mv"] == pytest.approx(509 / 1.1 * LSB * 1e3)


def test_bow_is_seen_whole():
    fit = best_fit(INPUTS, ideal(INPUTS) + 0.7 * BOW)
    assert fit["inl_lsb"] == pytest.approx(0.7)
    assert fit["offset_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bow, tilt", [(0.5, 0.1), (0.5, -0.1), (-0.5, 0.1), (-0.5, -0.1)])
def test_worst_residual_either_sign_and_order(bow, tilt):
    # residuals are 0.4, 0.2, 0.6 and 0.8 in magnitude, the 0.8 at a
    # different place and with a different sign in each case
    fit = best_fit(INPUTS, ideal(INPUTS) + bow * BOW + tilt * TILT)
    assert fit["inl_lsb"] == pytest.approx(0.8)


def test_reversed_order_gives_the_same_figures():
    codes = ideal(INPUTS) + 0.5 * BOW + 0.1 * TILT
    forward = best_fit(INPUTS, codes)
    backward = best_fit(INPUTS[::-1], codes[::-1])
    for name in forward:
        assert backward[name] == pytest.approx(forward[name])


def test_clipped_or_short_input_fails():
    with pytest.raises(MeasurementError):
        best_fit(INPUTS, [0, 300, 600, 900])
    with pytest.raises(MeasurementError):
        best_fit(INPUTS[:2], ideal(INPUTS[:2]))
    with pytest.raises(MeasurementError):
        best_fit([0.1, 0.1, 0.1], [600, 601, 602])


def test_bits_are_offset_binary_msb_first():
    assert code_from_bits([1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 512
    assert code_from_bits([0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 1
    with pytest.raises(MeasurementError):
        code_from_bits([1, 0, 1])
    with pytest.raises(MeasurementError):
        code_from_bits([1, 0, 0, 0, 0, 0, 0, 0, 0, 2])
