# ==============================================================================
# test_spectrum.py : coherent spectrum, THD and SNDR
# ==============================================================================

import math

import numpy as np
import pytest

from measure.spectrum import analyse, folded_bin
from measure.waveform import MeasurementError

LENGTH = 64
CYCLES = 31


def tone(amplitude=0.5, cycles=CYCLES, length=LENGTH, harmonics=None, spurs=None, offset=0.0):
    """Samples of a sine with harmonics {order: dBc} and spurs {bin: dBc}, phases fixed."""
    index = np.arange(length)
    phase = 2 * np.pi * cycles * index / length
    signal = offset + amplitude * np.sin(phase + 0.3)
    for order, level in (harmonics or {}).items():
        signal += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.7 * order)
    for bin, level in (spurs or {}).items():
        signal += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * bin * index / length)
    return signal


def power_sum_dbc(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# ------------------------------------------------------------------ known answers

def test_planted_third_harmonic():
    result = analyse(tone(harmonics={3: -50.0}), CYCLES)
    assert result.thd_dbc == pytest.approx(-50.0, abs=0.5)
    assert result.harmonics_dbc[3] == pytest.approx(-50.0, abs=0.01)
    assert result.sndr_db == pytest.approx(50.0, abs=0.5)


def test_second_harmonic_folds_past_nyquist():
    # 2 x 31 = 62 lies above 32, so it aliases to bin 2
    assert folded_bin(2, CYCLES, LENGTH) == 2
    result = analyse(tone(harmonics={2: -60.0}), CYCLES)
    assert result.harmonic_bins[2] == 2
    assert result.harmonics_dbc[2] == pytest.approx(-60.0, abs=0.01)
    assert result.thd_dbc == pytest.approx(-60.0, abs=0.01)


def test_every_harmonic_is_summed():
    levels = {2: -70.0, 3: -55.0, 5: -62.0, 9: -75.0}
    result = analyse(tone(harmonics=levels), CYCLES)
    assert result.thd_dbc == pytest.approx(power_sum_dbc(levels.values()), abs=0.01)


def test_amplitude_factor_of_two():
    small = analyse(tone(amplitude=0.25, harmonics={3: -50.0}), CYCLES)
    large = analyse(tone(amplitude=0.5, harmonics={3: -44.0}), CYCLES)
    assert small.tone_amplitude == pytest.approx(0.25, rel=1e-6)
    assert large.tone_amplitude == pytest.approx(0.5, rel=1e-6)
    assert large.thd_dbc - small.thd_dbc == pytest.approx(6.0, abs=0.05)


def test_sndr_counts_what_thd_leaves_out():
    result = analyse(tone(harmonics={3: -60.0}, spurs={10: -50.0}, offset=0.1), CYCLES)
    assert result.thd_dbc == pytest.approx(-60.0, abs=0.01)
    assert result.sndr_db == pytest.approx(-power_sum_dbc([-60.0, -50.0]), abs=0.01)


def test_other_record_length():
    result = analyse(tone(cycles=61, length=128, harmonics={3: -66.0}), 61)
    assert result.harmonic_bins[3] == 55
    assert result.thd_dbc == pytest.approx(-66.0, abs=0.01)


# ------------------------------------------------------------------ bad records

@pytest.mark.parametrize("record", [None, [], np.zeros(8), [[0.1, 0.2]] * 32,
                                    ["a"] * LENGTH], ids=["missing", "empty", "short", "two_dim", "text"])
def test_unusable_record(record):
    with pytest.raises(MeasurementError):
        analyse(record, CYCLES)


def test_value_not_finite():
    record = tone()
    record[17] = np.nan
    with pytest.raises(MeasurementError):
        analyse(record, CYCLES)


def test_tone_off_its_bin():
    index = np.arange(LENGTH)
    record = 0.5 * np.sin(2 * np.pi * 31.1 * index / LENGTH)
    with pytest.raises(MeasurementError, match="coherent"):
        analyse(record, CYCLES)


def test_tone_in_another_bin():
    with pytest.raises(MeasurementError):
        analyse(tone(cycles=29), CYCLES)


@pytest.mark.parametrize("cycles", [32, 40, 0, 16])
def test_cycles_that_cannot_be_coherent(cycles):
    with pytest.raises(MeasurementError):
        analyse(tone(), cycles)
