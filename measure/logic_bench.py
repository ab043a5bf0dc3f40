# ==============================================================================
# logic_bench.py : Icarus runs of the sequencer's own benches
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waveform import MeasurementError

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl" / "sar_sequencer.sv"
MODEL   = [ROOT / "model" / "mikrosar_text.sv", ROOT / "model" / "mikrosar_model.sv"]
TIMEOUT = 300                           # s, compile or run

# bench: (sources besides the RTL, plusargs, figures it must print)
BENCHES = {
    "sequencer_bench": ([*MODEL, ROOT / "benches" / "sequencer_bench.sv"], ["+ideal"],
                        ("failures", "checked", "expected_misses")),
    "sequencer_reset": ([ROOT / "benches" / "sequencer_reset.sv"], [],
                        ("unknown_outputs", "checked")),
}


def figures(log, names):
    found = {}
    for name, value in re.findall(r"^(\w+) = (-?\d+)$", log, re.MULTILINE):
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the bench output")
    return {name: found[name] for name in names}


def run(bench, folder, rtl=RTL):
    """Compile and run one bench; returns its figures and its log."""
    if bench not in BENCHES:
        raise MeasurementError(f"unknown bench {bench}")
    sources, plusargs, names = BENCHES[bench]
    sources = [Path(rtl), *sources]
    for source in sources:
        if not source.is_file():
            raise MeasurementError(f"{source}: no such source")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{bench}.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                               capture_output=True, text=True, timeout=TIMEOUT)
        if built.returncode != 0:
            raise MeasurementError(f"iverilog failed:\n{built.stdout}{built.stderr}")
        result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"{bench} did not run: {error}") from None

    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasurementError(f"{bench} failed (exit {result.returncode}):\n{log}")
    return figures(log, names), result.stdout


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.logic_bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / bench))
    try:
        _, log = run(bench, folder)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(log, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
