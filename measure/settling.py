# ==============================================================================
# settling.py : top-plate settling and plate return from dac_settling
# ==============================================================================

import os
import sys

import numpy as np

from measure.waveform import (MeasurementError, column, crossings,
                              print_figure, read_table, value_at)

TIMED_FILE    = "settling_timed.txt"
SPACED_FILE   = "settling_spaced.txt"
LSB           = 1.0 / 1024              # V, 1.0 V peak-to-peak differential
WINDOW        = 6e-9                    # s from a driver-input edge
FIT_START     = 40e-9                   # s after a step in the spaced run
FIT_GUARD     = 5e-9                    # s before the next step in the spaced run
FIT_LENGTH    = 20e-9                   # s, shortest straight-line fit allowed
FIT_POINTS    = 10
GROUPS        = {9: 240, 8: 128, 7: 64, 6: 32, 5: 16, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
BITS          = list(GROUPS)            # in the order the converter steps them

# The dummy unit sits on vref itself.
PLATES = [(f"v(b{bit})", units) for bit, units in GROUPS.items()] + [("v(vref)", 1)]
UNITS  = sum(units for _, units in PLATES)


def half_supply(table):
    return 0.5 * float(np.median(column(table, "v(vdd)")))


def sampling_instant(table, node="v(smp)"):
    """The last falling edge of a sampling signal at half supply."""
    edges = crossings(column(table, "time"), column(table, node), half_supply(table), -1)
    if len(edges) == 0:
        raise MeasurementError(f"{node} never falls")
    return float(edges[-1])


def step_edges(table, instant):
    """Rising driver-input edge of each group after the sampling instant, b9 first."""
    time = column(table, "time")
    half = half_supply(table)
    edges = []
    for bit in BITS:
        rising = crossings(time, column(table, f"v(d{bit})"), half, +1)
        rising = rising[rising > instant]
        if len(rising) != 1:
            raise MeasurementError(f"d{bit}: {len(rising)} rising edges after the sampling instant, expected 1")
        edges.append(float(rising[0]))
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("the groups do not step in order from b9 to b0")
    return edges


# ------------------------------------------------------------------ figures

def settled_lines(table, marks):
    """Straight line (level at zero, slope) through each settled stretch between marks."""
    time = column(table, "time")
    top = column(table, "v(top)")
    bounds = list(marks) + [float(time[-1]) + FIT_GUARD]
    lines = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        first, last = begin + FIT_START, end - FIT_GUARD
        if last - first < FIT_LENGTH:
            raise MeasurementError(f"the spaced run holds a level for only {end - begin:.3g} s")
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < FIT_POINTS:
            raise MeasurementError("too few points in a settled stretch of the spaced run")
        slope, level = np.polyfit(time[inside], top[inside], 1)
        lines.append((float(level), float(slope)))
    return lines


def settle_errors(timed, spaced):
    """Top-plate error in LSB 6 ns after each step, against the spaced run's settled level.

    The top plate droops by leakage while it holds (hot corners), and the
    spaced run holds each level far longer. Each settled level is therefore
    carried back along its fitted slope to 6 ns after its own step, and the
    extra droop of the spaced run's longer holds before it is taken off.
    """
    timed_marks = [sampling_instant(timed)]
    timed_marks += step_edges(timed, timed_marks[0])
    spaced_marks = [sampling_instant(spaced)]
    spaced_marks += step_edges(spaced, spaced_marks[0])
    lines = settled_lines(spaced, spaced_marks)

    errors = []
    extra_droop = 0.0
    for step in range(1, len(timed_marks)):
        previous = step - 1
        longer = ((spaced_marks[step] - spaced_marks[previous])
                  - (timed_marks[step] - timed_marks[previous]))
        extra_droop += lines[previous][1] * longer
        level, slope = lines[step]
        settled = level + slope * (spaced_marks[step] + WINDOW) - extra_droop
        early = value_at(column(timed, "time"), column(timed, "v(top)"), timed_marks[step] + WINDOW)
        errors.append((early - settled) / LSB)
    return errors


def reset_error(timed):
    """Plate error from vref as seen on the top plate, in LSB.

    Tracking is taken to end where the sampling edge reaches the input of the
    smp buffer, just before the sampler's own feedthrough kicks the plates.
    """
    time = column(timed, "time")
    instant = sampling_instant(timed, "v(sample_in)")
    reference = value_at(time, column(timed, "v(vref_src)"), instant)
    charge = sum(units * (value_at(time, column(timed, name), instant) - reference)
                 for name, units in PLATES)
    return charge / UNITS / LSB


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        timed = read_table(os.path.join(folder, TIMED_FILE))
        spaced = read_table(os.path.join(folder, SPACED_FILE))
        errors = settle_errors(timed, spaced)
        reset = reset_error(timed)
        for bit, error in zip(BITS, errors):
            print(f"b{bit} step: {error:+.4f} LSB", file=sys.stderr)
        # Rounded, because a plate settled to 1e-5 LSB would read as a figure
        # that lost its unit's prefix
        print_figure("settle_error_lsb", round(max(abs(error) for error in errors), 4))
        print_figure("reset_error_lsb", round(abs(reset), 4))
    except MeasurementError as error:
        print(f"settling measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
