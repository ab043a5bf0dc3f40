# ==============================================================================
# test_midscale.py : codes across the first decision's threshold
# ==============================================================================

import numpy as np
import pytest

from measure import midscale
from measure.codes import LSB
from measurement_run import run_main
from test_converter import write_table

CENTRE  = 3.37                          # LSB, the sample's own threshold
OFFSETS = np.round(np.arange(-10, 11) * 0.4, 1)     # LSB from the threshold
# the deck's order, 8 steps at a time, neighbouring inputs apart in time
ORDER   = [(10 + 8 * slot) % 21 for slot in range(21)]
RISING  = list(range(21))
FALLING = list(range(20, -1, -1))
GAIN    = 1.075                         # codes per LSB, as at the slow corners
OFFSET  = -2.3                          # codes


def search_lines(threshold=CENTRE, steps=9, low=-25.6, high=25.6):
    lines = ["trial_lsb positive"]
    for _ in range(steps):
        middle = 0.5 * (low + high)
        positive = int(middle > threshold)
        lines.append(f"{middle:g} {positive}")
        if positive:
            high = middle
        else:
            low = middle
    return lines


def write_search(folder, lines=None):
    (folder / midscale.SEARCH_FILE).write_text("\n".join(lines or search_lines()) + "\n")


def ideal_codes(offsets=OFFSETS, centre=CENTRE):
    return [int(np.floor(centre + offset + 512)) for offset in offsets]


def gain_codes(offsets=OFFSETS, centre=CENTRE, gain=GAIN):
    return [int(np.floor(512 + OFFSET + gain * (centre + offset))) for offset in offsets]


def remove_code(codes, missing, width=1):
    """The codes of a converter in which code missing and the width - 1 above it never appear."""
    return [code + width if code >= missing else code for code in codes]


def write_run(folder, codes, order=ORDER, offsets=OFFSETS, centre=CENTRE, warmup=(0, 1023)):
    """The search and the conversions, after the two at -0.5 V and +0.5 V that the deck puts first."""
    write_search(folder)
    inputs = [-0.5, 0.5][:len(warmup)] + [(centre + offsets[index]) * LSB for index in order]
    write_table(folder / midscale.DATA_FILE, list(warmup) + [codes[index] for index in order], inputs=inputs)


def run(folder, monkeypatch, capsys):
    return run_main(midscale, folder, monkeypatch, capsys)


# ------------------------------------------------------------------ threshold search

def test_search_finds_its_threshold():
    found, width = midscale.threshold(midscale.read_search_lines(search_lines()))
    assert found == pytest.approx(CENTRE, abs=0.06)
    assert width == pytest.approx(0.1, abs=1e-6)


def test_negative_threshold_has_its_sign():
    found, _ = midscale.threshold(midscale.read_search_lines(search_lines(threshold=-7.9)))
    assert found == pytest.approx(-7.9, abs=0.06)


# ------------------------------------------------------------------ known answers

def test_ideal_codes_step_by_one(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, ideal_codes())
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["threshold_lsb"] == pytest.approx(CENTRE, abs=0.06)
    assert found["max_step_codes"] == 1
    assert found["reversed_steps"] == 0
    assert found["missing_codes"] == 0


def test_gain_error_leaves_every_code(tmp_path, monkeypatch, capsys):
    codes = gain_codes()
    assert (codes[0], codes[-1]) == (509, 517)
    write_run(tmp_path, codes)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["missing_codes"] == 0
    assert found["max_step_codes"] == 1


@pytest.mark.parametrize("missing", [510, 513, 517], ids=["low", "middle", "high"])
def test_removed_code_fails(tmp_path, monkeypatch, capsys, missing):
    write_run(tmp_path, remove_code(gain_codes(), missing))
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found["missing_codes"] == 1
    assert found["max_step_codes"] == 2


def test_removed_code_is_named(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, remove_code(gain_codes(), 513))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert midscale.main() != 0
    printed = capsys.readouterr()
    assert "missing_codes = 1" in printed.out
    assert "code 513 missing between 509 and 518" in printed.err


@pytest.mark.parametrize("order", [ORDER, RISING, FALLING], ids=["interleaved", "rising", "falling"])
@pytest.mark.parametrize("width", [1, 2], ids=["one_code", "two_codes"])
def test_time_order_does_not_matter(tmp_path, monkeypatch, capsys, order, width):
    write_run(tmp_path, remove_code(gain_codes(), 513, width), order=order)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found["missing_codes"] == width
    assert found["max_step_codes"] == width + 1
    assert found["reversed_steps"] == 0


