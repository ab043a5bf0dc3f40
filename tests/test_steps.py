# ==============================================================================
# test_steps.py : jumps at decision 5's thresholds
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
UNITS     = [240, 128, 64, 32, 16, 16]  # groups stepped after decisions 0 to 5
# Codes relative to mid-scale, four a side, two either side of decision 5's
# thresholds at +/-32 codes and inside decisions 3 and 4's thresholds at
# +/-48 and +/-16 codes. Each input lies half a code inside its code, so
# quantisation adds nothing to the fit.
OFFSETS = np.array([-44, -40, -28, -20, 20, 28, 40, 44])


def inputs_lsb():
    return (OFFSETS + 0.5) / GAIN


def decided(offset):
    """Decisions 0 to 5 of an ideal converter for a code relative to mid-scale."""
    residue, taken = offset + 0.5, []
    for units in UNITS:
        taken.append(int(residue > 0))
        residue += -units if taken[-1] else units
    return tuple(taken)


def taken_for(offsets):
    return [decided(offset) for offset in offsets]


def codes_for(inputs_lsb, positive_jump=0, negative_jump=0):
    codes = []
    for x, taken in zip(inputs_lsb, taken_for(OFFSETS)):
        code = int(np.floor(GAIN * x + 512 + 1e-9))
        if taken[5]:
            code += positive_jump if taken[0] else negative_jump
        codes.append(code)
    return codes


def test_ideal_decisions_split_at_decision_5():
    taken = taken_for(OFFSETS)
    assert [t[5] for t in taken] == [0, 0, 1, 1, 0, 0, 1, 1]
    assert {t[:5] for t in taken[4:]} == {(1, 0, 0, 0, 1)}
    assert {t[:5] for t in taken[:4]} == {(0, 1, 1, 1, 0)}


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


def test_prefix_that_changes_within_a_side_fails():
    # An input past decision 4's threshold is compared by decision 5 with
    # another threshold, so its decision 5 no longer splits the side
    x = inputs_lsb()
    taken = taken_for(OFFSETS)
    taken[4] = (1, 0, 0, 0, 0, 1)
    with pytest.raises(MeasurementError):
        threshold_jumps(x * LSB, codes_for(x), taken)


def test_threshold_outside_the_cluster_fails():
    x = inputs_lsb()
    taken = [t[:5] + (1,) for t in taken_for(OFFSETS)]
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
    taken[0] = (1,) + taken[0][1:]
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


def test_deck_levels_keep_the_prefix():
    # Over the gains and offsets that the corners can give, each side's
    # decisions 0 to 4 agree and decision 5 splits it two and two
    x = deck_levels() / LSB
    for gain in np.linspace(0.98, 1.14, 17):
        for offset in np.linspace(-3, 3, 13):
            taken = [decided(gain * level + offset - 0.5) for level in x]
            for side in (0, 1):
                mine = [t for t in taken if t[0] == side]
                assert len({t[:5] for t in mine}) == 1
                assert sorted(t[5] for t in mine) == [0, 0, 1, 1]


def test_rounding_alone_stays_under_a_code():
    # No jump at all, only the rounding of codes, over the same gains and offsets
    x = deck_levels() / LSB
    worst = 0.0
    for gain in np.linspace(0.98, 1.14, 33):
        for offset in np.linspace(-3, 3, 25):
            codes = np.floor(gain * x + 512 + offset)
            taken = [decided(gain * level + offset - 0.5) for level in x]
            jumps = threshold_jumps(x * LSB, codes, taken)
            worst = max(worst, *(abs(jump) for jump in jumps.values()))
    assert 0.2 < worst < 0.5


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


@pytest.mark.parametrize("count", [0, 2])
def test_missing_decisions_fail(tmp_path, monkeypatch, capsys, count):
    # no driver inputs at all, or those of b9 and b8 alone
    x = inputs_lsb()
    taken = [t[:count] for t in taken_for(OFFSETS)] if count else None
    write_table(tmp_path / "converter.txt", codes_for(x), inputs=list(x * LSB), decisions=taken)
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}


@pytest.mark.parametrize("group", [9, 4])
def test_group_driven_on_both_sides_fails(tmp_path, monkeypatch, capsys, group):
    path = tmp_path / "converter.txt"
    write_bench(path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    negative = names.index(f"v(xdut.dacn{group})")
    positive = names.index(f"v(xdut.dacp{group})")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        fields[negative] = fields[positive]
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, found = run_main(steps, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}
