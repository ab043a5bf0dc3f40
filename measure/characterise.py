# ==============================================================================
# characterise.py : block runs and fits for the model's parameter file
# ==============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.delay import decision_delay, latch_decisions
from measure.waveform import (MeasurementError, column, crossings, read_table,
                              value_at)

BOLTZMANN   = 1.380649e-23              # J/K
CELSIUS     = 273.15                    # K
CLOCK       = 14.2857e-9                # s, 70 MHz
CM_HIGH     = 0.75                      # V, common mode of decision 0
CM_LOW      = 0.5                       # V, common mode of the late decisions
SIDE_LEVEL  = 0.75                      # V, the input common mode
RUN_LIMIT   = 900                       # s of wall time for one ngspice run

COMPARATOR_DECK = "benches/characterise_comparator.sp"
NOISE_DECK      = "benches/characterise_noise.sp"
PLATES_DECK     = "benches/characterise_plates.sp"
PARAMETER_FILE  = "model_parameters.txt"
DELAY_DATA      = "characterise_comparator.txt"
FIRST_DATA      = "characterise_comparator_first.txt"

# Timed decisions of the comparator deck after its preset, overdrive in V
DELAY_INPUTS = (0.001, -0.001, 0.003, -0.003, 0.01, -0.01, 0.03, -0.03)

# Plates deck: frame 0 settles, 1 to 13 hold DC levels and ramps, 14 and
# 15 step the p and n groups, 16 and 17 step them again from the higher
# plate with the comparator deciding, from 1.0 V, and 18 and 19 do the
# same from 0.965 V.
FRAMES       = 20
HELD_FRAMES  = range(1, 14)
STEP_FRAMES  = {"p": 14, "n": 15}
KICK_FRAMES  = {"p": (16, 18), "n": (17, 19)}
GROUPS       = range(9, -1, -1)         # bit lines in the order they step
DECISIONS    = 11                       # a conversion's decisions
HOLD         = 11 * CLOCK               # s from the sampling edge to tracking
RAMP_SLOPE   = 1e6                      # V/s, slower counts as DC
DC_SLOPE     = 1e3                      # V/s
SLOPE_SPAN   = 0.5e-9                   # s either side of the sampling edge
HOLD_START   = 0.5 * CLOCK              # s after the sampling edge, decision 0
HOLD_STOP    = 10.5 * CLOCK             # s after the sampling edge, decision 10
SETTLED_FROM = 8e-9                     # s after a step
STEP_GUARD   = 0.6e-9                   # s before the next edge
DRIVE_START  = 0.1                      # of the supply, a driver input leaving ground
DECISION     = 6e-9                     # s from a driver edge to the decision
READ_AHEAD   = 50e-12                   # s before a comparator clock edge
FIT_POINTS   = 8

PEDESTAL_DEGREE = 3
TAU_DEGREE      = 2
DROOP_DEGREE    = 2

TIMING_INCLUDE = "cells/sequencer_timing.sp"

PARAMETER_NAMES = (
    ["vref"]
    + [f"step_{side}_{group}" for side in "pn" for group in range(10)]
    + [f"settle_{side}_{group}" for side in "pn" for group in range(10)]
    + [f"held_{side}_{order}" for side in "pn" for order in range(PEDESTAL_DEGREE + 1)]
    + [f"tau_{side}_{order}" for side in "pn" for order in range(TAU_DEGREE + 1)]
    + [f"droop_{side}_{order}" for side in "pn" for order in range(DROOP_DEGREE + 1)]
    + [f"droop_step_{side}" for side in "pn"]
    + ["ktc_p", "ktc_n", "cm_high", "offset_high", "noise_high", "cm_low", "offset_low", "noise_low"]
    + [f"kick_{role}_{side}" for role in ("lead", "lag") for side in "pn"]
    + [f"delay_input_{index}" for index in range(4)]
    + [f"delay_{index}" for index in range(4)]
    + ["clock_route", "clock_buffer"]
)


# ------------------------------------------------------------------ fitting

