# ==============================================================================
# test_sequencer.py : Icarus testbench of the SAR sequencer
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_sequencer.sv"
BENCH = ROOT / "tests" / "cases" / "sequencer_tb.sv"
SLIP = ROOT / "tests" / "faults" / "sequencer_adder_slip.patch"

INPUTS = 18
INTERRUPTED = 1
NEAR_ZERO = 6            # inputs within 31.5 LSB of decision 0's threshold
FIGURES = ("conversions", "code_errors", "unknown_checks", "failures")


def simulate(folder, rtl=RTL, plusargs=()):
    binary = folder / "sequencer_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(BENCH), str(rtl)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr

    result = subprocess.run(
        ["vvp", "-n", str(binary), *plusargs],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def figures(log):
    found = dict(re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the bench output:\n{log}")
    return {name: int(found[name]) for name in FIGURES}


def test_codes_timing_and_reset(tmp_path):
    result = simulate(tmp_path)
    assert result == {
        "conversions": INPUTS - INTERRUPTED,
        "code_errors": 0,
        "unknown_checks": 0,
        "failures": 0,
    }


def test_wrong_first_decision_is_corrected(tmp_path):
    result = simulate(tmp_path, plusargs=["+wrong_first"])
    assert result == {
        "conversions": INPUTS - INTERRUPTED,
        "code_errors": 0,
        "unknown_checks": 0,
        "failures": 0,
    }


# The planted adder slip passes with right decisions and fails each
# conversion whose decision 0 was wrong and corrected.
@pytest.mark.parametrize("plusargs, errors", [((), 0), (("+wrong_first",), NEAR_ZERO)])
def test_adder_slip_needs_a_wrong_first_decision(tmp_path, plusargs, errors):
    copy = tmp_path / "rtl" / "sar_sequencer.sv"
    copy.parent.mkdir()
    copy.write_text(RTL.read_text())
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(SLIP)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = simulate(tmp_path, rtl=copy, plusargs=plusargs)
    assert result["code_errors"] == errors


def test_inverted_comparator_is_caught(tmp_path):
    result = simulate(tmp_path, plusargs=["+invert_cmp"])
    assert result["code_errors"] >= INPUTS - INTERRUPTED - 2
    assert result["failures"] > result["code_errors"]


def test_unreset_code_is_caught(tmp_path):
    # Drop the reset of the code register, so it starts unknown.
    source = RTL.read_text()
    planted = source.replace("            code  <= '0;\n", "", 1)
    assert planted != source
    rtl = tmp_path / "sar_sequencer.sv"
    rtl.write_text(planted)

    result = simulate(tmp_path, rtl=rtl)
    assert result["unknown_checks"] > 0
    assert result["failures"] > 0


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        figures("conversions = 17\nfailures = 0\n")
