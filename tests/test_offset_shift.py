# ==============================================================================
# test_offset_shift.py : offset-shift bisection against stand-in comparators
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comparator_offset_shift.sp"

# Ideal stand-ins for the kit cells and the comparator. The comparator's
# offset runs linearly from offset_low at 0.5 V to offset_high at 0.75 V.
STAND_INS = """
.param vdd = 1.2
.subckt cap_cmim plus minus w=1u l=1u mm_ok=0
c1 plus minus 1p
.ends cap_cmim
.subckt sg13g2_buf_4 x a vdd vss
e1 x vss a vss 1
.ends sg13g2_buf_4
.subckt sg13g2_buf_1 x a vdd vss
r1 a vss 1meg
.ends sg13g2_buf_1
.subckt comparator inp inn clk outp outn vdd vss
bdecide outp vss v = {decide}
boppose outn vss v = v(vdd) - v(outp)
.ends comparator
"""

LINEAR = ("v(vdd) * ((v(inp) - v(inn)) > ({low} + ({high} - {low}) * "
          "((v(inp) + v(inn)) / 2 - 0.5) / 0.25) ? 1 : 0)")


def run_bench(folder, decide):
    text = BENCH.read_text()
    title, rest = text.split("\n", 1)
    deck = title + "\n" + STAND_INS.replace("{decide}", decide) + rest
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+_mv) = (\S+)$", result.stdout, flags=re.M))
    return result.returncode, figures, result.stdout + result.stderr


def linear(high_mv, low_mv):
    return LINEAR.format(high=high_mv / 1000, low=low_mv / 1000)


# ------------------------------------------------------------------ known answers

@pytest.mark.parametrize("high, low", [(3.0, 1.0), (-1.5, 2.0), (2.0, -1.5)])
def test_known_shift(tmp_path, high, low):
    status, figures, log = run_bench(tmp_path, linear(high, low))
    assert status == 0, log
    assert figures["offset_high_mv"] == pytest.approx(high, abs=0.05)
    assert figures["offset_low_mv"] == pytest.approx(low, abs=0.05)
    assert figures["shift_mv"] == pytest.approx(high - low, abs=0.1)


# ------------------------------------------------------------------ failures

def test_offset_outside_the_search_range(tmp_path):
    status, figures, log = run_bench(tmp_path, linear(60.0, 1.0))
    assert status != 0
    assert "shift_mv" not in figures
    assert "no decision change" in log


def test_unsettled_comparator(tmp_path):
    status, figures, log = run_bench(tmp_path, "v(vdd) / 2")
    assert status != 0
    assert "shift_mv" not in figures
