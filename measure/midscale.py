# ==============================================================================
# midscale.py : codes across the first decision's threshold
# ==============================================================================

import os
import sys

import numpy as np

from measure.codes import BITS, LSB
from measure.converter import conversions
from measure.waveform import MeasurementError, print_figure, read_table

SEARCH_FILE  = "midscale_search.txt"
DATA_FILE    = "midscale.txt"
CONVERSIONS  = 21
WARMUP_CODES = (0, 2**BITS - 1)         # the two conversions before the ladder
SPACING      = 0.4                      # LSB between neighbouring inputs
RESOLUTION   = 0.2                      # LSB, widest window the search may leave
SPACING_TOL  = 0.02                     # LSB, on the spacing
CENTRE_TOL   = 0.1                      # LSB, inputs' centre against the threshold


# ------------------------------------------------------------------ threshold search

def read_search(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such search file")
    with open(path) as handle:
        return read_search_lines(handle.read().splitlines(), path)


def read_search_lines(lines, path="search"):
    """(trial in LSB, 1 if decision 0 found the positive plate higher) for each step."""
    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0] != ["trial_lsb", "positive"]:
        raise MeasurementError(f"{path}: first line is not the search's header")
    trials = []
    for number, fields in enumerate(rows[1:], start=2):
        try:
            trial, positive = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: unparsed line") from None
        if len(fields) != 2 or positive not in (0.0, 1.0) or not np.isfinite(trial):
            raise MeasurementError(f"{path}:{number}: unparsed line")
        trials.append((trial, int(positive)))
    if not trials:
        raise MeasurementError(f"{path}: the search made no step")
    return trials


def threshold(trials):
    """Decision 0's threshold in LSB, the middle of the last window, and that window's width."""
    above = [trial for trial, positive in trials if positive]
    below = [trial for trial, positive in trials if not positive]
    if not above or not below:
        raise MeasurementError("decision 0 went the same way at every step of the search")
    if max(below) >= min(above):
        raise MeasurementError("decision 0 went high below an input at which it went low")
    width = min(above) - max(below)
    if width > RESOLUTION:
        raise MeasurementError(f"the search stopped {width:.3g} LSB wide")
    return 0.5 * (min(above) + max(below)), width


# ------------------------------------------------------------------ codes

def code_steps(inputs, codes, centre):
    """Inputs in LSB from centre and codes, in rising input, and the steps between neighbours."""
    inputs = np.asarray(inputs, dtype=float) / LSB
    codes = np.asarray(codes, dtype=int)
    if inputs.size != CONVERSIONS or codes.shape != inputs.shape:
        raise MeasurementError(f"{inputs.size} conversions, expected {CONVERSIONS}")
    if np.any(codes <= 0) or np.any(codes >= 2**BITS - 1):
        raise MeasurementError("a code is at the end of the range")

    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    if np.any(np.abs(np.diff(inputs) - SPACING) > SPACING_TOL):
        raise MeasurementError(f"the inputs are not {SPACING:g} LSB apart")
    if abs(np.mean(inputs) - centre) > CENTRE_TOL:
        raise MeasurementError(f"the inputs are centred {np.mean(inputs) - centre:+.3g} LSB off the threshold")
    return inputs - centre, codes, np.diff(codes)


def ladder(results):
    """The conversions after the two that set every code bit both ways, which must read 0 and 1023."""
    warmup = tuple(code for _, code in results[:len(WARMUP_CODES)])
    if warmup != WARMUP_CODES:
        raise MeasurementError(f"the conversions before the ladder read {warmup}, expected {WARMUP_CODES}")
    return results[len(WARMUP_CODES):]


def missing_codes(codes):
    """Codes absent between the lowest and the highest code of the ladder."""
    codes = np.asarray(codes, dtype=int)
    return int(codes.max() - codes.min() + 1 - np.unique(codes).size)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        centre, width = threshold(read_search(os.path.join(folder, SEARCH_FILE)))
        results, _ = conversions(read_table(os.path.join(folder, DATA_FILE)),
                                 len(WARMUP_CODES) + CONVERSIONS)
        results = ladder(results)
        offsets, codes, steps = code_steps([x for x, _ in results], [c for _, c in results], centre)
        for offset, code in zip(offsets, codes):
            print(f"input {offset:+.2f} LSB from the threshold: code {code}")
        print(f"search window {width:.3f} LSB")
        print_figure("threshold_lsb", centre)
        print_figure("max_step_codes", float(np.max(np.abs(steps))))
        print_figure("reversed_steps", float(np.count_nonzero(steps < 0)))
        missing = missing_codes(codes)
        print_figure("missing_codes", float(missing))
    except MeasurementError as error:
        print(f"midscale measurement failed: {error}", file=sys.stderr)
        return 1

    if missing:
        absent = sorted(set(range(codes.min(), codes.max() + 1)) - set(codes.tolist()))
        print(f"midscale: code {' '.join(map(str, absent))} missing between {codes.min()} and {codes.max()}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
