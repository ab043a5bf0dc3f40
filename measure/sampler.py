# ==============================================================================
# sampler.py : THD, SNDR and pedestal of held samples
# ==============================================================================

import os
import sys

import numpy as np

from measure.spectrum import analyse
from measure.waveform import (MeasurementError, column, crossings,
                              print_figure, read_table, value_at)

DATA_FILE   = "sampler.txt"
CLOCK       = 14.2857e-9            # s, 70 MHz
FRAME       = 14 * CLOCK            # s, one conversion
READ_DELAY  = CLOCK / 2             # s, first decision after the sampling edge
RECORD      = 64
CYCLES      = 31
SETTLE      = 3                     # conversions before the record
SPACING_TOL = 0.01                  # of a frame


def half_supply(table):
    return 0.5 * float(np.median(column(table, "v(vdd)")))


def falling_edges(table, node):
    return crossings(column(table, "time"), column(table, node), half_supply(table), -1)


def instants(table):
    """Sampling instants (smp falls) and read instants (half a clock after the drive falls)."""
    sampling = falling_edges(table, "v(smp)")
    drive = falling_edges(table, "v(sample_in)")
    if len(sampling) != len(drive):
        raise MeasurementError(f"{len(drive)} falls of the sample drive but {len(sampling)} of smp")
    if len(sampling) < SETTLE + RECORD:
        raise MeasurementError(f"{len(sampling)} sampling edges, {SETTLE + RECORD} are needed")
    reading = drive + READ_DELAY
    if np.any(sampling <= drive) or np.any(sampling >= reading):
        raise MeasurementError("smp does not fall between the drive's edge and the first decision")

    sampling, drive, reading = sampling[-RECORD:], drive[-RECORD:], reading[-RECORD:]
    spacing = np.diff(sampling)
    if np.any(np.abs(spacing - FRAME) > SPACING_TOL * FRAME):
        raise MeasurementError("the sampling edges are not one conversion apart")
    return sampling, drive, reading


def differential(table, positive, negative, times):
    time = column(table, "time")
    plus, minus = column(table, positive), column(table, negative)
    return np.array([value_at(time, plus, t) - value_at(time, minus, t) for t in times])


# ------------------------------------------------------------------ figures

def measure(table):
    sampling, drive, reading = instants(table)
    source = differential(table, "v(src_p)", "v(src_n)", sampling)
    tracked = differential(table, "v(top_p)", "v(top_n)", drive)
    held = differential(table, "v(top_p)", "v(top_n)", reading)

    result = analyse(held, CYCLES)
    slope, _ = np.polyfit(source, held, 1)
    return {
        "held": result,
        "tracked": analyse(tracked, CYCLES),
        "pedestal_gain_pct": 100.0 * (slope - 1.0),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(read_table(os.path.join(folder, DATA_FILE)))
        held, tracked = figures["held"], figures["tracked"]
        for order, level in held.harmonics_dbc.items():
            print(f"held HD{order}: {level:.1f} dBc", file=sys.stderr)
        print(f"plate while tracking, at the drive's edge: THD {tracked.thd_dbc:.1f} dBc", file=sys.stderr)
        print(f"held tone amplitude: {held.tone_amplitude:.4f} V", file=sys.stderr)
        print_figure("thd_dbc", held.thd_dbc)
        print_figure("sndr_db", held.sndr_db)
        print_figure("pedestal_gain_pct", figures["pedestal_gain_pct"])
    except MeasurementError as error:
        print(f"sampler measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
