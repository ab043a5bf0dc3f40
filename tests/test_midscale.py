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
OFFSETS = np.arange(-4, 5)              # LSB from the threshold
# the deck's order, neighbouring inputs apart in time
ORDER   = [4, 0, 8, 2, 6, 3, 7, 1, 5]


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


def write_run(folder, codes, order=ORDER, offsets=OFFSETS, centre=CENTRE):
    write_search(folder)
    inputs = [(centre + offsets[index]) * LSB for index in order]
    write_table(folder / midscale.DATA_FILE, [codes[index] for index in order], inputs=inputs)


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


@pytest.mark.parametrize("place", [0, 7], ids=["first", "last"])
@pytest.mark.parametrize("jump, expected", [(1, 2), (2, 3)], ids=["skipped_code", "three_codes"])
def test_planted_step_reads_whole(tmp_path, monkeypatch, capsys, place, jump, expected):
    codes = ideal_codes()
    codes = codes[:place + 1] + [code + jump for code in codes[place + 1:]]
    write_run(tmp_path, codes)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["max_step_codes"] == expected
    assert found["reversed_steps"] == 0


@pytest.mark.parametrize("order", [ORDER, list(range(9)), list(range(8, -1, -1))],
                         ids=["interleaved", "rising", "falling"])
def test_time_order_does_not_matter(tmp_path, monkeypatch, capsys, order):
    codes = ideal_codes()
    codes = codes[:3] + [code + 2 for code in codes[3:]]
    write_run(tmp_path, codes, order=order)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["max_step_codes"] == 3


def test_reversed_code_is_counted(tmp_path, monkeypatch, capsys):
    codes = ideal_codes()
    codes[5], codes[6] = codes[6], codes[5]
    write_run(tmp_path, codes)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["reversed_steps"] == 1
    assert found["max_step_codes"] == 2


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


@pytest.mark.parametrize("kind", ["absent", "garbled", "short", "spacing", "off_centre", "end_code"])
def test_damaged_conversions_fail_without_figures(tmp_path, monkeypatch, capsys, kind):
    path = tmp_path / midscale.DATA_FILE
    if kind == "short":
        write_run(tmp_path, ideal_codes()[:8], order=list(range(8)), offsets=OFFSETS[:8])
    elif kind == "spacing":
        write_run(tmp_path, ideal_codes(OFFSETS * 2), offsets=OFFSETS * 2)
    elif kind == "off_centre":
        write_run(tmp_path, ideal_codes(centre=CENTRE + 1), centre=CENTRE + 1)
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
