# ==============================================================================
# twin.py : comparator against its conventional twin, delay and energy
# ==============================================================================

import os
import sys

import numpy as np

from measure.delay import DECISIONS, decision_delays
from measure.waveform import (MeasurementError, column, crossings, print_figure,
                              read_table, value_at)

DATA_FILE = "comparator_twin.dat"

# Column prefixes of the two comparators in the bench's table
PRODUCT = ""
TWIN    = "twin_"

# The run carries one clock edge past the timed decisions, so the energy
# covers whole cycles, each with one decision and one precharge. The first
# cycle is left out because the SR latch starts from its operating point,
# which differs from run to run.
EDGES = len(DECISIONS) + 1


# ------------------------------------------------------------------ one comparator

def comparator_table(table, prefix):
    """The columns of one comparator under the names that the delay code reads."""
    supply = "vdd_twin" if prefix else "vdd"
    source = "vtwin" if prefix else "vsupply"
    names = {"time": "time", "v(clk)": f"v({prefix}clk)", "v(outp)": f"v({prefix}outp)",
             "v(outn)": f"v({prefix}outn)", "v(vdd)": f"v({supply})", "current": f"i({source})"}
    return {key: column(table, name) for key, name in names.items()}


def energy_per_decision(time, supply, current, start, stop, decisions):
    """Energy drawn from the supply between two instants, per decision."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("energy window lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    power = -supply * current
    p = np.concatenate(([value_at(time, power, start)], power[inside], [value_at(time, power, stop)]))
    energy = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)))
    if energy <= 0:
        raise MeasurementError("the supply delivered no energy")
    return energy / decisions


def measure(table):
    """Worst timed delay and energy per decision of one comparator."""
    time = table["time"]
    half = 0.5 * float(np.median(table["v(vdd)"]))
    edges = crossings(time, table["v(clk)"], half, +1)
    if len(edges) != EDGES:
        raise MeasurementError(f"{len(edges)} clock edges, expected {EDGES}")

    # the delay code expects the timed decisions' edges only
    stop = edges[-1] - 0.1 * (edges[-1] - edges[-2])
    kept = time < stop
    delays = decision_delays({name: signal[kept] for name, signal in table.items()})

    energy = energy_per_decision(time, table["v(vdd)"], table["current"], edges[1], edges[-1],
                                 EDGES - 2)
    return max(delays.values()), energy


# ------------------------------------------------------------------ the bench

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, DATA_FILE))
        delay, energy = measure(comparator_table(table, PRODUCT))
        twin_delay, twin_energy = measure(comparator_table(table, TWIN))
        print_figure("delay_ns", delay * 1e9)
        print_figure("twin_delay_ns", twin_delay * 1e9)
        print_figure("twin_margin_ns", (twin_delay - delay) * 1e9)
        print_figure("energy_fj", energy * 1e15)
        print_figure("twin_energy_fj", twin_energy * 1e15)
    except MeasurementError as error:
        print(f"comparator twin measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
