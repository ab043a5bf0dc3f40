# ==============================================================================
# model.py : SNDR and linearity of the model at one corner and sample
# ==============================================================================

import os
import sys
from pathlib import Path

from measure import model_sim
from measure.characterise import characterise, droop_by_last_decision, print_windows
from measure.codes import LSB
from measure.histogram import code_density
from measure.spectrum import analyse
from measure.waveform import MeasurementError, print_figure

CYCLES     = 1993
LENGTH     = 4096
BACKOFF_DB = 0.5                        # tone below the converter's own range
CODES      = 1024
RAMP_HITS  = 20                         # mean hits a code over the own range
RAMP_EDGE  = 4                          # LSB of ramp beyond each end of the range
EDGE_X     = 0.25                       # V a side, where polynomial terms are quoted


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text:
        return 1
    try:
        value = int(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_SEED = {text!r} is not a whole number") from None
    if value < 0:
        raise MeasurementError("SIGNOFF_SEED is negative")
    return value


def tone_amplitude(low, high):
    """Peak of the test tone, -0.5 dBFS of the span between the end transitions."""
    if not high > low:
        raise MeasurementError(f"the range from {low} to {high} V is empty")
    return 10 ** (-BACKOFF_DB / 20) * (high - low) / 2


def gain_error_pct(low, high):
    """Codes per volt against the ideal 1024, from the end transitions."""
    return (((CODES - 2) / CODES) / (high - low) - 1.0) * 100.0


def ramp_span(low, high):
    """Ramp ends and length for RAMP_HITS hits a code across the own range."""
    lsb = (high - low) / (CODES - 2)
    start, stop = low - RAMP_EDGE * lsb, high + RAMP_EDGE * lsb
    conversions = int(round(RAMP_HITS * (stop - start) / lsb))
    return start, stop, conversions


def parameter_figures(values):
    """The model's main parameters, in the units the datasheet quotes."""
    figures = {
        "offset_high_mv": values["offset_high"] * 1e3,
        "offset_low_mv":  values["offset_low"] * 1e3,
        "noise_high_uv":  values["noise_high"] * 1e6,
        "noise_low_uv":   values["noise_low"] * 1e6,
        "delay_1mv_ns":   values["delay_0"] * 1e9,
        "ktc_p_uv":       values["ktc_p"] * 1e6,
        "ktc_n_uv":       values["ktc_n"] * 1e6,
    }
    for side in "pn":
        figures[f"pedestal_{side}_mv"]        = values[f"held_{side}_0"] * 1e3
        figures[f"pedestal_gain_{side}_pct"]  = values[f"held_{side}_1"] * 1e2
        figures[f"pedestal_square_{side}_mv"] = values[f"held_{side}_2"] * EDGE_X ** 2 * 1e3
        figures[f"pedestal_cubic_{side}_mv"]  = values[f"held_{side}_3"] * EDGE_X ** 3 * 1e3
        figures[f"tau_{side}_ps"]             = values[f"tau_{side}_0"] * 1e12
        figures[f"tau_linear_{side}_ps"]      = values[f"tau_{side}_1"] * EDGE_X * 1e12
        figures[f"tau_square_{side}_ps"]      = values[f"tau_{side}_2"] * EDGE_X ** 2 * 1e12
        figures[f"kick_lead_{side}_pct"]      = values[f"kick_lead_{side}"] * 1e2
        figures[f"kick_lag_{side}_pct"]       = values[f"kick_lag_{side}"] * 1e2
        figures[f"droop_step_{side}_mv_us"]   = values[f"droop_step_{side}"] * 1e-3
    figures["droop_1000mv_lsb"]      = droop_by_last_decision(values, 1.0) / LSB
    figures["droop_965mv_lsb"]       = droop_by_last_decision(values, 0.965) / LSB
    figures["droop_still_965mv_lsb"] = droop_by_last_decision(values, 0.965, stepped=False) / LSB
    figures["clock_route_ns"]        = values["clock_route"] * 1e9
    figures["clock_buffer_ns"]       = values["clock_buffer"] * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run_seed = seed()
        parameters, values, details = characterise(str(folder))
        binary = model_sim.compile_model(folder / "model")
        for name in ("range", "sine", "ramp"):
            (folder / name).mkdir(exist_ok=True)

        low, high = model_sim.own_range(binary, folder / "range", parameters)
        amplitude = tone_amplitude(low, high)
        codes = model_sim.run_sine(binary, folder / "sine", parameters, amplitude,
                                   cycles=CYCLES, length=LENGTH, seed=run_seed, noise=True)
        spectrum = analyse(codes, CYCLES)

        start, stop, conversions = ramp_span(low, high)
        linearity = code_density(model_sim.run_ramp(binary, folder / "ramp", parameters,
                                                    start, stop, conversions,
                                                    seed=run_seed, noise=True))

        print(f"own range {low * 1e3:+.2f} to {high * 1e3:+.2f} mV, "
              f"tone {amplitude * 1e3:.2f} mV peak", file=sys.stderr)
        print_windows(details)
        for order, level in spectrum.harmonics_dbc.items():
            print(f"HD{order}: {level:.1f} dBc", file=sys.stderr)
        print_figure("sndr_db", spectrum.sndr_db)
        print_figure("thd_dbc", spectrum.thd_dbc)
        print_figure("dnl_lsb", linearity.dnl_lsb)
        print_figure("inl_lsb", linearity.inl_lsb)
        print_figure("missing_codes", len(linearity.missing))
        print_figure("worst_dnl_code", linearity.worst_dnl_code)
        print_figure("worst_inl_edge", linearity.worst_inl_edge)
        print_figure("gain_error_pct", gain_error_pct(low, high))
        print_figure("range_low_mv", low * 1e3)
        print_figure("range_high_mv", high * 1e3)
        for name, value in parameter_figures(values).items():
            print_figure(name, value)
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
