# ==============================================================================
# codes.py : converter codes against a best-fit line
# ==============================================================================

import numpy as np

from measure.waveform import MeasurementError

BITS       = 10
FULL_SCALE = 1.0                         # V peak-to-peak differential
LSB        = FULL_SCALE / 2**BITS        # V

# Code k covers differential inputs from (k - 512) to (k - 511) LSB, so the
# ideal straight line through the code centres is code = x / LSB + 511.5.
IDEAL_OFFSET = 2**(BITS - 1) - 0.5


def code_from_bits(bits):
    """Offset-binary code from a sequence of bits, most significant first."""
    if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
        raise MeasurementError(f"a code needs {BITS} bits of 0 or 1, got {bits}")
    return int("".join(str(bit) for bit in bits), 2)


def best_fit(inputs, codes):
    """Least-squares line through (input, code); returns INL, offset, gain error and range.

    The range ends are the inputs at which the line reaches codes 0 and
    1023, its transitions at 0.5 and 1022.5.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise MeasurementError("a best-fit line needs at least three input and code pairs")
    if np.ptp(inputs) <= 0:
        raise MeasurementError("the inputs do not span a range")
    if np.any(codes <= 0) or np.any(codes >= 2**BITS - 1):
        raise MeasurementError("a code is at the end of the range, so the fit would be clipped")

    ideal = inputs / LSB
    slope, intercept = np.polyfit(ideal, codes, 1)
    residual = codes - (slope * ideal + intercept)
    return {
        "inl_lsb":        float(np.max(np.abs(residual))),
        "offset_lsb":     float(intercept - IDEAL_OFFSET),
        "gain_error_pct": float((slope - 1.0) * 100.0),
        "range_low_mv":   float((0.5 - intercept) / slope * LSB * 1e3),
        "range_high_mv":  float((2**BITS - 1.5 - intercept) / slope * LSB * 1e3),
    }
