# ==============================================================================
# test_sampler.py : held-sample THD and pedestal from the sampler bench
# ==============================================================================

import math

import numpy as np
import pytest

from measure import sampler
from measurement_run import run_main, write_columns

SUPPLY    = 1.2
VCM       = 0.75
AMPLITUDE = 0.5                         # V peak, differential
FRAME     = sampler.FRAME
CLOCK     = sampler.CLOCK
START     = 2e-9
TRACK     = 3 * CLOCK
GRID      = 1e-9
FIN       = sampler.CYCLES / (sampler.RECORD * FRAME)


def ramp(time, at, width, high, low):
    return high + (low - high) * np.clip((time - at) / width, 0.0, 1.0)


def held_value(source, gain, cubic):
    return gain * source + cubic * source ** 3


def write_record(path, gain=1.03, cubic=0.0, frames=None, drop=None, skew=0.0):
    """Bench table in which each plate tracks, then steps to its held value as smp falls."""
    frames = frames or sampler.SETTLE + sampler.RECORD
    drive = START + TRACK + FRAME * np.arange(frames)
    drive[-1] += skew
    falls = drive + 0.05e-9
    stop = drive[-1] + CLOCK
    time = np.unique(np.concatenate([np.arange(0.0, stop, GRID), drive, falls,
                                     falls + 0.05e-9, falls + 0.1e-9,
                                     drive - TRACK, drive - TRACK + 0.1e-9]))

    def source(t):
        return 0.5 * AMPLITUDE * np.sin(2 * np.pi * FIN * t + 0.4)

    columns = {
        "v(src_p)": VCM + source(time),
        "v(src_n)": VCM - source(time),
        "v(sample_in)": np.full_like(time, SUPPLY),
        "v(smp)": np.full_like(time, SUPPLY),
        "v(vdd)": np.full_like(time, SUPPLY),
    }
    half = source(time)
    for edge, fall in zip(drive, falls):
        columns["v(sample_in)"] = np.minimum(columns["v(sample_in)"], ramp(time, edge - 0.05e-9, 0.1e-9, SUPPLY, 0.0)
                                             + SUPPLY * (time > edge + FRAME - TRACK - 1e-9))
        columns["v(smp)"] = np.minimum(columns["v(smp)"], ramp(time, fall - 0.05e-9, 0.1e-9, SUPPLY, 0.0)
                                       + SUPPLY * (time > edge + FRAME - TRACK - 1e-9))
        hold = (time > fall) & (time < edge + FRAME - TRACK)
        half[hold] = 0.5 * held_value(2 * source(fall), gain, cubic)
    columns["v(top_p)"] = VCM + half
    columns["v(top_n)"] = VCM - half
    if drop:
        del columns[drop]

    write_columns(path, {"time": time, **columns}, digits=12)


def expected_thd(gain, cubic):
    # x^3 = A^3 (3 sin - sin 3) / 4 for x = A sin
    fundamental = gain * AMPLITUDE + 0.75 * cubic * AMPLITUDE ** 3
    third = 0.25 * cubic * AMPLITUDE ** 3
    return 20 * math.log10(abs(third / fundamental))


def expected_gain_pct(gain, cubic):
    # least-squares slope of gain x + cubic x^3 on a sine: E[x^4] / E[x^2] = 3 A^2 / 4
    return 100 * (gain + 0.75 * cubic * AMPLITUDE ** 2 - 1)


def run(folder, monkeypatch, capsys):
    return run_main(sampler, folder, monkeypatch, capsys)


# ------------------------------------------------------------------ known answers

@pytest.mark.parametrize("gain, cubic", [(1.03, -0.02), (1.03, -0.04), (0.96, 0.01)])
def test_held_record(tmp_path, monkeypatch, capsys, gain, cubic):
    write_record(tmp_path / sampler.DATA_FILE, gain=gain, cubic=cubic)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["thd_dbc"] == pytest.approx(expected_thd(gain, cubic), abs=0.1)
    assert found["sndr_db"] == pytest.approx(-expected_thd(gain, cubic), abs=0.1)
    assert found["pedestal_gain_pct"] == pytest.approx(expected_gain_pct(gain, cubic), abs=0.01)


def test_sample_is_read_in_hold(tmp_path):
    # The plates track the input without error, so only the step after smp
    # falls carries the cubic term.
    write_record(tmp_path / sampler.DATA_FILE, gain=1.0, cubic=-0.03)
    figures = sampler.measure(sampler.read_table(tmp_path / sampler.DATA_FILE))
    assert figures["held"].thd_dbc == pytest.approx(expected_thd(1.0, -0.03), abs=0.1)
    assert figures["tracked"].thd_dbc < -100


# ------------------------------------------------------------------ bad input

def test_missing_file(tmp_path, monkeypatch, capsys):
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}


@pytest.mark.parametrize("column", ["v(top_n)", "v(smp)", "v(src_p)"])
def test_missing_column(tmp_path, monkeypatch, capsys, column):
    write_record(tmp_path / sampler.DATA_FILE, drop=column)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}


def test_garbled_file(tmp_path, monkeypatch, capsys):
    path = tmp_path / sampler.DATA_FILE
    write_record(path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}


def test_too_few_samples(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / sampler.DATA_FILE, frames=sampler.RECORD)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}


def test_uneven_sampling(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / sampler.DATA_FILE, skew=5e-9)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}