def fit_polynomial(x, y, degree):
    """Least-squares polynomial, coefficients from the constant term up."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("a fit was given values that are not numbers") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("a fit needs two lists of the same length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a fit was given a value that is not finite")
    if len(np.unique(x)) <= degree:
        raise MeasurementError(f"a degree-{degree} fit needs {degree + 1} distinct points, "
                               f"got {len(np.unique(x))}")
    return [float(value) for value in np.polynomial.polynomial.polyfit(x, y, degree)]


def fit_tracking_delay(x, slope, error, degree=TAU_DEGREE):
    """Delay polynomial t(x) such that error = -t(x) * slope, least squares."""
    x = np.asarray(x, dtype=float)
    slope = np.asarray(slope, dtype=float)
    error = np.asarray(error, dtype=float)
    if not (x.shape == slope.shape == error.shape) or x.ndim != 1:
        raise MeasurementError("the tracking fit needs equal lists of level, slope and error")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(slope)) and np.all(np.isfinite(error))):
        raise MeasurementError("the tracking fit was given a value that is not finite")
    if np.any(np.abs(slope) < RAMP_SLOPE):
        raise MeasurementError("a ramp for the tracking fit is too slow")
    if len(np.unique(x)) <= degree:
        raise MeasurementError(f"the tracking fit needs {degree + 1} distinct levels")
    design = np.column_stack([-slope * x ** order for order in range(degree + 1)])
    coefficients, _, _, _ = np.linalg.lstsq(design, error, rcond=None)
    return [float(value) for value in coefficients]


def evaluate(coefficients, x):
    return float(np.polynomial.polynomial.polyval(x, coefficients))


def line_through(time, signal, first, last):
    """Straight line (slope, value at zero) through the samples in a window."""
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < FIT_POINTS:
        raise MeasurementError(f"too few points between {first * 1e9:.2f} and {last * 1e9:.2f} ns")
    slope, offset = np.polyfit(time[inside], signal[inside], 1)
    return float(slope), float(offset)


# ------------------------------------------------------------------ decks

def set_parameters(text, values):
    """Replace the value of each `.param NAME = ...` line named in values."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise MeasurementError(f"the deck has no single .param {name} to set")
        text = pattern.sub(f".param {name} = {value:.9g}", text)
    return text


def render(bench_text, header, netlist, values=None):
    """A run deck: the bench's title, the corner's header and netlist, the bench."""
    title, _, body = bench_text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise MeasurementError("the bench has no title line")
    if values:
        body = set_parameters(body, values)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, name, text):
    """Run one deck in batch mode in folder and return its output."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        finished = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran longer than {RUN_LIMIT} s") from None
    except OSError as error:
        raise MeasurementError(f"{name}: ngspice could not be started ({error})") from None
    output = finished.stdout
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if finished.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with status {finished.returncode}")
    for line in output.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise MeasurementError(f"{name}: {line.strip()}")
    return output


def echoed(output, name):
    """The single value that a deck printed as `name = value`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name} was printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


# ------------------------------------------------------------------ comparator

def comparator_delays(table):
    """Delay at each overdrive magnitude, the slower polarity, and the integration window."""
    waveforms = latch_decisions(table, len(DELAY_INPUTS) + 1)
    delays = {}
    for index, overdrive in enumerate(DELAY_INPUTS, start=1):
        delay = decision_delay(waveforms, index, 1 if overdrive > 0 else -1)
        magnitude = abs(overdrive)
        delays[magnitude] = max(delays.get(magnitude, 0.0), delay)
    half, edges = waveforms[4], waveforms[5]
    return delays, integration_window(table, edges[1], half)


def first_decision(table):
    """Delay, integration window and held level of the first decision at cm_high.

    The deck's preset decision is followed, after a tracking window, by
    one decision 1 mV above the offset at 0.75 V common mode, which must
    flip the latch.
    """
    waveforms = latch_decisions(table, 2)
    half, edges = waveforms[4], waveforms[5]
    return decision_delay(waveforms, 1, +1), integration_window(table, edges[1], half)


