# ==============================================================================
# histogram.py : DNL and INL of a slow ramp by code density
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError

CODES     = 1024
FEWEST    = 16              # mean hits a code over the counted range


@dataclass
class Linearity:
    first_code: int         # lowest counted code
    dnl: np.ndarray         # LSB, codes first_code upwards
    inl: np.ndarray         # LSB, at the lower edge of each counted code and the upper edge of the last
    dnl_lsb: float          # largest magnitude
    inl_lsb: float
    worst_dnl_code: int
    worst_inl_edge: int     # the code whose lower edge it is
    missing: list           # counted codes with no hit


def code_density(codes):
    """DNL and INL from the codes of a ramp that is linear in time.

    The lowest and highest codes seen take the overrange and are dropped.
    Each code's width is its hits over the mean of the counted codes, so the
    INL, the running sum of the DNL, is taken against the end-point line
    through the lower edge of the first counted code and the upper edge of
    the last.
    """
    try:
        codes = np.asarray(codes)
    except (TypeError, ValueError):
        raise MeasurementError("the codes are not a list of numbers") from None
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("a code is not a whole number")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError(f"a code lies outside 0 to {CODES - 1}")

    first = int(codes.min()) + 1
    last = int(codes.max()) - 1
    if last - first < 1:
        raise MeasurementError("the ramp covers fewer than two inner codes")

    hits = np.bincount(codes, minlength=CODES)[first:last + 1].astype(float)
    mean = hits.mean()
    if mean < FEWEST:
        raise MeasurementError(f"{mean:.1f} hits a code on average, at least {FEWEST} are needed")

    dnl = hits / mean - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return Linearity(
        first_code     = first,
        dnl            = dnl,
        inl            = inl,
        dnl_lsb        = float(abs(dnl[worst_dnl])),
        inl_lsb        = float(abs(inl[worst_inl])),
        worst_dnl_code = first + worst_dnl,
        worst_inl_edge = first + worst_inl,
        missing        = [first + int(index) for index in np.flatnonzero(hits == 0)],
    )


def read_codes(path):
    """Codes from a file with one code a line, optionally followed by its input."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such code file")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) > 2:
            raise MeasurementError(f"{path}:{number}: more than a code and an input")
        try:
            codes.append(int(fields[0]))
            if len(fields) == 2:
                float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from None
    if not codes:
        raise MeasurementError(f"{path}: no codes")
    return codes


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.histogram CODE_FILE", file=sys.stderr)
        return 2
    try:
        result = code_density(read_codes(arguments[0]))
    except MeasurementError as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"worst_dnl_code = {result.worst_dnl_code}")
    print(f"worst_inl_edge = {result.worst_inl_edge}")
    print(f"missing_codes = {len(result.missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
