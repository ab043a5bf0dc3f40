# ==============================================================================
# steps.py : code jumps at decision 5's thresholds
# ==============================================================================

import os
import sys

import numpy as np

from measure.codes import BITS, LSB
from measure.converter import (DATA_FILE, code_edges, conversions, logic_level,
                               print_conversions, split)
from measure.waveform import (MeasurementError, column, print_figure,
                              read_table, value_at)

DECISION_LEAD = 5e-9                    # s before valid rises, while the plates still hold
WATCHED       = 5                       # first decision with no redundancy behind it
GROUPS        = range(9, 9 - WATCHED - 1, -1)   # b9 to b4, stepped after decisions 0 to 5


def decisions(table, count):
    """Decisions 0 to 5 of each conversion, from the driver inputs of b9 to b4.

    Decision k steps group b(9 - k) on the side that it found higher. The
    code alone cannot tell which prefix led to it, because decisions 0 to 4
    are corrected by the groups after them, so they are read where taken.
    """
    time = column(table, "time")
    supply = float(np.median(column(table, "v(vdd)")))
    _, edges = code_edges(table, count)
    found = []
    for number, edge in enumerate(edges, start=1):
        read = edge - DECISION_LEAD
        taken = []
        for group in GROUPS:
            positive = logic_level(value_at(time, column(table, f"v(xdut.dacp{group})"), read), supply)
            negative = logic_level(value_at(time, column(table, f"v(xdut.dacn{group})"), read), supply)
            if positive == negative:
                raise MeasurementError(f"conversion {number}: b{group} is driven on both sides or on neither")
            taken.append(positive)
        found.append(tuple(taken))
    return found


def threshold_jumps(inputs, codes, taken):
    """Code jump in LSB at decision 5's threshold, one for each side.

    One straight line through all the codes, with a step of its own where
    each side's decision 5 goes high, is fitted by least squares. Within a
    side decisions 0 to 4 must agree in every conversion, so that decision 5
    compares every input there with one threshold.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    taken = np.array([tuple(decided) for decided in taken], dtype=int)
    if inputs.shape != codes.shape or inputs.size < 6 or taken.shape != (inputs.size, WATCHED + 1):
        raise MeasurementError(f"threshold jumps need at least six inputs, codes and decisions 0 to {WATCHED}")
    if np.any(codes <= 0) or np.any(codes >= 2**BITS - 1):
        raise MeasurementError("a code is at the end of the range")
    first = taken[:, 0]
    watched = taken[:, WATCHED]
    if np.any(first != (inputs > 0)):
        raise MeasurementError("a first decision disagrees with the sign of its input")

    sides = {}
    for side, name in ((0, "negative"), (1, "positive")):
        mine = first == side
        if not np.any(mine):
            continue
        if len({tuple(prefix) for prefix in taken[mine, :WATCHED]}) != 1:
            raise MeasurementError(f"decisions 0 to {WATCHED - 1} differ between the {name} side's conversions")
        if set(watched[mine]) != {0, 1}:
            raise MeasurementError(f"the {name} side has no conversions either side of its threshold")
        sides[side] = name
    if len(sides) < 2:
        raise MeasurementError("the codes of one side alone do not fix the slope")

    design = np.ones((inputs.size, 2 + len(sides)))
    design[:, 0] = inputs / LSB
    for column, side in enumerate(sides, start=2):
        design[:, column] = (first == side) & (watched == 1)
    solution, _, rank, _ = np.linalg.lstsq(design, codes, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the inputs do not fix a slope, an offset and a jump on each side")
    return {name: float(solution[column]) for column, name in enumerate(sides.values(), start=2)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, DATA_FILE))
        results, sampling = conversions(table)
        taken = decisions(table, len(sampling))
        jumps = threshold_jumps(*split(results), taken)
    except MeasurementError as error:
        print(f"threshold step measurement failed: {error}", file=sys.stderr)
        return 1

    print_conversions(results)
    for number, decided in enumerate(taken, start=1):
        print(f"conversion {number}: decisions 0 to {WATCHED} were {' '.join(map(str, decided))}")
    for side, jump in jumps.items():
        print(f"{side} threshold: jump {jump:+.3f} LSB")
    # Rounded, because a straight set of codes fits to within rounding noise
    # (1e-13 LSB), which would read as a figure that lost its unit's prefix.
    print_figure("step_error_lsb", round(max(abs(jump) for jump in jumps.values()), 3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
