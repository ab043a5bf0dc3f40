# ==============================================================================
# test_logic_bench.py : the sequencer's bench and reset test in Icarus
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from measure.logic_bench import RTL, figures, run
from measure.waveform import MeasurementError

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def patched_rtl(folder, fault):
    copy = folder / "rtl" / "sar_sequencer.sv"
    copy.parent.mkdir(parents=True)
    copy.write_text(RTL.read_text())
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(FAULTS / fault)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def edited_rtl(folder, old, new):
    source = RTL.read_text()
    assert old in source
    copy = folder / "sar_sequencer.sv"
    copy.write_text(source.replace(old, new, 1))
    return copy


# ------------------------------------------------------------------ sequencer bench

def test_bench_passes(tmp_path):
    result, log = run("sequencer_bench", tmp_path)
    assert result == {"failures": 0, "checked": result["checked"], "expected_misses": 1}
    assert result["checked"] >= 1024
    forced = figures(log, [f"forced_{decision}" for decision in range(5)])
    assert min(forced.values()) >= 10


# The adder slip passes every conversion whose decisions are all right, so
# only the forced decisions 0 catch it, two failures each.
@pytest.mark.parametrize("fault, least", [("sequencer_late_decision.patch", 1000),
                                          ("sequencer_adder_slip.patch", 20)])
def test_bench_catches_planted_fault(tmp_path, fault, least):
    result, _ = run("sequencer_bench", tmp_path / "run", rtl=patched_rtl(tmp_path, fault))
    assert result["failures"] >= least


def test_bench_catches_wrong_side(tmp_path):
    rtl = edited_rtl(tmp_path,
                     "dac_p[group] <= cmp;\n                    dac_n[group] <= ~cmp;",
                     "dac_p[group] <= ~cmp;\n                    dac_n[group] <= cmp;")
    result, _ = run("sequencer_bench", tmp_path / "run", rtl=rtl)
    assert result["failures"] > 100


def test_bench_catches_reset_parked_in_last_cycle(tmp_path):
    rtl = edited_rtl(tmp_path, "            cycle <= 4'd0;\n        else if",
                     "            cycle <= LastCycle;\n        else if")
    result, _ = run("sequencer_bench", tmp_path / "run", rtl=rtl)
    assert result["failures"] > 100


def test_bench_catches_wrong_group_weight(tmp_path):
    rtl = edited_rtl(tmp_path, "(dac_p[4] ? 9'd16  : 9'd0)", "(dac_p[4] ? 9'd8   : 9'd0)")
    result, _ = run("sequencer_bench", tmp_path / "run", rtl=rtl)
    assert result["failures"] > 100


# ------------------------------------------------------------------ reset test

def test_reset_passes(tmp_path):
    result, _ = run("sequencer_reset", tmp_path)
    assert result["unknown_outputs"] == 0
    assert result["checked"] > 10000


@pytest.mark.parametrize("old", ["code  <= '0;", "enable <= 1'b0;"])
def test_reset_catches_unreset_register(tmp_path, old):
    rtl = edited_rtl(tmp_path, old, ";")
    result, _ = run("sequencer_reset", tmp_path / "run", rtl=rtl)
    assert result["unknown_outputs"] > 0


# ------------------------------------------------------------------ failures

def test_broken_rtl_fails(tmp_path):
    rtl = edited_rtl(tmp_path, "endmodule", "")
    with pytest.raises(MeasurementError):
        run("sequencer_reset", tmp_path / "run", rtl=rtl)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run("sequencer_flow", tmp_path)


def test_missing_figure_fails():
    with pytest.raises(MeasurementError):
        figures("failures = 0\n", ("failures", "checked"))


def test_repeated_figure_fails():
    with pytest.raises(MeasurementError):
        figures("failures = 0\nchecked = 5\nfailures = 3\n", ("failures", "checked"))
