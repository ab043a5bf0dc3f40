# ==============================================================================
# test_histogram.py : code-density DNL and INL
# ==============================================================================

import numpy as np
import pytest

from measure.histogram import code_density, main, read_codes
from measure.waveform import MeasurementError

HITS = 32


def codes_from_hits(hits):
    return np.repeat(np.arange(len(hits)), hits)


def uniform_hits():
    hits = np.full(1024, HITS)
    hits[0] = hits[-1] = 500             # overrange at both ends
    return hits


def ramp_codes(edges, samples_per_lsb=40):
    """Quantise a linear ramp against the given transition levels (LSB)."""
    ramp = np.arange(-2.0, edges[-1] + 2.0, 1.0 / samples_per_lsb) + 0.5 / samples_per_lsb
    return np.searchsorted(edges, ramp, side="right")


# ------------------------------------------------------------------ known answers

def test_ideal_ramp_is_flat():
    result = code_density(codes_from_hits(uniform_hits()))
    assert result.first_code == 1
    assert len(result.dnl) == 1022
    assert result.dnl_lsb == pytest.approx(0.0, abs=1e-12)
    assert result.inl_lsb == pytest.approx(0.0, abs=1e-12)


def test_missing_code_reads_minus_one():
    hits = uniform_hits()
    hits[500] = 0
    hits[501] = 2 * HITS
    result = code_density(codes_from_hits(hits))
    assert result.dnl[500 - result.first_code] == pytest.approx(-1.0)
    assert result.dnl[501 - result.first_code] == pytest.approx(1.0)
    assert result.worst_dnl_code in (500, 501)
    assert result.inl_lsb == pytest.approx(1.0)
    assert result.worst_inl_edge == 501
    assert result.missing == [500]


def test_missing_codes_listed_in_order():
    hits = uniform_hits()
    for code in (700, 12, 511):
        hits[code] = 0
        hits[code + 1] = 2 * HITS
    result = code_density(codes_from_hits(hits))
    assert result.missing == [12, 511, 700]
    assert code_density(codes_from_hits(uniform_hits())).missing == []


def test_wide_code_reads_its_width():
    # code 400 is 1.6 LSB wide, the others 1 LSB
    widths = np.ones(1023)
    widths[400] = 1.6
    edges = np.cumsum(widths)
    result = code_density(ramp_codes(edges))
    assert result.dnl[400 - result.first_code] == pytest.approx(0.6, abs=0.03)
    assert result.worst_dnl_code == 400
    assert result.dnl_lsb == pytest.approx(0.6, abs=0.03)
    # the end-point line spreads the extra 0.6 LSB over the range
    assert result.inl_lsb == pytest.approx(0.6 * (1 - 400 / 1022), abs=0.05)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_worst_is_picked_in_either_order(wide, narrow):
    hits = uniform_hits()
    hits[wide] = HITS + 24              # +0.75 LSB
    hits[narrow] = HITS - 16            # -0.5 LSB
    hits[900] = HITS - 8                # keeps the mean at HITS
    result = code_density(codes_from_hits(hits))
    assert result.dnl_lsb == pytest.approx(0.75)
    assert result.worst_dnl_code == wide
    assert result.dnl[narrow - result.first_code] == pytest.approx(-0.5)


@pytest.mark.parametrize("high, low", [(200, 800), (800, 200)])
def test_worst_inl_in_either_order(high, low):
    # +0.5 LSB of INL built up at one edge and -0.8 LSB at the other
    hits = uniform_hits()
    hits[high - 1] = HITS + 16
    hits[high] = HITS - 16
    hits[low - 1] = HITS - 26
    hits[low] = HITS + 26
    result = code_density(codes_from_hits(hits))
    assert result.inl_lsb == pytest.approx(26 / HITS)
    assert result.worst_inl_edge == low
    assert result.inl[high - result.first_code] == pytest.approx(0.5)


# ------------------------------------------------------------------ bad input

def test_too_few_hits_fail():
    hits = uniform_hits()
    hits[1:-1] = 15
    with pytest.raises(MeasurementError):
        code_density(codes_from_hits(hits))


def test_out_of_range_code_fails():
    with pytest.raises(MeasurementError):
        code_density(np.append(codes_from_hits(uniform_hits()), 1024))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n13\nthirteen\n14\n")
    with pytest.raises(MeasurementError):
        read_codes(path)
    assert main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_codes(tmp_path / "none.txt")
    assert main([str(tmp_path / "none.txt")]) == 1


def test_empty_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n")
    with pytest.raises(MeasurementError):
        read_codes(path)


def test_command_prints_figures(tmp_path, capsys):
    hits = uniform_hits()
    hits[500] = 0
    hits[501] = 2 * HITS
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} 0.0\n" for code in codes_from_hits(hits)))
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = 1.0000" in printed
    assert "inl_lsb = 1.0000" in printed
    assert "missing_codes = 1" in printed
