# ==============================================================================
# test_agreement.py : model codes against transistor codes
# ==============================================================================

from pathlib import Path

import pytest

from measure import agreement
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

TRANSISTOR = [583, 13, 868, 298, 1010, 440, 725, 155]


# ------------------------------------------------------------------ code comparison

def test_equal_codes_agree():
    assert agreement.code_error(TRANSISTOR, list(TRANSISTOR)) == 0


@pytest.mark.parametrize("index, shift", [(0, 1), (4, -2), (7, 3)])
def test_largest_difference_in_both_orders(index, shift):
    model = list(TRANSISTOR)
    model[index] += shift
    model[2] += 1
    assert agreement.code_error(TRANSISTOR, model) == max(abs(shift), 1)
    assert agreement.code_error(model, TRANSISTOR) == max(abs(shift), 1)


def test_length_mismatch_fails():
    with pytest.raises(MeasurementError):
        agreement.code_error(TRANSISTOR, TRANSISTOR[:7])
    with pytest.raises(MeasurementError):
        agreement.code_error(TRANSISTOR[:7], TRANSISTOR)
    with pytest.raises(MeasurementError):
        agreement.code_error([], [])


@pytest.mark.parametrize("bad", [1024, -1, 12.5, "13"])
def test_garbled_code_fails(bad):
    model = list(TRANSISTOR)
    model[1] = bad
    with pytest.raises(MeasurementError):
        agreement.code_error(TRANSISTOR, model)


# ------------------------------------------------------------------ converter deck

def test_converter_deck_inlines_project_includes():
    text = agreement.converter_deck(ROOT, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "mikrosar converter, eight DC inputs"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".subckt mikrosar" in text
    assert "benches/converter_fixture.sp" not in text
    assert "$ROOT" not in text
    assert f'simulation="{ROOT}/build/cosim/sar_cosim.so"' in text


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include missing.sp\n")
    with pytest.raises(MeasurementError):
        agreement.expand("deck.sp", tmp_path)
    with pytest.raises(MeasurementError):
        agreement.expand("nothing.sp", tmp_path)
