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
LSB    = 1.0 / 1024

# Levels at least a tenth of an LSB from every threshold, beyond both ends too
LEVELS = [-0.6, -0.4997, -0.3337, -0.0004, 0.0004, 0.1234, 0.3571, 0.4996, 0.6]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_sim.compile_model(tmp_path_factory.mktemp("model"))


def ideal_code(level, offset=0.0):
    return min(max(math.floor((level - offset) / LSB) + 512, 0), 1023)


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


def test_small_msb_step_opens_missing_codes(binary, tmp_path):
    # With monotonic switching the MSB step is taken after the first decision,
    # so a step 2.56 LSB short moves every later threshold towards mid-scale
    # and the two codes on either side of it go missing.
    params = edited(tmp_path, {"step_p_8": 0.2475, "step_n_8": 0.2475})
    codes = model_sim.run_ramp(binary, tmp_path, params, -0.52, 0.52, 20000, noise=False)
    result = code_density(codes)
    missing = [result.first_code + index for index, width in enumerate(result.dnl) if width == -1.0]
    assert missing == [510, 511, 512, 513]
    assert result.dnl_lsb == pytest.approx(1.0)


def kick_reference(level, lead, lag):
    """Monotonic SAR whose plates lose charge as the higher plate falls."""
    plates = [0.75 + level / 2, 0.75 - level / 2]
    kicked = [0.0, 0.0]
    highest, leader = None, 0
    bits = []
    for decision in range(10):
        if highest is not None:
            fall = highest - max(plates)
            if fall > 0:
                for side in (0, 1):
                    share = (lead if side == leader else lag)[side] * fall
                    kicked[side] += share
                    plates[side] -= share
        leader = 0 if plates[0] > plates[1] else 1
        highest = max(plates)
        difference = plates[0] - plates[1]
        assert abs(difference) > 1e-5, "a level too close to a threshold"
        bits.append(int(difference > 0))
        if decision < 9:
            plates[1 - bits[-1]] -= 0.5 * 2 ** (8 - decision) / 512
    return int("".join(map(str, bits)), 2)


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
    expected = [kick_reference(level, (lead["p"], lead["n"]), (lag["p"], lag["n"]))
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
HALF_PERIOD = 7142.856e-12


def slow_delay(drive):
    inputs = [math.log(SLOW[f"delay_input_{k}"]) for k in range(4)]
    delays = [SLOW[f"delay_{k}"] for k in range(4)]
    u = math.log(drive)
    k = 0
    while k < 2 and u > inputs[k + 1]:
        k += 1
    return delays[k] + (delays[k + 1] - delays[k]) * (u - inputs[k]) / (inputs[k + 1] - inputs[k])


def late_reference(level):
    """Monotonic SAR whose latch keeps its state when a decision is late."""
    plate_p, plate_n = 0.75 + level / 2, 0.75 - level / 2
    latch = 0
    bits = []
    for decision in range(10):
        difference = plate_p - plate_n
        if slow_delay(abs(difference)) < HALF_PERIOD:
            latch = int(difference > 0)
        bits.append(latch)
        if decision < 9:
            step = 0.5 * 2 ** (8 - decision) / 512
            if latch:
                plate_p -= step
            else:
                plate_n -= step
    return int("".join(map(str, bits)), 2)


def test_late_decision_keeps_latch(binary, tmp_path):
    # Decisions under about 34 mV take longer than half a period, so the
    # latch keeps the previous decision's result there.
    levels = [0.2, -0.2, 0.41, -0.41, 0.123]
    expected = [late_reference(level) for level in levels]
    assert expected == [736, 287, 960, 63, 639]

    codes = model_sim.run_dc(binary, tmp_path, edited(tmp_path, SLOW), levels)
    assert codes == expected

    prompt = dict(SLOW, **{f"delay_{k}": 1e-9 for k in range(4)})
    codes = model_sim.run_dc(binary, tmp_path, edited(tmp_path, prompt), levels)
    assert codes == [ideal_code(level) for level in levels]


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
                 "garbled": "noise_rms 2.0e-04x"}[case]
        if case == "garbled":
            params = edited(tmp_path, drop=("noise_rms",))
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
