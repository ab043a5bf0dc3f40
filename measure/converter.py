# ==============================================================================
# converter.py : codes, linearity and power from the converter bench
# ==============================================================================

import os
import sys

import numpy as np

from measure.codes import BITS, best_fit, code_from_bits
from measure.waveform import (MeasurementError, column, crossings, mean_over,
                              print_figure, read_table, value_at)

DATA_FILE   = "converter.txt"
CONVERSIONS = 8                         # eight DC inputs
CODE_DELAY  = 3e-9                      # s after valid rises, well inside the cycle


def logic_level(value, supply):
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise MeasurementError(f"a code or valid bit sits at {value:.3f} V, between logic levels")


# ------------------------------------------------------------------ conversions

def code_edges(table, count=CONVERSIONS):
    """Sampling instants and the valid edge that ends each conversion."""
    time = column(table, "time")
    half = 0.5 * float(np.median(column(table, "v(vdd)")))
    sampling = crossings(time, column(table, "v(xdut.smp)"), half, -1)
    valid = crossings(time, column(table, "v(valid)"), half, +1)
    if len(sampling) != count:
        raise MeasurementError(f"{len(sampling)} sampling instants, expected {count}")

    edges = []
    for index, instant in enumerate(sampling):
        limit = sampling[index + 1] if index + 1 < len(sampling) else time[-1]
        after = valid[(valid > instant) & (valid < limit)]
        if len(after) != 1:
            raise MeasurementError(f"conversion {index + 1}: {len(after)} valid edges after its sampling instant")
        edges.append(float(after[0]))
    return sampling, edges


def conversions(table, count=CONVERSIONS):
    """Pairs of (differential input at the sampling instant, code) in time order."""
    time = column(table, "time")
    supply = float(np.median(column(table, "v(vdd)")))
    source_p = column(table, "v(src_p)")
    source_n = column(table, "v(src_n)")
    bits = [column(table, f"v(code{bit})") for bit in reversed(range(BITS))]
    sampling, edges = code_edges(table, count)

    results = []
    for instant, edge in zip(sampling, edges):
        read = edge + CODE_DELAY
        code = code_from_bits([logic_level(value_at(time, bit, read), supply) for bit in bits])
        differential = value_at(time, source_p, instant) - value_at(time, source_n, instant)
        results.append((differential, code))
    return results, sampling


def split(results):
    """Inputs and codes of the conversions, as two lists."""
    return [differential for differential, _ in results], [code for _, code in results]


def print_conversions(results):
    for number, (differential, code) in enumerate(results, start=1):
        print(f"conversion {number}: input {differential:+.4f} V, code {code}")


def supply_power(table, node, source, start, stop):
    """Mean power that one bench source delivers over whole conversions."""
    time = column(table, "time")
    # ngspice gives a source's current into its positive node, so a source
    # that delivers power reads negative.
    return mean_over(time, -column(table, node) * column(table, source), start, stop)


def analog_power(table, start, stop):
    """Mean power from vdd, vref and vddd over whole conversions.

    vddd feeds only the kit cells at the sequencer's boundary, because the
    sequencer itself runs in d_cosim and draws nothing. Those cells charge
    the gates of the DAC drivers, the comparator clock and the samplers, so
    their power is counted whole, input buffers included.
    """
    return sum(supply_power(table, node, source, start, stop)
               for node, source in (("v(vdd)", "i(vvdd)"), ("v(vref_src)", "i(vvref)"),
                                    ("v(vdd)", "i(vvddd)")))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, DATA_FILE))
        results, sampling = conversions(table)
        fit = best_fit(*split(results))
        power = analog_power(table, sampling[0], sampling[-1])
        interface = supply_power(table, "v(vdd)", "i(vvddd)", sampling[0], sampling[-1])
    except MeasurementError as error:
        print(f"converter measurement failed: {error}", file=sys.stderr)
        return 1

    # Symmetric codes fit to an offset of about 1e-13 LSB, which would read
    # as a figure that lost its unit's prefix, so the fit is rounded. Adding
    # 0.0 turns a rounded -0.0 into 0.
    print_conversions(results)
    for name, value in fit.items():
        print_figure(name, round(value, 4) + 0.0)
    print_figure("analog_power_uw", power * 1e6)
    print_figure("interface_power_uw", interface * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
