# ==============================================================================
# waveform.py : reading ngspice wrdata tables and finding crossings
# ==============================================================================

import math
import os

import numpy as np


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------ reading

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such data file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasurementError(f"{path}: first line is not a vector-name header")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasurementError(f"vector {name} is missing from the data")
    return table[name]


# ------------------------------------------------------------------ crossings

def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = signal > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"instant {instant:.4g} s lies outside the data")
    return float(np.interp(instant, time, signal))


def mean_over(time, signal, start, stop):
    """Time average of a nonuniformly sampled signal between two instants."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("averaging window lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return float(area / (stop - start))


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
