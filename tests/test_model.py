# ==============================================================================
# test_model.py : the real-number model through its Python runner
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measure import model_sim
from measure.histogram import code_density
from measure.spectrum import analyse
from measure.waveform import MeasurementError

CASES  = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_params.txt"
LSB         = 1.0 / 1024
VREF        = 0.5
HALF_PERIOD = 7142.856e-12

# groups in switching order (b9 to b0), in units of one LSB a side
UNITS  = [240, 128, 64, 32, 16, 16, 8, 4, 2, 1]

# Levels at least a tenth of an LSB from every threshold, beyond both ends too
LEVELS = [-0.6, -0.4997, -0.3337, -0.0004, 0.0004, 0.1234, 0.3571, 0.4996, 0.6]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_sim.compile_model(tmp_path_factory.mktemp("model"))


def ideal_code(level, offset=0.0):
    return min(max(math.floor((level - offset) / LSB) + 512, 0), 1023)


def code_of(decisions):
    """The sequencer's code from its 11 decisions, decision 0 first."""
    assert len(decisions) == 11
    return 2 * sum(units * bit for units, bit in zip(UNITS, decisions)) + decisions[10]


def edited(tmp_path, changes=None, drop=()):
    """The example parameter file with some values changed or lines left out."""
    changes = changes or {}
    lines = []
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in drop:
            continue
        if fields and fields[0] in changes:
            line = f"{fields[0]} {changes[fields[0]]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------ ideal model

def test_ideal_dc_codes(binary, tmp_path):
    codes = model_sim.run_dc(binary, tmp_path, None, LEVELS)
    assert codes == [ideal_code(level) for level in LEVELS]


def test_ideal_sine_sndr(binary, tmp_path):
    codes = model_sim.run_sine(binary, tmp_path, None, 0.5 - 0.5 * LSB)
    assert len(codes) == 4096
    sndr = analyse(codes, 1993).sndr_db
    assert sndr == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_ideal_range(binary, tmp_path):
    low, high = model_sim.own_range(binary, tmp_path, None)
    assert low == pytest.approx(-511 * LSB, abs=1e-5)
    assert high == pytest.approx(511 * LSB, abs=1e-5)


def shifted_ramps(shift):
    """Ramps whose transitions sit at +/-0.4503 V, moved by shift (V) on every ramp but the first."""
    calls = []

    def ramp(binary, folder, params, start, stop, conversions, seed=1, noise=True):
        inputs = np.linspace(start, stop, conversions)
        edge = 0.4503 + (shift if calls else 0.0)
        calls.append((start, stop))
        codes = np.where(inputs < -edge, 0, np.where(inputs < edge, 512, 1023))
        return list(codes), list(inputs)
    return ramp


@pytest.mark.parametrize("shift", [0.9e-3, 0.4e-3, -0.4e-3, -0.9e-3])
def test_range_found_when_a_slow_ramp_crosses_elsewhere(monkeypatch, tmp_path, shift):
    # the fine ramps find transitions up to 0.9 mV either side of the
    # coarse ones, which lie on a 1 mV grid
    monkeypatch.setattr(model_sim, "ramp", shifted_ramps(shift))
    low, high = model_sim.own_range(None, tmp_path, None)
    assert low == pytest.approx(-0.4503 - shift, abs=10e-6)
    assert high == pytest.approx(0.4503 + shift, abs=10e-6)


def test_range_fails_when_a_fine_ramp_misses(monkeypatch, tmp_path):
    # moved by more than two coarse steps, no fine ramp holds a transition
    monkeypatch.setattr(model_sim, "ramp", shifted_ramps(2.5e-3))
    with pytest.raises(MeasurementError):
        model_sim.own_range(None, tmp_path, None)


# ------------------------------------------------------------------ parameter file

def test_example_file_matches_ideal(binary, tmp_path):
    codes = model_sim.run_dc(binary, tmp_path, PARAMS, LEVELS)
    assert codes == [ideal_code(level) for level in LEVELS]


@pytest.mark.parametrize("offset", [0.020, -0.0071])
def test_offset_moves_codes(binary, tmp_path, offset):
    params = edited(tmp_path, {"offset_high": offset, "offset_low": offset})
    codes = model_sim.run_dc(binary, tmp_path, params, LEVELS)
    assert codes == [ideal_code(level, offset) for level in LEVELS]


def test_pedestal_on_one_side_moves_codes(binary, tmp_path):
    # a held plate 5 mV high on the p side reads as 5 mV more input
    params = edited(tmp_path, {"held_p_0": 0.005})
    codes = model_sim.run_dc(binary, tmp_path, params, LEVELS)
    assert codes == [ideal_code(level, -0.005) for level in LEVELS]


