# ==============================================================================
# test_cosim.py : sequencer library run by ngspice through d_cosim
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sequencer_cosim.sp"
LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"

PERIOD = 14.29e-9
THRESHOLD = 0.6
MAX_DELAY = 0.2e-9
CODES = (717, 306)
FIRST_CYCLE_EDGE = 3


def run_deck(folder, root):
    """Run the deck with $ROOT replaced, as the sign-off runner does."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(DECK.read_text().replace("$ROOT", str(root)))
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout + result.stderr


def load_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise ValueError(f"{path} is garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, wave, rising):
    offset = wave - THRESHOLD
    if rising:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] >= 0) & (offset[1:] < 0))[0]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def word(waves, prefix, width, when):
    index = int(np.searchsorted(waves["time"], when))
    bits = [waves[f"{prefix}{bit}"][index] > THRESHOLD for bit in range(width)]
    return sum(int(level) << bit for bit, level in enumerate(bits))


def edge_problems(name, seen, edges):
    """Compare crossing times with the clock edges that should cause them."""
    expected = np.asarray(edges, dtype=float) * PERIOD
    if len(seen) != len(expected):
        return [f"{name}: {len(seen)} edges, expected {len(expected)}"]
    delay = seen - expected
    if np.any(delay <= 0) or np.any(delay > MAX_DELAY):
        return [f"{name}: delays {np.round(delay * 1e12)} ps"]
    return []


def check(waves, codes):
    """List every way the run departs from the conversion cycle."""
    time = waves["time"]
    after_start = time > 1e-9
    problems = []

    def edges(name, rising):
        return crossings(time[after_start], waves[name][after_start], rising)

    # two conversions, cycle 0 of the first starting on edge 3
    starts = [FIRST_CYCLE_EDGE + 14 * index for index in range(len(codes))]

    problems += edge_problems("sample fall", edges("sample", False),
                              [start + 3 for start in starts])
    problems += edge_problems("sample rise", edges("sample", True),
                              [start + 13 for start in starts])
    problems += edge_problems("comp_clk rise", edges("comp_clk", True),
                              [start + cycle + 0.5 for start in starts
                               for cycle in range(3, 13)])
    problems += edge_problems("comp_clk fall", edges("comp_clk", False),
                              [start + cycle + 1 for start in starts
                               for cycle in range(3, 13)])
    problems += edge_problems("valid rise", edges("valid", True),
                              [start + 13 for start in starts])
    problems += edge_problems("valid fall", edges("valid", False),
                              [start + 14 for start in starts])

    for start, code in zip(starts, codes):
        last_decision = (start + 12.5) * PERIOD
        tracking = (start + 13.5) * PERIOD

        seen = word(waves, "code", 10, tracking)
        if seen != code:
            problems.append(f"code {seen}, expected {code}")

        plates_p = word(waves, "dacp", 9, last_decision)
        plates_n = word(waves, "dacn", 9, last_decision)
        if plates_p != code >> 1 or plates_n != (~code >> 1) & 0x1FF:
            problems.append(f"plates {plates_p:09b}/{plates_n:09b} before code {code}")

        if word(waves, "dacp", 9, tracking) or word(waves, "dacn", 9, tracking):
            problems.append(f"plates not returned after code {code}")

    return problems


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    build = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True,
                           text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file()

    folder = tmp_path_factory.mktemp("cosim")
    code, log = run_deck(folder, ROOT)
    assert code == 0, log
    assert "d_cosim failed" not in log and "Cannot open" not in log, log
    return load_waves(folder / "sequencer_cosim.txt")


def test_cycle_and_codes(waves):
    assert check(waves, CODES) == []


def test_wrong_code_is_reported(waves):
    problems = check(waves, tuple(reversed(CODES)))
    assert any(problem.startswith("code") for problem in problems)


def test_late_edge_is_reported(waves):
    shifted = dict(waves)
    shifted["time"] = waves["time"] + 0.5e-9
    assert any(problem.startswith("sample fall") for problem in check(shifted, CODES))


def test_missing_library_is_reported(tmp_path):
    # ngspice only warns and runs on with every output low when the library
    # cannot be loaded, so the log must be read.
    code, log = run_deck(tmp_path / "run", tmp_path / "nowhere")
    assert "d_cosim failed" in log
    waves = load_waves(tmp_path / "run" / "sequencer_cosim.txt")
    assert check(waves, CODES) != []


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "sequencer_cosim.txt"
    path.write_text("time clk\n0.0 0.0 1.0\n")
    with pytest.raises(ValueError):
        load_waves(path)
