# ==============================================================================
# test_cosim.py : sequencer library run by ngspice through d_cosim
# ==============================================================================

import re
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
WEIGHTS = (240, 128, 64, 32, 16, 16, 8, 4, 2, 1)
DECISIONS = ("01111101011", "10000010100")
CODES = (523, 500)

# Reset is released in cycle 0 of the first conversion, which starts, as it
# were, at edge 2. Cycle c of conversion n starts at edge 2 + 14 n + c.
FIRST_START = 2


def code_of(decisions):
    bits = [int(bit) for bit in decisions]
    return 2 * sum(weight * bit for weight, bit in zip(WEIGHTS, bits)) + bits[10]


def swapped_vectors(deck):
    """The deck with drive listed ahead of result at the d_cosim instance."""
    match = re.search(r"^aseq\s+\[[^]]*\]\s*\+?\s*\[([^]]*)\]", deck, re.MULTILINE)
    nodes = match.group(1).replace("+", " ").split()
    assert len(nodes) == 33
    swapped = "\n+ ".join([" ".join(nodes[11:]), " ".join(nodes[:11])])
    return deck[:match.start(1)] + swapped + deck[match.end(1):]


def run_deck(folder, root, edit=None):
    """Run the deck with $ROOT replaced, as the sign-off runner does."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text().replace("$ROOT", str(root))
    (folder / "run.sp").write_text(edit(deck) if edit else deck)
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


def check(waves, decisions):
    """List every way the run departs from the conversion cycle."""
    time = waves["time"]
    after_start = time > 1e-9
    problems = []

    def edges(name, rising):
        return crossings(time[after_start], waves[name][after_start], rising)

    starts = [FIRST_START + 14 * index for index in range(len(decisions))]

    problems += edge_problems("sample fall", edges("sample", False),
                              [start + 3 for start in starts])
    problems += edge_problems("sample rise", edges("sample", True),
                              [start + 14 for start in starts])
    problems += edge_problems("comp_clk rise", edges("comp_clk", True),
                              [start + cycle + 0.5 for start in starts
                               for cycle in range(3, 14)])
    problems += edge_problems("comp_clk fall", edges("comp_clk", False),
                              [start + cycle + 1 for start in starts
                               for cycle in range(3, 14)])
    problems += edge_problems("valid rise", edges("valid", True),
                              [start + 14 for start in starts])
    problems += edge_problems("valid fall", edges("valid", False),
                              [start + 15 for start in starts])

    for start, taken in zip(starts, decisions):
        all_switched = (start + 13.75) * PERIOD
        tracking = (start + 14.5) * PERIOD
        code = code_of(taken)

        seen = word(waves, "code", 10, tracking)
        if seen != code:
            problems.append(f"code {seen}, expected {code}")

        plates_p = word(waves, "dacp", 10, all_switched)
        plates_n = word(waves, "dacn", 10, all_switched)
        expected_p = int(taken[:10], 2)
        if plates_p != expected_p or plates_n != expected_p ^ 0x3FF:
            problems.append(f"plates {plates_p:010b}/{plates_n:010b} before code {code}")

        if word(waves, "dacp", 10, tracking) or word(waves, "dacn", 10, tracking):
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


def test_codes_follow_the_weights():
    assert tuple(code_of(taken) for taken in DECISIONS) == CODES


def test_cycle_and_codes(waves):
    assert check(waves, DECISIONS) == []


def test_wrong_code_is_reported(waves):
    problems = check(waves, tuple(reversed(DECISIONS)))
    assert any(problem.startswith("code") for problem in problems)


def test_late_edge_is_reported(waves):
    shifted = dict(waves)
    shifted["time"] = waves["time"] + 0.5e-9
    assert any(problem.startswith("sample fall") for problem in check(shifted, DECISIONS))


def test_swapped_vectors_are_reported(tmp_path):
    code, log = run_deck(tmp_path / "run", ROOT, edit=swapped_vectors)
    assert code == 0, log
    waves = load_waves(tmp_path / "run" / "sequencer_cosim.txt")
    problems = check(waves, DECISIONS)
    assert any(problem.startswith("valid") for problem in problems)
    assert any(problem.startswith("code") for problem in problems)


def test_missing_library_is_reported(tmp_path):
    # ngspice only warns and runs on with every output low when the library
    # cannot be loaded, so the log must be read.
    code, log = run_deck(tmp_path / "run", tmp_path / "nowhere")
    assert "d_cosim failed" in log
    waves = load_waves(tmp_path / "run" / "sequencer_cosim.txt")
    assert check(waves, DECISIONS) != []


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "sequencer_cosim.txt"
    path.write_text("time clk\n0.0 0.0 1.0\n")
    with pytest.raises(ValueError):
        load_waves(path)