def test_ideal_codes_follow_the_code_formula():
    # the reference below, against the floor of the input, on both sides of
    # a threshold and past both ends
    for level in LEVELS:
        assert reference_code(level) == ideal_code(level)


# Only decision 0 sees cm_high's offset and noise, because the common mode
# falls below cm_low = 0.7 V with the first step.
FIRST_ONLY = {"cm_low": 0.7, "ktc_p": 0, "ktc_n": 0}


@pytest.mark.parametrize("offset", [0.030, -0.030])
def test_redundancy_corrects_first_decision(binary, tmp_path, offset):
    params = edited(tmp_path, dict(FIRST_ONLY, offset_high=offset))
    codes = model_sim.run_dc(binary, tmp_path, params, LEVELS)
    assert codes == [ideal_code(level) for level in LEVELS]


def test_redundancy_ends_at_31_5_lsb(binary, tmp_path):
    # At 40 mV of offset, +35 mV (code 547) takes decision 0 low. The
    # residue of 275.8 LSB is past the 271.5 that the later groups reach, so
    # they all decide high: 2 (128 + 64 + 32 + 16 + 16 + 8 + 4 + 2 + 1) + 1.
    params = edited(tmp_path, dict(FIRST_ONLY, offset_high=0.040))
    codes = model_sim.run_dc(binary, tmp_path, params, [0.035, -0.035, 0.045])
    assert codes == [543, ideal_code(-0.035), ideal_code(0.045)]


def test_noise_follows_common_mode(binary, tmp_path):
    levels = [0.0004, -0.0004, 0.0107, -0.0214] * 10
    loud_first = edited(tmp_path, dict(FIRST_ONLY, noise_high=0.005, noise_low=0))
    codes = model_sim.run_dc(binary, tmp_path, loud_first, levels, seed=7, noise=True)
    assert codes == [ideal_code(level) for level in levels]

    loud_late = edited(tmp_path, dict(FIRST_ONLY, noise_high=0, noise_low=0.005))
    codes = model_sim.run_dc(binary, tmp_path, loud_late, levels, seed=7, noise=True)
    assert max(abs(code - ideal_code(level)) for code, level in zip(codes, levels)) >= 3


def test_small_msb_step_opens_missing_codes(binary, tmp_path):
    # The 240-unit group is taken after the first decision, and the
    # redundancy does not absorb a wrong step size. A step 2.56 LSB short
    # moves every later threshold towards mid-scale, so the two codes on
    # either side of it go missing.
    params = edited(tmp_path, {"step_p_9": 0.231875, "step_n_9": 0.231875})
    codes = model_sim.run_ramp(binary, tmp_path, params, -0.52, 0.52, 20000, noise=False)
    result = code_density(codes)
    missing = [result.first_code + index for index, width in enumerate(result.dnl) if width == -1.0]
    assert missing == [510, 511, 512, 513]
    assert result.dnl_lsb == pytest.approx(1.0)


def reference_code(level, lead=(0.0, 0.0), lag=(0.0, 0.0), delay=None):
    """Monotonic SAR with 11 decisions on ideal steps.

    The plates lose lead or lag times each fall of the higher plate, and a
    decision whose delay (a function of its overdrive) passes half a period
    leaves the latch as it was.
    """
    plates = [0.75 + level / 2, 0.75 - level / 2]
    highest, leader, latch = None, 0, 0
    decisions = []
    for decision in range(11):
        if highest is not None:
            fall = highest - max(plates)
            if fall > 0:
                for side in (0, 1):
                    plates[side] -= (lead if side == leader else lag)[side] * fall
        leader = 0 if plates[0] > plates[1] else 1
        highest = max(plates)
        difference = plates[0] - plates[1]
        assert abs(difference) > 1e-5, "a level too close to a threshold"
        if delay is None or delay(abs(difference)) < HALF_PERIOD:
            latch = int(difference > 0)
        decisions.append(latch)
        if decision < 10:
            plates[1 - latch] -= VREF * UNITS[decision] / 512
    return code_of(decisions)


KICK_LEVELS = [0.4512, -0.4512, 0.2071, -0.0903, 0.0257, -0.3313]


@pytest.mark.parametrize("side", ["p", "n"])
def test_kickback_moves_codes(binary, tmp_path, side):
    # A lag term on one side only lowers that plate whenever the other one
    # leads, so the codes move away from that side's input: up for the n
    # plate, down for the p plate.
    lead = {"p": 0.0, "n": 0.0}
    lag = {"p": 0.0, "n": 0.0}
    lead[side] = 0.004
    lag[side] = 0.01
    params = edited(tmp_path, {"kick_lead_p": lead["p"], "kick_lead_n": lead["n"],
                               "kick_lag_p": lag["p"], "kick_lag_n": lag["n"]})
    codes = model_sim.run_dc(binary, tmp_path, params, KICK_LEVELS)
    expected = [reference_code(level, (lead["p"], lead["n"]), (lag["p"], lag["n"]))
                for level in KICK_LEVELS]
    assert codes == expected

    # the trailing plate at 0.4512 V of input loses about 4.5 mV
    sign = 1 if side == "n" else -1
    level = sign * 0.4512
    moved = codes[KICK_LEVELS.index(level)] - ideal_code(level)
    assert sign * moved >= 4
    assert abs(moved) <= 6


