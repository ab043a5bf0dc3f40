# ==============================================================================
# steps.py : code jumps at the second decision's thresholds
# ==============================================================================

import os
import sys

import numpy as np

from measure.codes import BITS, LSB
from measure.converter import DATA_FILE, conversions, print_conversions, split
from measure.waveform import MeasurementError, print_figure, read_table

SEGMENT = 2**(BITS - 2)                 # codes between second-decision thresholds


def threshold_jumps(inputs, codes):
    """Code jump in LSB at the second decision's threshold, one for each side.

    The codes are split by their two top bits into the segments that the
    first two decisions leave, and one straight line with a shared slope
    and a level of its own in each segment is fitted through them. A jump
    at a threshold is then the difference between the levels on its two
    sides. A single line through both sides' clusters would read only
    about half of it.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 6:
        raise MeasurementError("threshold jumps need at least six input and code pairs")
    if np.any(codes <= 0) or np.any(codes >= 2**BITS - 1):
        raise MeasurementError("a code is at the end of the range")

    segment = (codes // SEGMENT).astype(int)
    pairs = {}
    for below, above in ((0, 1), (2, 3)):
        side = (segment == below) | (segment == above)
        if not np.any(side):
            continue
        if not np.any(segment == below) or not np.any(segment == above):
            raise MeasurementError(f"no codes either side of the threshold between segments {below} and {above}")
        pairs[(below, above)] = side
    if not pairs:
        raise MeasurementError("no conversion lies next to a second-decision threshold")
    if np.any((segment == 1) & (inputs > 0)) or np.any((segment == 2) & (inputs < 0)):
        raise MeasurementError("a code lies on the wrong side of mid-scale for its input")

    used = sorted({index for pair in pairs for index in pair})
    design = np.zeros((inputs.size, 1 + len(used)))
    design[:, 0] = inputs / LSB
    for column, index in enumerate(used, start=1):
        design[:, column] = segment == index
    if np.any(design[:, 1:].sum(axis=1) != 1):
        raise MeasurementError("a code lies in a segment with no threshold of its own here")
    solution, _, rank, _ = np.linalg.lstsq(design, codes, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the inputs do not fix a slope and a level in every segment")

    level = {index: solution[column] for column, index in enumerate(used, start=1)}
    return {("negative" if below == 0 else "positive"): float(level[above] - level[below])
            for below, above in pairs}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results, _ = conversions(read_table(os.path.join(folder, DATA_FILE)))
        jumps = threshold_jumps(*split(results))
    except MeasurementError as error:
        print(f"threshold step measurement failed: {error}", file=sys.stderr)
        return 1

    print_conversions(results)
    for side, jump in jumps.items():
        print(f"{side} threshold: jump {jump:+.3f} LSB")
    print_figure("step_error_lsb", max(abs(jump) for jump in jumps.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
