# ==============================================================================
# conversion_table.py : the converter post's codes and figures as a table
# ==============================================================================

import math
import re
import sys

from measure.converter import CONVERSIONS
from measure.waveform import MeasurementError

CONVERSION_LINE = re.compile(r"conversion (\d+): input ([+-]\d+\.\d+) V, code (\d+)")
FIGURE_LINE     = re.compile(r"(\w+) = (\S+)")

# Figures shown, with their labels and units
SHOWN = [
    ("inl_lsb",         "INL",          "LSB"),
    ("offset_lsb",      "Offset",       "LSB"),
    ("gain_error_pct",  "Gain error",   "%"),
    ("analog_power_uw", "Analog power", "uW"),
]


# ------------------------------------------------------------------ post log

def read_post_log(text):
    """Conversions as {number: (input V, code)} and figures as {name: text}."""
    conversions = {}
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue

        match = CONVERSION_LINE.fullmatch(line)
        if match:
            index, differential, code = int(match[1]), float(match[2]), int(match[3])
            if index in conversions:
                raise MeasurementError(f"line {number}: conversion {index} given twice")
            if not 0 <= code < 1024:
                raise MeasurementError(f"line {number}: code {code} outside 0 to 1023")
            conversions[index] = (differential, code)
            continue

        match = FIGURE_LINE.fullmatch(line)
        if match:
            name, value = match[1], match[2]
            try:
                finite = math.isfinite(float(value))
            except ValueError:
                finite = False
            if not finite:
                raise MeasurementError(f"line {number}: {name} is not a number ({value})")
            if name in figures:
                raise MeasurementError(f"line {number}: {name} given twice")
            figures[name] = value
            continue

        raise MeasurementError(f"line {number} not understood: {line}")

    if sorted(conversions) != list(range(1, CONVERSIONS + 1)):
        raise MeasurementError(f"conversions {sorted(conversions)} found, expected 1 to {CONVERSIONS}")
    missing = [name for name, _, _ in SHOWN if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the post's output")
    return conversions, figures


# ------------------------------------------------------------------ table

def aligned(values):
    """Numbers as printed, padded so that their decimal points line up."""
    parts = [value.partition(".") for value in values]
    whole = max(len(integer) for integer, _, _ in parts)
    fraction = max(len(point + digits) for _, point, digits in parts)
    return [f"{integer:>{whole}}{point + digits:<{fraction}}" for integer, point, digits in parts]


def table_lines(conversions, figures):
    """Inputs and codes in order of input, with the figures beside them."""
    rows = sorted(conversions.values())
    values = aligned([figures[name] for name, _, _ in SHOWN])
    lines = [f"{'Input (V)':>9}  {'Code':>4}    {'Figure':<12}  Value"]
    for index, (differential, code) in enumerate(rows):
        line = f"{differential:>+9.4f}  {code:>4}"
        if index < len(SHOWN):
            _, label, unit = SHOWN[index]
            line += f"    {label:<12}  {values[index]} {unit}"
        lines.append(line)
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m measure.conversion_table POST_LOG", file=sys.stderr)
        return 2

    path = arguments[0]
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        print(f"conversion table: {error}", file=sys.stderr)
        return 1
    try:
        conversions, figures = read_post_log(text)
    except MeasurementError as error:
        print(f"conversion table: {path}: {error}", file=sys.stderr)
        return 1

    print(f"Differential inputs and their codes, from {path}")
    print()
    for line in table_lines(conversions, figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
