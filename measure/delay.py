# ==============================================================================
# delay.py : comparator delay from the clk port to the SR latch
# ==============================================================================

import os
import sys

import numpy as np

from measure.waveform import (MeasurementError, column, crossings, print_figure,
                              read_table, value_at)

DATA_FILE = "comparator_delay.dat"

# Decisions in the order of the bench's clock edges. A preset decision sets
# the latch the other way with a large input, so each timed one must flip it.
# The sign is the direction in which outp moves on a timed decision.
DECISIONS = ("preset", +1, "preset", -1)


# ------------------------------------------------------------------ one decision

def flip_delay(time, clock, outp, outn, edge, stop, direction, half):
    """Delay from a clock edge until both latch outputs have crossed half supply."""
    start_p = value_at(time, outp, edge)
    start_n = value_at(time, outn, edge)
    if direction > 0 and not (start_p < half < start_n):
        raise MeasurementError(f"latch does not hold the opposite result at {edge * 1e9:.3f} ns")
    if direction < 0 and not (start_n < half < start_p):
        raise MeasurementError(f"latch does not hold the opposite result at {edge * 1e9:.3f} ns")

    times = []
    for signal, sense in ((outp, direction), (outn, -direction)):
        found = crossings(time, signal, half, sense)
        found = found[(found > edge) & (found < stop)]
        if len(found) == 0:
            raise MeasurementError(f"no output edge after the clock edge at {edge * 1e9:.3f} ns")
        times.append(found[0])
    return max(times) - edge


# ------------------------------------------------------------------ the bench

def latch_decisions(table, count):
    """Clock, latch outputs, half supply and the rising clock edges, which must number count."""
    time = column(table, "time")
    clock = column(table, "v(clk)")
    outp = column(table, "v(outp)")
    outn = column(table, "v(outn)")
    half = 0.5 * float(np.median(column(table, "v(vdd)")))

    edges = crossings(time, clock, half, +1)
    if len(edges) != count:
        raise MeasurementError(f"{len(edges)} clock edges, expected {count}")
    return time, clock, outp, outn, half, edges


def decision_delay(waveforms, index, direction):
    """Delay of the decision on clock edge index, which must flip the latch that way."""
    time, clock, outp, outn, half, edges = waveforms
    stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
    return flip_delay(time, clock, outp, outn, edges[index], stop, direction, half)


def decision_delays(table):
    """Delays of the timed decisions, keyed by their input sign."""
    waveforms = latch_decisions(table, len(DECISIONS))
    return {direction: decision_delay(waveforms, index, direction)
            for index, direction in enumerate(DECISIONS) if direction != "preset"}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        delays = decision_delays(read_table(os.path.join(folder, DATA_FILE)))
        print_figure("delay_positive_ns", delays[+1] * 1e9)
        print_figure("delay_negative_ns", delays[-1] * 1e9)
        print_figure("delay_ns", max(delays.values()) * 1e9)
    except MeasurementError as error:
        print(f"comparator delay measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