def integration_window(table, edge, half):
    """First-stage integration of the 1 mV decision after a clock edge.

    It starts when the internal clock turns the first-stage tail on and ends
    when the second stage's common mode has left ground by a tenth of the
    supply, which is where regeneration takes over. The held level for the
    noise run is the first-stage common mode halfway through.
    """
    time = column(table, "time")
    clock = column(table, "v(xdut.ck)")
    stage = 0.5 * (column(table, "v(xdut.stage1_p)") + column(table, "v(xdut.stage1_n)"))
    latch = 0.5 * (column(table, "v(xdut.latch_p)") + column(table, "v(xdut.latch_n)"))

    starts = crossings(time, clock, half, +1)
    starts = starts[starts > edge]
    if len(starts) == 0:
        raise MeasurementError("the internal clock never rises after the timed edge")
    start = float(starts[0])
    ends = crossings(time, latch, 0.2 * half, +1)
    ends = ends[ends > start]
    if len(ends) == 0:
        raise MeasurementError("the second stage never leaves ground")
    end = float(ends[0])
    if not 0 < end - start < CLOCK / 2:
        raise MeasurementError(f"integration time {1e9 * (end - start):.3f} ns is out of range")
    return end - start, value_at(time, stage, 0.5 * (start + end))


# ------------------------------------------------------------------ sampler and arrays

def frame_edges(table):
    """Falling edges of the sample drive, one a frame."""
    half = 0.5 * float(np.median(column(table, "v(vdd)")))
    edges = crossings(column(table, "time"), column(table, "v(sample_in)"), half, -1)
    if len(edges) != FRAMES:
        raise MeasurementError(f"{len(edges)} sampling edges, expected {FRAMES}")
    if np.any(np.abs(np.diff(edges) - 14 * CLOCK) > 0.01 * CLOCK):
        raise MeasurementError("the sampling edges are not one conversion apart")
    return edges


def held_samples(table, side):
    """Level, slope, held error and droop rate of each sampler frame on one side."""
    time = column(table, "time")
    source = column(table, f"v(src_{side})")
    plate = column(table, f"v(top_{side})")
    edges = frame_edges(table)
    samples = []
    for frame in HELD_FRAMES:
        edge = edges[frame]
        level = value_at(time, source, edge)
        slope = (value_at(time, source, edge + SLOPE_SPAN)
                 - value_at(time, source, edge - SLOPE_SPAN)) / (2 * SLOPE_SPAN)
        rate, offset = line_through(time, plate, edge + HOLD_START, edge + HOLD_STOP)
        held = offset + rate * edge
        samples.append({"x": level - SIDE_LEVEL, "slope": slope,
                        "error": held - level, "droop": rate})
    return samples


def sampler_fits(samples):
    """Pedestal, tracking delay and droop polynomials of one side."""
    steady = [sample for sample in samples if abs(sample["slope"]) < DC_SLOPE]
    ramps = [sample for sample in samples if abs(sample["slope"]) > RAMP_SLOPE]
    if len(steady) + len(ramps) != len(samples):
        raise MeasurementError("a sampler frame is neither DC nor a ramp")
    held = fit_polynomial([s["x"] for s in steady], [s["error"] for s in steady], PEDESTAL_DEGREE)
    droop = fit_polynomial([s["x"] for s in steady], [s["droop"] for s in steady], DROOP_DEGREE)
    tracking = [s["error"] - evaluate(held, s["x"]) for s in ramps]
    tau = fit_tracking_delay([s["x"] for s in ramps], [s["slope"] for s in ramps], tracking)
    return held, tau, droop


