# ==============================================================================
# test_delay.py : comparator delay post-processing
# ==============================================================================

import numpy as np
import pytest

from measure import delay
from measurement_run import run_main

PERIOD = 14.29e-9
FIRST  = 5e-9
STEP   = 10e-12
SUPPLY = 1.08
EDGE   = 50e-12


def ramp(time, start, low, high):
    """A 50 ps linear edge from low to high that starts at start."""
    share = np.clip((time - start) / EDGE, 0.0, 1.0)
    return low + (high - low) * share


def latch_waveforms(time, positive, negative, results, skew=0.1e-9, clock_edges=4):
    """Clock and latch outputs as a delay bench gives them.

    results holds the sign of outp - outn after each decision. The later of
    the two outputs crosses half supply exactly at the given delay.
    """
    clock = np.zeros_like(time)
    for index in range(clock_edges):
        rise = FIRST + index * PERIOD
        clock = np.maximum(clock, ramp(time, rise - EDGE / 2, 0, SUPPLY) - ramp(time, rise + PERIOD / 2, 0, SUPPLY))

    outp = np.full_like(time, SUPPLY / 2)
    outn = np.full_like(time, SUPPLY / 2)
    state = 0
    delays = {1: positive, 3: negative}
    for index, result in enumerate(results):
        edge = FIRST + index * PERIOD
        settle = delays.get(index, 0.5e-9)
        if result == state:
            continue
        # The falling output moves first, the rising one crosses at the delay.
        fall_cross, rise_cross = edge + settle - skew, edge + settle
        high_after = outp if result > 0 else outn
        low_after = outn if result > 0 else outp
        moving_up = time >= rise_cross - EDGE / 2
        moving_down = time >= fall_cross - EDGE / 2
        high_after[moving_up] = ramp(time[moving_up], rise_cross - EDGE / 2, high_after[moving_up][0], SUPPLY)
        low_after[moving_down] = ramp(time[moving_down], fall_cross - EDGE / 2, low_after[moving_down][0], 0.0)
        state = result
    return clock, outp, outn


def write_bench(path, positive=1.0e-9, negative=1.6e-9, results=(-1, +1, +1, -1), skew=0.1e-9,
                clock_edges=4):
    time = np.arange(0, FIRST + 4 * PERIOD, STEP)
    clock, outp, outn = latch_waveforms(time, positive, negative, results, skew, clock_edges)

    with open(path / delay.DATA_FILE, "w") as handle:
        handle.write("time v(clk) v(outp) v(outn) v(vdd)\n")
        for row in zip(time, clock, outp, outn, np.full_like(time, SUPPLY)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(tmp_path, monkeypatch, capsys):
    return run_main(delay, tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------ known answers

def test_known_delays(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, positive=1.0e-9, negative=1.6e-9)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["delay_positive_ns"] == pytest.approx(1.0, abs=0.02)
    assert found["delay_negative_ns"] == pytest.approx(1.6, abs=0.02)
    assert found["delay_ns"] == pytest.approx(1.6, abs=0.02)


@pytest.mark.parametrize("positive, negative, worst", [(2.2e-9, 0.7e-9, 2.2), (0.7e-9, 2.2e-9, 2.2)])
def test_worst_in_both_orders(tmp_path, monkeypatch, capsys, positive, negative, worst):
    write_bench(tmp_path, positive=positive, negative=negative)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["delay_ns"] == pytest.approx(worst, abs=0.02)


def test_later_output_sets_the_delay(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, positive=1.2e-9, negative=1.2e-9, skew=0.4e-9)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["delay_ns"] == pytest.approx(1.2, abs=0.02)


# ------------------------------------------------------------------ failures

def test_latch_already_holding_the_result(tmp_path, monkeypatch, capsys):
    # The preset did not take, so the timed decision flips nothing.
    write_bench(tmp_path, results=(+1, +1, -1, -1))
    status, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_swapped_decision_sign(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, results=(+1, -1, -1, +1))
    status, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_missing_output_edge(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, results=(-1, +1, +1, +1))
    status, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_missing_clock_edge(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, clock_edges=3)
    status, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_missing_file(tmp_path, monkeypatch, capsys):
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "delay_ns" not in found


def test_garbled_file(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    with open(tmp_path / delay.DATA_FILE, "a") as handle:
        handle.write("1.0e-7 0.0 nan? 1.08 1.08\n")
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "delay_ns" not in found
