# ==============================================================================
# test_twin.py : comparator against its twin, post-processing
# ==============================================================================

import numpy as np
import pytest

from measure import twin
from measurement_run import run_main, write_columns
from test_delay import FIRST, PERIOD, STEP, SUPPLY, latch_waveforms

def write_bench(path, product=(1.0e-9, 1.4e-9), other=(1.3e-9, 1.1e-9), current=20e-6,
                twin_current=10e-6, results=(-1, +1, +1, -1), clock_edges=5, drop=None):
    """Both comparators as the bench writes them; each draws a steady current."""
    time = np.arange(0, FIRST + 4 * PERIOD + 1e-9, STEP)
    columns = {"time": time}
    for prefix, delays, draw, supply in (("", product, current, "vdd"),
                                         ("twin_", other, twin_current, "vdd_twin")):
        clock, outp, outn = latch_waveforms(time, *delays, results, clock_edges=clock_edges)
        columns[f"v({prefix}clk)"] = clock
        columns[f"v({prefix}outp)"] = outp
        columns[f"v({prefix}outn)"] = outn
        columns[f"v({supply})"] = np.full_like(time, SUPPLY)
        columns["i(vtwin)" if prefix else "i(vsupply)"] = np.full_like(time, -draw)
    if drop:
        del columns[drop]

    write_columns(path / twin.DATA_FILE, columns)


def run(tmp_path, monkeypatch, capsys):
    return run_main(twin, tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------ known answers

def test_known_delays_and_energies(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["delay_ns"] == pytest.approx(1.4, abs=0.02)
    assert found["twin_delay_ns"] == pytest.approx(1.3, abs=0.02)
    assert found["twin_margin_ns"] == pytest.approx(-0.1, abs=0.02)
    # a steady draw over whole cycles: supply times current times period
    assert found["energy_fj"] == pytest.approx(SUPPLY * 20e-6 * PERIOD * 1e15, rel=0.01)
    assert found["twin_energy_fj"] == pytest.approx(SUPPLY * 10e-6 * PERIOD * 1e15, rel=0.01)


@pytest.mark.parametrize("product, other, margin", [
    ((0.9e-9, 1.2e-9), (1.5e-9, 1.0e-9), 0.3),
    ((1.2e-9, 0.9e-9), (1.0e-9, 1.5e-9), 0.3),
    ((1.5e-9, 1.0e-9), (0.9e-9, 1.2e-9), -0.3),
])
def test_worst_polarity_in_both_orders(tmp_path, monkeypatch, capsys, product, other, margin):
    write_bench(tmp_path, product=product, other=other)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["delay_ns"] == pytest.approx(max(product) * 1e9, abs=0.02)
    assert found["twin_delay_ns"] == pytest.approx(max(other) * 1e9, abs=0.02)
    assert found["twin_margin_ns"] == pytest.approx(margin, abs=0.02)


def test_energies_not_swapped(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, current=5e-6, twin_current=30e-6)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["energy_fj"] < found["twin_energy_fj"]
    assert found["twin_energy_fj"] == pytest.approx(6 * found["energy_fj"], rel=0.01)


# ------------------------------------------------------------------ failures

def test_supply_delivering_nothing(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, current=-5e-6)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "energy_fj" not in found


def test_run_without_the_closing_edge(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, clock_edges=4)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "twin_margin_ns" not in found


def test_twin_latch_never_flips(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, results=(+1, +1, -1, -1))
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "twin_margin_ns" not in found


@pytest.mark.parametrize("drop", ["i(vtwin)", "v(twin_outn)", "v(clk)"])
def test_missing_column(tmp_path, monkeypatch, capsys, drop):
    write_bench(tmp_path, drop=drop)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "twin_margin_ns" not in found


def test_missing_file(tmp_path, monkeypatch, capsys):
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}


def test_garbled_file(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    with open(tmp_path / twin.DATA_FILE, "a") as handle:
        handle.write("1.0e-7 0.0 1.08 oops\n")
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}