def group_steps(table, side):
    """Settled fall of each group's step and its part left at the decision, b9 first."""
    time = column(table, "time")
    plate = column(table, f"v(top_{side})")
    half = 0.5 * float(np.median(column(table, "v(vdd)")))
    begin = frame_edges(table)[STEP_FRAMES[side]]
    finish = begin + HOLD

    # A driver input loaded by many fingers rises slowly, and the plate
    # moves with it before it reaches half supply, so each window ends
    # before the input first leaves ground.
    edges, starts = [], []
    for group in GROUPS:
        drive = column(table, f"v(dac{side}{group})")
        rising = crossings(time, drive, half, +1)
        rising = rising[(rising > begin) & (rising < finish)]
        if len(rising) != 1:
            raise MeasurementError(f"dac{side}{group}: {len(rising)} rising edges in its frame, expected 1")
        leaving = crossings(time, drive, DRIVE_START * 2 * half, +1)
        leaving = leaving[(leaving > begin) & (leaving <= rising[0])]
        if len(leaving) != 1:
            raise MeasurementError(f"dac{side}{group}: its rise does not start once in its frame")
        edges.append(float(rising[0]))
        starts.append(float(leaving[0]))
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"the {side} groups do not step in order from b9 to b0")

    steps, settles = {}, {}
    bounds = [begin] + edges + [finish]
    ends = starts + [finish]
    for index, group in enumerate(GROUPS):
        previous, edge = bounds[index], bounds[index + 1]
        before = line_through(time, plate, max(previous + SETTLED_FROM, edge - CLOCK + SETTLED_FROM),
                              ends[index] - STEP_GUARD)
        after = line_through(time, plate, edge + SETTLED_FROM, ends[index + 1] - STEP_GUARD)
        steps[group] = (before[1] + before[0] * edge) - (after[1] + after[0] * edge)
        instant = edge + DECISION
        settles[group] = value_at(time, plate, instant) - (after[1] + after[0] * instant)
    return steps, settles


def stepped_droop(samples):
    """One droop rate from the first step on, the mean over the side's kick frames.

    The rate is taken as independent of level, because a line through two
    levels near full scale does not hold down to mid-scale, where the plates
    step as well.
    """
    if len(samples) < 2:
        raise MeasurementError(f"the stepped droop needs two kick frames, got {len(samples)}")
    levels = [sample["x"] for sample in samples]
    rates = [sample["rate"] for sample in samples]
    if not all(math.isfinite(value) for value in levels + rates):
        raise MeasurementError("a kick frame gave a value that is not finite")
    if len(set(round(level, 4) for level in levels)) != len(levels):
        raise MeasurementError("two kick frames hold the same level")
    return float(np.mean(rates))


def routed_clock_delay(text):
    """Rise delay of the routed comp_clk output (s) from the sequencer's timing include."""
    found = re.findall(r"^\.model\s+routed_comp_clk\s+d_buffer\s+rise_delay=(\S+?)n\s+fall_delay=\S+n\s*$",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{TIMING_INCLUDE} gives comp_clk's rise delay {len(found)} times, "
                               f"expected once")
    try:
        delay = float(found[0]) * 1e-9
    except ValueError:
        raise MeasurementError(f"comp_clk's rise delay {found[0]!r} is not a number") from None
    if not 0 < delay < CLOCK / 2:
        raise MeasurementError(f"comp_clk's routed delay of {delay * 1e9:.4f} ns is out of range")
    return delay


def clock_buffer_delay(table):
    """Mean delay of the comparator's clock buffer, rising, over every clock of the plates deck."""
    time = column(table, "time")
    half = 0.5 * float(np.median(column(table, "v(vdd)")))
    inputs = crossings(time, column(table, "v(cclk_in)"), half, +1)
    outputs = crossings(time, column(table, "v(comp_clk)"), half, +1)
    expected = DECISIONS * sum(len(frames) for frames in KICK_FRAMES.values())
    if len(inputs) != expected or len(outputs) != expected:
        raise MeasurementError(f"{len(inputs)} clock edges into the comparator's buffer and "
                               f"{len(outputs)} out of it, expected {expected}")
    delays = outputs - inputs
    if np.any(delays <= 0) or np.any(delays > CLOCK / 2):
        raise MeasurementError("a comparator clock edge leaves its buffer before it enters, "
                               "or half a period late")
    return float(np.mean(delays))


