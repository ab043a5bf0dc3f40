# ==============================================================================
# test_steps.py : jumps at the second decision's thresholds
# ==============================================================================

import numpy as np
import pytest

from measure import steps
from measure.codes import LSB
from measure.steps import threshold_jumps
from measure.waveform import MeasurementError
from measurement_run import run_main
from test_converter import write_table

GAIN    = 1.08
# Codes relative to mid-scale, four a side, 8 apart and two either side of
# each second-decision threshold (codes 768 and 256). Each input lies half a
# code inside its code, so quantisation adds nothing to the fit.
OFFSETS = np.array([-268, -260, -252, -244, 244, 252, 260, 268])


def inputs_lsb():
    return (OFFSETS + 0.5) / GAIN


def codes_for(inputs_lsb, positive_jump=0, negative_jump=0):
    codes = []
    for x in inputs_lsb:
        code = int(np.floor(GAIN * x + 512 + 1e-9))
        if code >= 768:
            code += positive_jump
        if code >= 256:
            code += negative_jump
        codes.append(code)
    return codes


def test_straight_codes_read_no_jump():
    x = inputs_lsb()
    jumps = threshold_jumps(x * LSB, codes_for(x))
    assert jumps["positive"] == pytest.approx(0, abs=0.01)
    assert jumps["negative"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("jump", [1, -1, 2])
def test_planted_jump_reads_whole(jump):
    x = inputs_lsb()
    jumps = threshold_jumps(x * LSB, codes_for(x, positive_jump=jump))
    assert jumps["positive"] == pytest.approx(jump, abs=0.05)
    assert jumps["negative"] == pytest.approx(0, abs=0.05)


def test_jump_on_the_negative_side_has_its_sign():
    x = inputs_lsb()
    jumps = threshold_jumps(x * LSB, codes_for(x, negative_jump=-1))
    assert jumps["negative"] == pytest.approx(-1, abs=0.05)
    assert jumps["positive"] == pytest.approx(0, abs=0.05)


def test_threshold_outside_the_cluster_fails():
    x = inputs_lsb() + np.sign(inputs_lsb()) * 40
    with pytest.raises(MeasurementError):
        threshold_jumps(x * LSB, codes_for(x))


def test_end_of_range_fails():
    x = inputs_lsb()
    codes = codes_for(x)
    codes[0] = 1023
    with pytest.raises(MeasurementError):
        threshold_jumps(x * LSB, codes)


def test_bench_reads_worst_side(tmp_path, monkeypatch, capsys):
    x = inputs_lsb()
    order = [0, 4, 1, 5, 2, 6, 3, 7]
    inputs = [float(x[index] * LSB) for index in order]
    for positive, negative in ((2, 0), (0, -2)):
        codes = codes_for(x, positive_jump=positive, negative_jump=negative)
        write_table(tmp_path / "converter.txt", [codes[index] for index in order], inputs=inputs)
        status, found = run_main(steps, tmp_path, monkeypatch, capsys)
        assert status == 0
        assert found["step_error_lsb"] == pytest.approx(2, abs=0.05)


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}
