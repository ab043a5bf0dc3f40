# ==============================================================================
# test_logic_bench.py : the sequencer's bench and reset test in Icarus
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from measure.logic_bench import RTL, figures, run
from measure.waveform import MeasurementError

ROOT  = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "sequencer_late_decision.patch"


def patched_rtl(folder):
    copy = folder / "rtl" / "sar_sequencer.sv"
    copy.parent.mkdir(parents=True)
    copy.write_text(RTL.read_text())
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(FAULT)],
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
    result, _ = run("sequencer_bench", tmp_path)
    assert result["failures"] == 0
    assert result["checked"] >= 1024


def test_bench_catches_late_decision(tmp_path):
    result, _ = run("sequencer_bench", tmp_path / "run", rtl=patched_rtl(tmp_path))
    assert result["failures"] > 100


def test_bench_catches_wrong_side(tmp_path):
    rtl = edited_rtl(tmp_path,
                     "dac_p[bit_index] <= cmp;\n                    dac_n[bit_index] <= ~cmp;",
                     "dac_p[bit_index] <= ~cmp;\n                    dac_n[bit_index] <= cmp;")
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