def stepped_groups(table, side, other, decisions):
    """Groups of side that step between decisions 0 and 10, which must run from b9 down.

    Group b steps between decisions 9 - b and 10 - b, so each driver input is
    read just before decision 10, and the other side's drivers must all be low.
    """
    time = column(table, "time")
    supply = float(np.median(column(table, "v(vdd)")))
    read = decisions[-1] - READ_AHEAD
    stepped = []
    for group in GROUPS:
        for name in (side, other):
            level = value_at(time, column(table, f"v(dac{name}{group})"), read)
            if 0.2 * supply < level < 0.8 * supply:
                raise MeasurementError(f"dac{name}{group} sits between logic levels in a kick frame")
            if level > 0.5 * supply:
                if name == other:
                    raise MeasurementError(f"group b{group} of side {other} steps in a kick frame of side {side}")
                stepped.append(group)
    if stepped != list(GROUPS)[:len(stepped)] or len(stepped) < 3:
        raise MeasurementError(f"the {side} groups of a kick frame do not step from b9 down through b7")
    return stepped


def kickback(table, side, steps, droop):
    """Charge the comparator takes from both plates as the higher one steps, and the stepped droop.

    In each of the side's kick frames its plate stays the higher one while
    its groups step and the comparator decides between them, as in a
    conversion of a large input, from b9 down to b7 at least. Each plate is
    read just before every decision, over decisions 1 to 10, because
    decision 0 also carries the charge of the first evaluation after
    tracking. The deck's decisions come 7.1 ns after the driver edges, where
    a step has settled to a few uV, so no settling residue is taken off.

    The stepping plate's fall beyond its group step is fitted by least
    squares as one coefficient of the higher plate's fall, shared by the
    frames, less a droop rate of each frame's own. The falls run from a
    quarter volt down to a millivolt, or none where no group steps, while
    every interval is one period, so the two terms separate. A plate that
    rises where no group steps has no fall, as in the model. The other
    plate's fall, less its still droop, is fitted against the same falls. Returns the lead of this side, the lag
    of the other side, each a fall per volt of the higher plate's fall, and
    the level and rate of each frame.
    """
    other = "n" if side == "p" else "p"
    time = column(table, "time")
    half = 0.5 * float(np.median(column(table, "v(vdd)")))
    own_plate = column(table, f"v(top_{side})")
    other_plate = column(table, f"v(top_{other})")
    clock = crossings(time, column(table, "v(comp_clk)"), half, +1)
    sampling = frame_edges(table)
    frames = KICK_FRAMES[side]

    falls, own_excess, other_excess, spans, levels = [], [], [], [], []
    for number, frame in enumerate(frames):
        begin = sampling[frame]
        decisions = clock[(clock > begin) & (clock < begin + HOLD)]
        if len(decisions) != DECISIONS:
            raise MeasurementError(f"{len(decisions)} decisions in kick frame {frame}, expected {DECISIONS}")
        level = {}
        for name in (side, other):
            source = column(table, f"v(src_{name})")
            level[name] = value_at(time, source, begin) - SIDE_LEVEL
            drift = (value_at(time, source, begin + HOLD_STOP) - level[name] - SIDE_LEVEL) / HOLD_STOP
            if abs(drift) > DC_SLOPE:
                raise MeasurementError(f"input {name} moves during kick frame {frame}")
        if level[side] <= level[other]:
            raise MeasurementError(f"input {side} is not the higher one in kick frame {frame}")
        levels.append(level[side])

        own = np.array([value_at(time, own_plate, at - READ_AHEAD) for at in decisions])
        theirs = np.array([value_at(time, other_plate, at - READ_AHEAD) for at in decisions])
        if not np.all(np.isfinite(own)) or not np.all(np.isfinite(theirs)):
            raise MeasurementError(f"a plate reading of kick frame {frame} is not a number")
        if np.any(own <= theirs):
            raise MeasurementError(f"the {side} plate fell below the other in kick frame {frame}")
        stepped = stepped_groups(table, side, other, decisions)
        for index in range(1, DECISIONS - 1):
            group = 9 - index
            span = decisions[index + 1] - decisions[index]
            fall = own[index] - own[index + 1]
            if group in stepped:
                if fall <= 0:
                    raise MeasurementError(f"the {side} plate does not fall as b{group} steps "
                                           f"in kick frame {frame}")
                own_excess.append(fall - steps[side][group])
            else:
                own_excess.append(fall)
                fall = max(fall, 0.0)
            falls.append(fall)
            other_excess.append(theirs[index] - theirs[index + 1]
                                + evaluate(droop[other], level[other]) * span)
            spans.append([-span if column == number else 0.0 for column in range(len(frames))])

    falls = np.array(falls)
    design = np.column_stack([falls, np.array(spans)])
    solution, _, rank, _ = np.linalg.lstsq(design, np.array(own_excess), rcond=None)
    if rank < design.shape[1] or not np.all(np.isfinite(solution)):
        raise MeasurementError(f"the {side} kick frames do not fix a lead and a droop rate each")
    lag = float(np.dot(falls, other_excess) / np.dot(falls, falls))
    rates = [{"x": level, "rate": float(rate)} for level, rate in zip(levels, solution[1:])]
    return float(solution[0]), lag, rates


