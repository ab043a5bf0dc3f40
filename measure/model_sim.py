# ==============================================================================
# model_sim.py : Icarus runs of the real-number model
# ==============================================================================

import math
import subprocess
from pathlib import Path

from measure.waveform import MeasurementError

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "mikrosar_text.sv",
           ROOT / "model" / "mikrosar_model.sv",
           ROOT / "rtl" / "sar_sequencer.sv",
           ROOT / "benches" / "model_tb.sv"]
BINARY  = "model_tb.vvp"
CODES   = 1024
TIMEOUT = 600                           # s, one vvp run

# own_range: a coarse noiseless ramp past both ends, then a fine one across
# each end transition
RANGE_LIMIT  = 0.75                     # V differential
RANGE_STEPS  = 1501
FINE_STEPS   = 201


# ------------------------------------------------------------------ build

def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / BINARY
    if binary.exists():
        binary.unlink()
    for source in SOURCES:
        if not source.is_file():
            raise MeasurementError(f"{source}: no such source")
    try:
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"iverilog did not run: {error}") from None
    if result.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


# ------------------------------------------------------------------ one run

def simulate(binary, folder, params, stimulus, count, seed=1, noise=False):
    """Run the testbench; returns (codes, inputs), one pair per conversion."""
    binary = Path(binary)
    folder = Path(folder)
    if not binary.is_file():
        raise MeasurementError(f"{binary}: no compiled model")
    if not isinstance(seed, int) or seed < 0:
        raise MeasurementError(f"seed {seed!r} is not a whole number")

    if params is None:
        model_options = ["+ideal"]
    else:
        params = Path(params)
        if not params.is_file():
            raise MeasurementError(f"{params}: no such parameter file")
        model_options = [f"+params={params.resolve()}"]

    out = folder / "codes.txt"
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(binary.resolve()), *model_options, *stimulus,
               f"+noise={1 if noise else 0}", f"+seed={seed}", f"+out={out.resolve()}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"vvp did not finish: {error}") from None

    log = result.stdout + result.stderr
    # vvp can report a runtime error and still exit 0
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log or "error" in log:
        raise MeasurementError(f"the model run failed (exit {result.returncode}):\n{log[-3000:]}")

    codes, inputs = read_codes(out)
    if len(codes) != count:
        raise MeasurementError(f"{out}: {len(codes)} codes, {count} expected")
    return codes, inputs


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no codes were written")
    codes = []
    inputs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: not a code and an input: {line!r}")
        try:
            code = int(fields[0])
            value = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from None
        if not 0 <= code < CODES or not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: code {code} or input {value} out of range")
        codes.append(code)
        inputs.append(value)
    return codes, inputs


# ------------------------------------------------------------------ stimuli

def run_dc(binary, folder, params, levels, seed=1, noise=False):
    """One code per differential DC level (V)."""
    levels = [float(level) for level in levels]
    if not levels or not all(math.isfinite(level) for level in levels):
        raise MeasurementError("no DC levels, or a level that is not finite")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level_file = folder / "levels.txt"
    level_file.write_text("".join(f"{level:.12e}\n" for level in levels))
    codes, _ = simulate(binary, folder, params,
                        ["+mode=dc", f"+levels={level_file.resolve()}"],
                        len(levels), seed, noise)
    return codes


def run_sine(binary, folder, params, amplitude, cycles=1993, length=4096, seed=1, noise=True):
    """Codes of a coherent sine of this differential peak amplitude (V)."""
    if not (isinstance(cycles, int) and isinstance(length, int) and 0 < cycles < length / 2):
        raise MeasurementError(f"{cycles} cycles in {length} conversions is not below Nyquist")
    if math.gcd(cycles, length) != 1:
        raise MeasurementError(f"{cycles} cycles in {length} conversions is not coherent")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"amplitude {amplitude} is not positive")
    codes, _ = simulate(binary, folder, params,
                        ["+mode=sine", f"+amplitude={amplitude:.12e}",
                         f"+cycles={cycles}", f"+length={length}"],
                        length, seed, noise)
    return codes


def ramp(binary, folder, params, start, stop, conversions, seed=1, noise=True):
    if not (isinstance(conversions, int) and conversions >= 2):
        raise MeasurementError(f"a ramp of {conversions} conversions")
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError("a ramp end is not finite")
    return simulate(binary, folder, params,
                    ["+mode=ramp", f"+start={start:.12e}", f"+stop={stop:.12e}",
                     f"+conversions={conversions}"],
                    conversions, seed, noise)


def run_ramp(binary, folder, params, start, stop, conversions, seed=1, noise=True):
    """Codes of a slow differential ramp from start to stop (V)."""
    codes, _ = ramp(binary, folder, params, start, stop, conversions, seed, noise)
    return codes


# ------------------------------------------------------------------ range

def first_above(codes, inputs, code):
    for value, found in zip(inputs, codes):
        if found > code:
            return value
    return None


def last_below(codes, inputs, code):
    for value, found in zip(reversed(inputs), reversed(codes)):
        if found < code:
            return value
    return None


def own_range(binary, folder, params):
    """Inputs (V) of the first and last code transitions, noiseless."""
    step = 2.0 * RANGE_LIMIT / (RANGE_STEPS - 1)
    codes, inputs = ramp(binary, folder, params, -RANGE_LIMIT, RANGE_LIMIT, RANGE_STEPS,
                         noise=False)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasurementError(f"a ramp over +/-{RANGE_LIMIT} V runs from code {codes[0]} "
                               f"to {codes[-1]}, not over the whole range")

    # The first transition leaves code 0, the last enters code 1023
    low = first_above(codes, inputs, 0)
    high = last_below(codes, inputs, CODES - 1) + step

    # A decision near an end can depend on the conversion before it, so a
    # slow ramp may cross up to a coarse step away from the coarse one. The
    # fine ramps run from two coarse steps below to one above.
    fine = 3 * FINE_STEPS - 2
    codes, inputs = ramp(binary, folder, params, low - 2 * step, low + step, fine, noise=False)
    low = first_above(codes, inputs, 0) if codes[0] == 0 else None
    codes, inputs = ramp(binary, folder, params, high - 2 * step, high + step, fine, noise=False)
    below = last_below(codes, inputs, CODES - 1) if codes[-1] == CODES - 1 else None
    if low is None or below is None:
        raise MeasurementError("the fine ramps did not find the end transitions again")
    high = below + step / (FINE_STEPS - 1)
    return low, high
