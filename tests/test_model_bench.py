# ==============================================================================
# test_model_bench.py : tone, range and seed of the model bench
# ==============================================================================

import pytest

from measure import model
from measure.waveform import MeasurementError


def test_tone_is_half_a_decibel_below_the_range():
    assert model.tone_amplitude(-0.5, 0.5) == pytest.approx(0.47203, abs=1e-5)
    assert model.tone_amplitude(-0.46, 0.44) == pytest.approx(0.45 * 0.944061, rel=1e-5)
    with pytest.raises(MeasurementError):
        model.tone_amplitude(0.46, -0.46)


def test_gain_error_sign():
    # 1022 code steps across 1022 ideal LSB is no gain error
    assert model.gain_error_pct(-511 / 1024, 511 / 1024) == pytest.approx(0.0, abs=1e-9)
    # a range shrunk by the top-plate parasitic reads as more codes a volt
    assert model.gain_error_pct(-0.46, 0.46) == pytest.approx(8.483, abs=0.01)
    assert model.gain_error_pct(-0.52, 0.52) < 0


def test_ramp_covers_the_range_with_enough_hits():
    start, stop, conversions = model.ramp_span(-0.46, 0.46)
    assert start < -0.46 and stop > 0.46
    assert conversions / 1022 >= 16


def test_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert model.seed() == 1
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    assert model.seed() == 4
    monkeypatch.setenv("SIGNOFF_SEED", "four")
    with pytest.raises(MeasurementError):
        model.seed()


def test_kickback_figures_per_side():
    from measure.characterise import PARAMETER_NAMES
    values = {name: 0.0 for name in PARAMETER_NAMES}
    values.update({"kick_lead_p": 0.0014, "kick_lead_n": 0.0015,
                   "kick_lag_p": 0.0023, "kick_lag_n": 0.0027})
    figures = model.parameter_figures(values)
    assert figures["kick_lead_p_pct"] == pytest.approx(0.14)
    assert figures["kick_lead_n_pct"] == pytest.approx(0.15)
    assert figures["kick_lag_p_pct"] == pytest.approx(0.23)
    assert figures["kick_lag_n_pct"] == pytest.approx(0.27)


def test_noise_figures_per_common_mode():
    from measure.characterise import PARAMETER_NAMES
    values = {name: 0.0 for name in PARAMETER_NAMES}
    values.update({"noise_high": 279e-6, "noise_low": 216e-6})
    figures = model.parameter_figures(values)
    assert figures["noise_high_uv"] == pytest.approx(279.0)
    assert figures["noise_low_uv"] == pytest.approx(216.0)
