# ==============================================================================
# spectrum.py : coherent single-tone spectrum, THD and SNDR
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasurementError

SHORTEST   = 16                 # samples in a record
HARMONICS  = range(2, 10)
LEAKAGE    = -60.0              # dBc allowed in each bin beside the tone


@dataclass
class Spectrum:
    tone_amplitude: float       # peak, in the record's unit
    thd_dbc: float
    sndr_db: float
    harmonics_dbc: dict         # order -> dBc
    harmonic_bins: dict         # order -> folded bin


def folded_bin(order, tone_bin, length):
    """Bin of a harmonic after aliasing about the Nyquist frequency."""
    bin = (order * tone_bin) % length
    return min(bin, length - bin)


def power_spectrum(record):
    """One-sided power per bin (V^2 of a sine's mean square), rectangular window."""
    length = len(record)
    spectrum = np.fft.rfft(record) / length
    power = np.abs(spectrum) ** 2
    power[1:] *= 2.0
    if length % 2 == 0:
        power[-1] /= 2.0
    return power


def check_record(record, cycles):
    if record is None:
        raise MeasurementError("no record")
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the record is not a list of numbers") from None
    if record.ndim != 1:
        raise MeasurementError("the record is not one-dimensional")
    length = len(record)
    if length < SHORTEST:
        raise MeasurementError(f"the record holds {length} samples, at least {SHORTEST} are needed")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not finite")
    if not (isinstance(cycles, int) and 0 < cycles < length / 2):
        raise MeasurementError(f"{cycles} cycles do not fit below Nyquist in {length} samples")
    if math.gcd(cycles, length) != 1:
        raise MeasurementError(f"{cycles} cycles in {length} samples repeat the same sample phases")
    return record


def analyse(record, cycles):
    """THD (harmonics 2 to 9, folded) and SNDR of a coherent record of `cycles` tone periods."""
    record = check_record(record, cycles)
    length = len(record)
    power = power_spectrum(record)

    tone = power[cycles]
    if tone <= 0 or int(np.argmax(power[1:])) + 1 != cycles:
        raise MeasurementError(f"the largest bin is not the tone's bin {cycles}")

    # A tone off its bin spreads into both neighbours with a rectangular window.
    for neighbour in (cycles - 1, cycles + 1):
        if neighbour > 0 and 10 * math.log10(power[neighbour] / tone + 1e-30) > LEAKAGE:
            raise MeasurementError(f"bin {neighbour} beside the tone is above {LEAKAGE} dBc, "
                                   "so the record is not coherent")

    # With cycles and length coprime, no harmonic up to 9 folds onto DC or the
    # tone once the record holds 16 samples or more.
    bins = {order: folded_bin(order, cycles, length) for order in HARMONICS}
    harmonic_power = sum(power[bin] for bin in set(bins.values()))

    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    noise_and_distortion = float(np.sum(rest))

    floor = tone * 1e-30
    return Spectrum(
        tone_amplitude = math.sqrt(2.0 * tone),
        thd_dbc        = 10 * math.log10(max(harmonic_power, floor) / tone),
        sndr_db        = 10 * math.log10(tone / max(noise_and_distortion, floor)),
        harmonics_dbc  = {order: 10 * math.log10(max(power[bin], floor) / tone)
                          for order, bin in bins.items()},
        harmonic_bins  = bins,
    )
