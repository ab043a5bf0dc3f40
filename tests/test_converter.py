# ==============================================================================
# test_converter.py : converter bench post-processing
# ==============================================================================

import numpy as np
import pytest

from measure import converter
from measurement_run import run_main
from measure.codes import LSB

PERIOD    = 200e-9
STEP      = 0.1e-9
SUPPLY    = 1.2
INPUTS    = [-0.448, -0.320, -0.192, -0.064, 0.064, 0.192, 0.320, 0.448]
NAMES     = (["time", "v(src_p)", "v(src_n)", "v(xdut.smp)", "v(valid)"]
             + [f"v(code{bit})" for bit in reversed(range(10))]
             + ["v(vdd)", "i(vvdd)", "v(vref_src)", "i(vvref)", "i(vvddd)"])


def write_table(path, codes, inputs=INPUTS, drop_valid=None, vdd_current=-10e-6, vref_current=-4e-6,
                mid_bit=None, vddd_current=-5e-6, decisions=None):
    """A converter table; decisions, one tuple (d0, d1, ...) a conversion, adds the b9, b8, ... driver inputs."""
    time = np.arange(0, len(codes) * PERIOD + 20e-9, STEP)
    slot = np.minimum((time // PERIOD).astype(int), len(codes) - 1)
    phase = time - slot * PERIOD
    sample = np.where(phase < 57e-9, SUPPLY, 0.0)
    valid = np.where((phase > 190e-9) & (phase < 199e-9), SUPPLY, 0.0)
    if drop_valid is not None:
        valid[slot == drop_valid] = 0.0
    differential = np.array(inputs)[slot]
    columns = [time, 0.75 + differential / 2, 0.75 - differential / 2, sample, valid]
    code_now = np.array(codes)[slot]
    for bit in reversed(range(10)):
        level = ((code_now >> bit) & 1) * SUPPLY
        if mid_bit is not None and bit == mid_bit:
            level = np.full_like(time, SUPPLY / 2)
        columns.append(level)
    columns += [np.full_like(time, SUPPLY), np.full_like(time, vdd_current),
                np.full_like(time, 0.5), np.full_like(time, vref_current),
                np.full_like(time, vddd_current)]
    names = list(NAMES)
    if decisions is not None:
        held = (phase > 60e-9) & (phase < 199e-9)
        for index in range(len(decisions[0])):
            group = 9 - index
            positive = np.array([taken[index] for taken in decisions])[slot]
            columns.append(np.where(held, positive * SUPPLY, 0.0))
            columns.append(np.where(held, (1 - positive) * SUPPLY, 0.0))
            names += [f"v(xdut.dacp{group})", f"v(xdut.dacn{group})"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(tmp_path, monkeypatch, capsys):
    return run_main(converter, tmp_path, monkeypatch, capsys)


def ideal_codes(offset=0):
    return [int(np.floor(x / LSB + 512)) + offset for x in INPUTS]


def test_ideal_codes_and_power(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "converter.txt", ideal_codes())
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["inl_lsb"] < 0.5
    assert abs(found["offset_lsb"]) < 0.5
    assert abs(found["gain_error_pct"]) < 0.1
    assert found["analog_power_uw"] == pytest.approx(20.0, rel=1e-3)
    assert found["interface_power_uw"] == pytest.approx(6.0, rel=1e-3)


def test_symmetric_codes_print_a_plain_zero_offset(tmp_path, monkeypatch, capsys):
    # the converter bench's codes at ff_cold, which fit to about 1e-13 LSB unrounded
    inputs = [0.064, -0.448, 0.320, -0.192, 0.448, -0.064, 0.192, -0.320]
    codes = [584, 7, 872, 295, 1016, 439, 728, 151]
    write_table(tmp_path / "converter.txt", codes, inputs=inputs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main() == 0
    printed = capsys.readouterr().out
    assert "offset_lsb = 0\n" in printed
    assert "inl_lsb = 0.4048\n" in printed


def test_offset_sign_and_one_bad_code(tmp_path, monkeypatch, capsys):
    codes = ideal_codes(offset=-3)
    codes[5] += 4
    write_table(tmp_path / "converter.txt", codes)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["offset_lsb"] == pytest.approx(-3 + 0.5 + 4 / 8, abs=0.6)
    assert found["inl_lsb"] > 3


def test_power_counts_every_supply(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "converter.txt", ideal_codes(), vdd_current=-20e-6, vref_current=-1e-6,
                vddd_current=-3e-6)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["analog_power_uw"] == pytest.approx(28.1, rel=1e-3)
    write_table(tmp_path / "converter.txt", ideal_codes(), vdd_current=-3e-6, vref_current=-1e-6,
                vddd_current=-20e-6)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["analog_power_uw"] == pytest.approx(28.1, rel=1e-3)
    assert found["interface_power_uw"] == pytest.approx(24.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing_valid", "mid_bit", "garbled", "absent", "short"])
def test_damaged_data_fails_without_figures(tmp_path, monkeypatch, capsys, damage):
    path = tmp_path / "converter.txt"
    if damage == "missing_valid":
        write_table(path, ideal_codes(), drop_valid=3)
    elif damage == "mid_bit":
        write_table(path, ideal_codes(), mid_bit=4)
    elif damage == "garbled":
        write_table(path, ideal_codes())
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        write_table(path, ideal_codes()[:7], inputs=INPUTS[:7])
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert found == {}