def test_two_code_gap_reads_two(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, remove_code(gain_codes(), 512, 2))
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found["missing_codes"] == 2
    assert found["max_step_codes"] == 3


def test_missing_codes_counts_the_gap_only():
    assert midscale.missing_codes([509, 509, 510, 512, 512, 515]) == 3
    assert midscale.missing_codes([515, 512, 512, 510, 509, 509]) == 3
    assert midscale.missing_codes([511, 511, 511]) == 0


@pytest.mark.parametrize("place", [1, 19], ids=["low_end", "high_end"])
@pytest.mark.parametrize("jump, expected", [(1, 2), (2, 3)], ids=["skipped_code", "three_codes"])
def test_planted_step_reads_whole(tmp_path, monkeypatch, capsys, place, jump, expected):
    codes = ideal_codes()
    assert codes[place + 1] - codes[place] == 1
    codes = codes[:place + 1] + [code + jump for code in codes[place + 1:]]
    write_run(tmp_path, codes)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found["max_step_codes"] == expected
    assert found["missing_codes"] == jump
    assert found["reversed_steps"] == 0


def test_reversed_code_is_counted(tmp_path, monkeypatch, capsys):
    codes = ideal_codes()
    assert (codes[6], codes[7]) == (513, 514)
    codes[6], codes[7] = codes[7], codes[6]
    write_run(tmp_path, codes)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["reversed_steps"] == 1
    assert found["max_step_codes"] == 1
    assert found["missing_codes"] == 0


@pytest.mark.parametrize("warmup", [(1, 1023), (0, 1022), (1023, 0), (0,), ()])
def test_stale_or_missing_warmup_fails(tmp_path, monkeypatch, capsys, warmup):
    # a code bit that never toggled reads its old level, and a run without
    # the two conversions before the ladder has no way to show that
    write_run(tmp_path, ideal_codes(), warmup=warmup)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}


# ------------------------------------------------------------------ bad input

def damage_search(folder, kind):
    path = folder / midscale.SEARCH_FILE
    lines = path.read_text().splitlines()
    if kind == "absent":
        path.unlink()
        return
    if kind == "garbled":
        lines[3] = lines[3].replace(".", "x", 1) if "." in lines[3] else "x 1"
    elif kind == "header":
        lines = lines[1:]
    elif kind == "one_sided":
        lines = ["trial_lsb positive", "0 1", "-12.8 1", "-19.2 1"]
    elif kind == "coarse":
        lines = lines[:4]
    elif kind == "disordered":
        lines = ["trial_lsb positive", "0 1", "-12.8 0", "-6.4 1", "-9.6 1", "-11.2 0", "1 0"]
    elif kind == "empty":
        lines = ["trial_lsb positive"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", ["absent", "garbled", "header", "one_sided", "coarse", "disordered", "empty"])
def test_damaged_search_fails_without_figures(tmp_path, monkeypatch, capsys, kind):
    write_run(tmp_path, ideal_codes())
    damage_search(tmp_path, kind)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}


@pytest.mark.parametrize("kind", ["absent", "garbled", "short", "spacing", "half_spacing", "off_centre",
                                  "half_step_off", "end_code"])
def test_damaged_conversions_fail_without_figures(tmp_path, monkeypatch, capsys, kind):
    path = tmp_path / midscale.DATA_FILE
    if kind == "short":
        write_run(tmp_path, ideal_codes()[:20], order=RISING[:20], offsets=OFFSETS[:20])
    elif kind == "spacing":
        write_run(tmp_path, ideal_codes(OFFSETS * 2), offsets=OFFSETS * 2)
    elif kind == "half_spacing":
        write_run(tmp_path, ideal_codes(OFFSETS / 2), offsets=OFFSETS / 2)
    elif kind == "off_centre":
        write_run(tmp_path, ideal_codes(centre=CENTRE + 1), centre=CENTRE + 1)
    elif kind == "half_step_off":
        write_run(tmp_path, ideal_codes(centre=CENTRE - 0.2), centre=CENTRE - 0.2)
    elif kind == "end_code":
        codes = ideal_codes()
        codes[0] = 0
        write_run(tmp_path, codes)
    else:
        write_run(tmp_path, ideal_codes())
        if kind == "absent":
            path.unlink()
        else:
            lines = path.read_text().splitlines()
            lines[100] = lines[100].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}