def droop_by_last_decision(values, level, stepped=True):
    """Droop of top_p less top_n at decision 10 (V), the p input at level and n mirrored.

    The p plate droops at its still rate until its first step, one period
    after sampling, and at its stepped rate from then on. The n plate stays
    still. With stepped False the still rate runs on, as in a plate that
    never steps.
    """
    x = level - SIDE_LEVEL
    still_p = evaluate([values[f"droop_p_{order}"] for order in range(DROOP_DEGREE + 1)], x)
    still_n = evaluate([values[f"droop_n_{order}"] for order in range(DROOP_DEGREE + 1)], -x)
    if stepped:
        droop_p = still_p * CLOCK + values["droop_step_p"] * (HOLD_STOP - CLOCK)
    else:
        droop_p = still_p * HOLD_STOP
    return droop_p - still_n * HOLD_STOP


# ------------------------------------------------------------------ parameter file

def write_parameters(path, values, comment):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    unknown = [name for name in values if name not in PARAMETER_NAMES]
    if missing or unknown:
        raise MeasurementError(f"parameters missing {missing}, unknown {unknown}")
    for name in PARAMETER_NAMES:
        if not math.isfinite(values[name]):
            raise MeasurementError(f"parameter {name} is not finite")
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write("# noise_high and noise_low are estimates from .noise of the comparator's "
                     "first stage, not transient noise runs\n")
        for name in PARAMETER_NAMES:
            handle.write(f"{name:<16} {values[name]:.9g}\n")