SLOW = {"delay_input_0": 0.01, "delay_input_1": 0.02, "delay_input_2": 0.1, "delay_input_3": 0.2,
        "delay_0": 20e-9, "delay_1": 10e-9, "delay_2": 1e-9, "delay_3": 0.5e-9}

# Worked by hand for +0.2 V: decisions 3 to 5 are late and repeat the 1
# of decision 2, decisions 7 to 10 repeat the 0 of decision 6, and the code
# is 2 (240 + 64 + 32 + 16 + 16) = 736.
EXPECTED_LATE = [736, 287, 928, 95, 639]


def slow_delay(drive):
    inputs = [math.log(SLOW[f"delay_input_{k}"]) for k in range(4)]
    delays = [SLOW[f"delay_{k}"] for k in range(4)]
    u = math.log(drive)
    k = 0
    while k < 2 and u > inputs[k + 1]:
        k += 1
    return delays[k] + (delays[k + 1] - delays[k]) * (u - inputs[k]) / (inputs[k + 1] - inputs[k])


def test_late_decision_keeps_latch(binary, tmp_path):
    # Decisions under about 34 mV take longer than half a period, so the
    # latch keeps the previous decision's result there.
    levels = [0.2, -0.2, 0.41, -0.41, 0.123]
    expected = [reference_code(level, delay=slow_delay) for level in levels]
    assert expected == EXPECTED_LATE

    codes = model_sim.run_dc(binary, tmp_path, edited(tmp_path, SLOW), levels)
    assert codes == expected

    prompt = dict(SLOW, **{f"delay_{k}": 1e-9 for k in range(4)})
    codes = model_sim.run_dc(binary, tmp_path, edited(tmp_path, prompt), levels)
    assert codes == [ideal_code(level) for level in levels]


def test_clock_delay_shortens_the_deadline(binary, tmp_path):
    # comp_clk reaches the comparator 1 ns after clk falls, so every decision
    # must be done 1 ns sooner, and codes that the prompt table gives right
    # now come out of the late-decision reference with the later deadline
    levels = [0.2, -0.2993, 0.0843, -0.1486, 0.1665]
    now = [reference_code(level, delay=slow_delay) for level in levels]
    late = [reference_code(level, delay=lambda drive: slow_delay(drive) + 1e-9) for level in levels]
    assert late[0] == now[0]
    assert all(later != earlier for later, earlier in zip(late[1:], now[1:]))

    clocked = dict(SLOW, clock_route=0.6e-9, clock_buffer=0.4e-9)
    codes = model_sim.run_dc(binary, tmp_path, edited(tmp_path, clocked), levels)
    assert codes == late

    with pytest.raises(MeasurementError):
        model_sim.run_dc(binary, tmp_path, edited(tmp_path, dict(SLOW, clock_route=-0.1e-9)), levels)


def test_noise_is_seeded(binary, tmp_path):
    first = model_sim.run_dc(binary, tmp_path, PARAMS, [0.0005] * 40, seed=3, noise=True)
    again = model_sim.run_dc(binary, tmp_path, PARAMS, [0.0005] * 40, seed=3, noise=True)
    other = model_sim.run_dc(binary, tmp_path, PARAMS, [0.0005] * 40, seed=4, noise=True)
    assert first == again
    assert first != other
    assert set(first) <= {510, 511, 512, 513, 514}
    assert len(set(first)) > 1


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("case", ["missing", "repeated", "unknown", "garbled"])
def test_bad_parameter_file_fails(binary, tmp_path, case):
    if case == "missing":
        params = edited(tmp_path, drop=("delay_2",))
    else:
        params = edited(tmp_path)
        extra = {"repeated": "offset_low 0.001", "unknown": "offset_mid 0.001",
                 "garbled": "noise_low 2.0e-04x"}[case]
        if case == "garbled":
            params = edited(tmp_path, drop=("noise_low",))
        params.write_text(params.read_text() + extra + "\n")
    with pytest.raises(MeasurementError):
        model_sim.run_dc(binary, tmp_path, params, [0.1])


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(MeasurementError):
        model_sim.run_dc(binary, tmp_path, tmp_path / "none.txt", [0.1])


def test_garbled_code_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("512 0.0\n5x2 0.001\n")
    with pytest.raises(MeasurementError):
        model_sim.read_codes(path)
