# ==============================================================================
# test_settling.py : DAC settling bench post-processing
# ==============================================================================

import math

import numpy as np
import pytest

from measure import settling
from measurement_run import run_main, write_columns

PERIOD   = 14.2857e-9
SPACED   = 100e-9
SAMPLE   = 62.9e-9
SUPPLY   = 1.2
REF      = 0.5
START    = 1.0
GRID     = 0.05e-9
GROUPS   = settling.GROUPS
BITS     = list(GROUPS)
LSB      = 1.0 / 1024


def ramp(time, at, width, low, high):
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


def step_times(spacing):
    return [SAMPLE + 0.1e-9 + (10 - bit) * spacing + 0.5e-9 for bit in BITS]


def amplitude(bit):
    return -0.5 * GROUPS[bit] / 512


def top_plate(time, edges, taus, droop):
    top = np.full_like(time, START)
    after = time > SAMPLE
    top[after] += droop * (time[after] - SAMPLE)
    for bit, edge, tau in zip(BITS, edges, taus):
        late = time > edge
        top[late] += amplitude(bit) * (1 - np.exp(-(time[late] - edge) / tau))
    return top


def expected_errors(taus):
    """Residuals of every earlier step 6 ns after each step of the timed run, in LSB."""
    edges = step_times(PERIOD)
    errors = []
    for index, edge in enumerate(edges):
        residual = sum(-amplitude(BITS[j]) * math.exp(-(edge + 6e-9 - edges[j]) / taus[j])
                       for j in range(index + 1))
        errors.append(residual / LSB)
    return errors


def write_table(path, spacing, taus, droop=0.0, offsets=None, swap=False, falling=False, drop=None):
    edges = step_times(spacing)
    stop = edges[-1] + max(spacing, 14e-9)
    time = np.arange(0.0, stop, GRID)
    offsets = offsets or {}

    columns = {
        "v(top)": top_plate(time, edges, taus, droop),
        "v(vdd)": np.full_like(time, SUPPLY),
        "v(vref_src)": np.full_like(time, REF),
        "v(sample_in)": ramp(time, SAMPLE - 0.1e-9, 0.1e-9, SUPPLY, 0.0),
        "v(smp)": ramp(time, SAMPLE, 0.1e-9, SUPPLY, 0.0),
    }
    order = list(edges)
    if swap:
        order[0], order[1] = order[1], order[0]
    for bit, edge in zip(BITS, order):
        low, high = (SUPPLY, 0.0) if falling else (0.0, SUPPLY)
        columns[f"v(d{bit})"] = ramp(time, edge - 0.1e-9, 0.2e-9, low, high)

    # Feedthrough kick on every plate just after tracking ends, which must not count
    kick = np.where(time > SAMPLE, -0.005, 0.0)
    for bit in BITS:
        columns[f"v(b{bit})"] = REF + offsets.get(f"b{bit}", 0.0) + kick
    columns["v(vref)"] = REF + offsets.get("vref", 0.0) + kick
    if drop:
        del columns[drop]

    write_columns(path, {"time": time, **columns})


def write_pair(folder, taus, **options):
    write_table(folder / "settling_timed.txt", PERIOD, taus, **options)
    write_table(folder / "settling_spaced.txt", SPACED, taus,
                **{key: value for key, value in options.items() if key == "droop"})


def run(folder, monkeypatch, capsys):
    return run_main(settling, folder, monkeypatch, capsys)


# ------------------------------------------------------------------ known answers

SLOW_MSB = [1.0e-9] + [0.4e-9] * 9
SLOW_LSB = [0.4e-9] * 9 + [3.0e-9]


@pytest.mark.parametrize("taus", [SLOW_MSB, SLOW_LSB], ids=["worst_first", "worst_last"])
def test_worst_step_is_found(tmp_path, monkeypatch, capsys, taus):
    write_pair(tmp_path, taus)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    expected = max(abs(error) for error in expected_errors(taus))
    assert found["settle_error_lsb"] == pytest.approx(expected, rel=0.02)
    assert found["settle_error_lsb"] > 0.01


def test_sign_of_each_step(tmp_path):
    write_pair(tmp_path, SLOW_MSB)
    timed = settling.read_table(tmp_path / "settling_timed.txt")
    spaced = settling.read_table(tmp_path / "settling_spaced.txt")
    errors = settling.settle_errors(timed, spaced)
    assert errors == pytest.approx(expected_errors(SLOW_MSB), abs=2e-3)
    assert errors[0] > 0


def test_droop_is_not_counted_as_settling(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, SLOW_MSB, droop=2e3)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    expected = max(abs(error) for error in expected_errors(SLOW_MSB))
    assert found["settle_error_lsb"] == pytest.approx(expected, rel=0.02)


def test_reset_error_weights_each_plate(tmp_path, monkeypatch, capsys):
    offsets = {"b9": -2e-3, "b4": 2e-3, "b0": -3e-3, "vref": 1e-3}
    write_pair(tmp_path, SLOW_MSB, offsets=offsets)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    expected = abs(240 * -2e-3 + 16 * 2e-3 + 1 * -3e-3 + 1 * 1e-3) / 512 / LSB
    assert found["reset_error_lsb"] == pytest.approx(expected, rel=1e-3)


def test_settled_plates_give_no_reset_error(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, SLOW_MSB)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["reset_error_lsb"] < 1e-3


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("damage", ["absent", "garbled", "column", "swapped", "falling", "crowded"])
def test_damaged_data_fails_without_figures(tmp_path, monkeypatch, capsys, damage):
    write_pair(tmp_path, SLOW_MSB)
    timed = tmp_path / "settling_timed.txt"
    if damage == "absent":
        (tmp_path / "settling_spaced.txt").unlink()
    elif damage == "garbled":
        lines = timed.read_text().splitlines()
        lines[200] = lines[200].replace("e", "x", 1)
        timed.write_text("\n".join(lines) + "\n")
    elif damage == "column":
        write_table(timed, PERIOD, SLOW_MSB, drop="v(d3)")
    elif damage == "swapped":
        write_table(timed, PERIOD, SLOW_MSB, swap=True)
    elif damage == "falling":
        write_table(timed, PERIOD, SLOW_MSB, falling=True)
    elif damage == "crowded":
        write_table(tmp_path / "settling_spaced.txt", PERIOD, SLOW_MSB)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}