def read_parameters(path):
    """The parameter file as a dict, with every name checked."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no parameter file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: not a name and a value")
            name, text = fields
            if name not in PARAMETER_NAMES:
                raise MeasurementError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise MeasurementError(f"{path}:{number}: {name} given twice")
            try:
                values[name] = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise MeasurementError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


# ------------------------------------------------------------------ the run

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasurementError("SIGNOFF_VREF or SIGNOFF_TEMP is not a number") from None
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vref": vref,
        "temperature": temperature,
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def read_bench(root, path):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise MeasurementError(f"{path}: no such bench")
    with open(full) as handle:
        return handle.read()


def characterise(folder, root="."):
    """Run every characterisation deck in folder and write the parameter file there."""
    setting = environment()
    header, netlist = setting["header"], setting["netlist"]
    values = {"vref": setting["vref"], "cm_high": CM_HIGH, "cm_low": CM_LOW}

    # comparator offset, delay and first decision
    output = run_deck(folder, "characterise_comparator",
                      render(read_bench(root, COMPARATOR_DECK), header, netlist))
    values["offset_high"] = echoed(output, "offset_high")
    values["offset_low"] = echoed(output, "offset_low")
    delays, window_low = comparator_delays(read_table(os.path.join(folder, DELAY_DATA)))
    for index, magnitude in enumerate(sorted(delays)):
        values[f"delay_input_{index}"] = magnitude
        values[f"delay_{index}"] = delays[magnitude]
    first_delay, window_high = first_decision(read_table(os.path.join(folder, FIRST_DATA)))

    # first-stage noise at both common modes, an estimate
    for level, common, window in (("high", CM_HIGH, window_high), ("low", CM_LOW, window_low)):
        integration, hold = window
        output = run_deck(folder, f"characterise_noise_{level}",
                          render(read_bench(root, NOISE_DECK), header, netlist,
                                 {"vcm": common, "vdiff": values[f"offset_{level}"], "hold": hold,
                                  "fstop": 1.0 / (2.0 * integration)}))
        values[f"noise_{level}"] = echoed(output, "noise_total")

    # sampler, arrays and plate capacitance
    output = run_deck(folder, "characterise_plates",
                      render(read_bench(root, PLATES_DECK), header, netlist))
    table = read_table(os.path.join(folder, "characterise_plates.txt"))
    kelvin = setting["temperature"] + CELSIUS
    steps, settles, droops, frames = {}, {}, {}, {}
    for side in "pn":
        capacitance = echoed(output, f"plate_capacitance_{side}")
        if capacitance <= 0:
            raise MeasurementError(f"plate capacitance of side {side} is not positive")
        values[f"ktc_{side}"] = math.sqrt(BOLTZMANN * kelvin / capacitance)

        held, tau, droop = sampler_fits(held_samples(table, side))
        for order, value in enumerate(held):
            values[f"held_{side}_{order}"] = value
        for order, value in enumerate(tau):
            values[f"tau_{side}_{order}"] = value
        for order, value in enumerate(droop):
            values[f"droop_{side}_{order}"] = value
        droops[side] = droop

        steps[side], settles[side] = group_steps(table, side)
        for group in GROUPS:
            if steps[side][group] <= 0:
                raise MeasurementError(f"group b{group} of side {side} does not pull its plate down")
            values[f"step_{side}_{group}"] = steps[side][group]
            values[f"settle_{side}_{group}"] = settles[side][group]

    for side, other in (("p", "n"), ("n", "p")):
        lead, lag, frames[side] = kickback(table, side, steps, droops)
        values[f"kick_lead_{side}"] = lead
        values[f"kick_lag_{other}"] = lag
        values[f"droop_step_{side}"] = stepped_droop(frames[side])

    values["clock_route"] = routed_clock_delay(read_bench(root, TIMING_INCLUDE))
    values["clock_buffer"] = clock_buffer_delay(table)

    details = {"integration_low_s": window_low[0], "hold_low_v": window_low[1],
               "integration_high_s": window_high[0], "hold_high_v": window_high[1],
               "first_delay_s": first_delay, "droop_frames": frames,
               "plate_capacitance_p": echoed(output, "plate_capacitance_p"),
               "plate_capacitance_n": echoed(output, "plate_capacitance_n")}
    path = os.path.join(folder, PARAMETER_FILE)
    sample = f"mismatch seed {setting['seed']}" if setting["seed"] else "nominal devices"
    write_parameters(path, values, f"measure/characterise.py, corner {setting['corner']}, {sample}")
    return path, values, details


def print_windows(details):
    for level in ("high", "low"):
        print(f"first-stage integration at cm_{level} {details[f'integration_{level}_s'] * 1e9:.3f} ns, "
              f"held at {details[f'hold_{level}_v']:.3f} V for the noise estimate", file=sys.stderr)
    print(f"first decision, 1 mV at cm_high, {details['first_delay_s'] * 1e9:.3f} ns", file=sys.stderr)
    for side, samples in details["droop_frames"].items():
        for sample in samples:
            print(f"stepped droop of the {side} plate from {sample['x'] + SIDE_LEVEL:.3f} V "
                  f"{sample['rate'] * 1e-3:+.3f} mV/us", file=sys.stderr)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        path, values, details = characterise(folder)
    except MeasurementError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print(f"parameters written to {path}", file=sys.stderr)
    print_windows(details)
    return 0


if __name__ == "__main__":
    sys.exit(main())
