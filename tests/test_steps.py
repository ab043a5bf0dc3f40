# ==============================================================================
# test_steps.py : jumps at the second decision's thresholds
# ==============================================================================

import os

import numpy as np
import pytest

from measure import steps
from measure.codes import LSB
from measure.steps import threshold_jumps
from measure.waveform import MeasurementError
from measurement_run import run_main
from test_converter import write_table

DECK      = os.path.join(os.path.dirname(__file__), "..", "benches", "converter_steps.sp")
GAIN      = 1.08
THRESHOLD = 240                          # codes from mid-scale, either side
# Codes relative to mid-scale, four a side, 8 apart and two either side of
# each second-decision threshold (codes 752 and 272). Each input lies half a
# code inside its code, so quantisation adds nothing to the fit.
OFFSETS = np.array([-252, -244, -236, -228, 228, 236, 244, 252])


def inputs_lsb():
    return (OFFSETS + 0.5) / GAIN


def taken_for(offsets):
    """Decisions 0 and 1 of an ideal converter for codes relative to mid-scale."""
    return [(int(offset >= 0), int(offset >= (THRESHOLD if offset >= 0 else -THRESHOLD)))
            for offset in offsets]


def codes_for(inputs_lsb, positive_jump=0, negative_jump=0):
    codes = []
    for x, (first, second) in zip(inputs_lsb, taken_for(OFFSETS)):
        code = int(np.floor(GAIN * x + 512 + 1e-9))
        if second:
            code += positive_jump if first else negative_jump
        codes.append(code)
    return codes


def test_straight_codes_read_no_jump():
    x = inputs_lsb()
    jumps = threshold_jumps(x * LSB, codes_for(x), taken_for(OFFSETS))
    assert jumps["positive"] == pytest.approx(0, abs=0.01)
    assert jumps["negative"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("jump", [1, -1, 2])
def test_planted_jump_reads_whole(jump):
    x = inputs_lsb()
    jumps = threshold_jumps(x * LSB, codes_for(x, positive_jump=jump), taken_for(OFFSETS))
    assert jumps["positive"] == pytest.approx(jump, abs=0.05)
    assert jumps["negative"] == pytest.approx(0, abs=0.05)


def test_jump_on_the_negative_side_has_its_sign():
    x = inputs_lsb()
    jumps = threshold_jumps(x * LSB, codes_for(x, negative_jump=-1), taken_for(OFFSETS))
    assert jumps["negative"] == pytest.approx(-1, abs=0.05)
    assert jumps["positive"] == pytest.approx(0, abs=0.05)


def test_corrected_decision_reads_no_jump():
    # A second decision taken the wrong way beside its threshold, whose code
    # the later groups put back on the line
    x = inputs_lsb()
    taken = taken_for(OFFSETS)
    taken[5] = (1, 1)
    jumps = threshold_jumps(x * LSB, codes_for(x), taken)
    assert jumps["positive"] == pytest.approx(0, abs=0.01)


def test_threshold_outside_the_cluster_fails():
    x = inputs_lsb() + np.sign(inputs_lsb()) * 40
    taken = [(first, first) for first, _ in taken_for(OFFSETS)]
    with pytest.raises(MeasurementError):
        threshold_jumps(x * LSB, codes_for(x), taken)


def test_end_of_range_fails():
    x = inputs_lsb()
    codes = codes_for(x)
    codes[0] = 1023
    with pytest.raises(MeasurementError):
        threshold_jumps(x * LSB, codes, taken_for(OFFSETS))


def test_first_decision_against_the_input_fails():
    x = inputs_lsb()
    taken = taken_for(OFFSETS)
    taken[0] = (1, 0)
    with pytest.raises(MeasurementError):
        threshold_jumps(x * LSB, codes_for(x), taken)


def deck_levels():
    """The bench's eight DC inputs in V, in the order it converts them."""
    found = {}
    with open(DECK) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0] == ".param" and fields[1][0] == "d" and fields[1][1:].isdigit():
                found[int(fields[1][1:])] = float(fields[3])
    assert sorted(found) == list(range(8))
    return np.array([found[index] for index in range(8)])


def test_rounding_alone_stays_under_a_code():
    # No jump at all, only the rounding of codes, over the gains, offsets and
    # thresholds that the corners give
    x = deck_levels() / LSB
    worst = 0.0
    for gain in np.linspace(1.06, 1.11, 51):
        for offset in np.linspace(-3, 3, 25):
            for threshold in np.linspace(0.203, 0.227, 9) / LSB:
                codes = np.floor(gain * x + 511.5 + offset)
                taken = [(int(level > 0), int(level > (threshold if level > 0 else -threshold)))
                         for level in x]
                jumps = threshold_jumps(x * LSB, codes, taken)
                worst = max(worst, *(abs(jump) for jump in jumps.values()))
    assert 0.3 < worst < 0.85


# ------------------------------------------------------------------ bench

ORDER = [0, 4, 1, 5, 2, 6, 3, 7]


def write_bench(path, positive=0, negative=0, taken=None):
    x = inputs_lsb()
    codes = codes_for(x, positive_jump=positive, negative_jump=negative)
    taken = taken or taken_for(OFFSETS)
    write_table(path, [codes[index] for index in ORDER],
                inputs=[float(x[index] * LSB) for index in ORDER],
                decisions=[taken[index] for index in ORDER])


@pytest.mark.parametrize("positive, negative", [(2, 0), (0, -2), (2, -1), (-1, 2)])
def test_bench_reads_worst_side(tmp_path, monkeypatch, capsys, positive, negative):
    write_bench(tmp_path / "converter.txt", positive, negative)
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["step_error_lsb"] == pytest.approx(2, abs=0.05)


def test_straight_bench_reads_zero(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path / "converter.txt")
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["step_error_lsb"] == 0


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}


def test_missing_decisions_fail(tmp_path, monkeypatch, capsys):
    x = inputs_lsb()
    write_table(tmp_path / "converter.txt", codes_for(x), inputs=list(x * LSB))
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}


def test_group_driven_on_both_sides_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "converter.txt"
    write_bench(path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    negative = names.index("v(xdut.dacn8)")
    positive = names.index("v(xdut.dacp8)")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        fields[negative] = fields[positive]
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}
