# ----------------------------------------------------------------------------
# spectrum.py  SNDR and spectrum of coherently sampled records
# ----------------------------------------------------------------------------
"""Dynamic figures of a record of codes taken with a whole number of input periods.

No window is applied, so the record must be coherent. The functions raise
MeasureError where the record cannot give a figure.
"""

import math
import numbers

import numpy as np

from tiq.measure import MeasureError

MINIMUM_SAMPLES = 16


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _record(codes):
    if isinstance(codes, (str, bytes)):
        raise MeasureError("the record is text, not a sequence of numbers")
    try:
        array = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the record does not form an array ({error})") from None
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"the record holds values that are not numbers (dtype {array.dtype})")
    if array.ndim != 1 or array.size < MINIMUM_SAMPLES:
        raise MeasureError(f"the record must be one row of at least {MINIMUM_SAMPLES} samples, "
                           f"got shape {array.shape}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError("the record holds a value that is not a finite number")
    if np.ptp(array) == 0:
        raise MeasureError("every sample of the record is equal, so it holds no signal")
    return array


def _highest_signal_bin(samples):
    return (samples - 1) // 2


def _power(array):
    """Single-sided power per bin 0..N/2, in squared codes, by Parseval."""
    samples = array.size
    power = np.abs(np.fft.rfft(array - np.mean(array))) ** 2 / samples ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def sndr_db(codes, cycles=None):
    """SNDR in dB, the signal in bin cycles, or in the largest bin other than DC when cycles is None.

    Noise and distortion are every other bin from 1 to N/2.
    """
    array = _record(codes)
    power = _power(array)
    highest = _highest_signal_bin(array.size)
    if cycles is None:
        # The Nyquist bin is never taken as the signal, because its power depends on the sampling phase.
        signal = 1 + int(np.argmax(power[1:highest + 1]))
    else:
        if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
            raise MeasureError(f"cycles must be a whole number, got {cycles!r}")
        if not 1 <= cycles <= highest:
            raise MeasureError(f"cycles = {cycles} lies outside 1 to {highest} for {array.size} samples")
        signal = int(cycles)

    noise = np.sum(power[1:]) - power[signal]
    if power[signal] <= 0:
        raise MeasureError(f"bin {signal} holds no power")
    if noise <= 0:
        raise MeasureError("the record holds no noise or distortion, so its SNDR is not finite")
    return float(10 * math.log10(power[signal] / noise))


def spectrum_dbfs(codes, full_scale):
    """(bins 1..N/2, power in dB relative to a sine of peak-to-peak full_scale).

    A bin with no power reads -inf.
    """
    array = _record(codes)
    if isinstance(full_scale, bool) or not isinstance(full_scale, numbers.Real) \
            or not math.isfinite(full_scale) or full_scale <= 0:
        raise MeasureError(f"full_scale must be a finite positive number, got {full_scale!r}")
    reference = (0.5 * full_scale) ** 2 / 2
    power = _power(array)[1:]
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / reference)
    return np.arange(1, power.size + 1), dbfs


# ---------------------------------------------------------------------------
# Test frequency
# ---------------------------------------------------------------------------

def coherent_cycles(samples, target_fraction):
    """Odd cycle count coprime with samples, nearest target_fraction * samples, the lower one on a tie."""
    if isinstance(samples, bool) or not isinstance(samples, numbers.Integral) or samples < MINIMUM_SAMPLES:
        raise MeasureError(f"samples must be a whole number of at least {MINIMUM_SAMPLES}, got {samples!r}")
    if isinstance(target_fraction, bool) or not isinstance(target_fraction, numbers.Real) \
            or not 0 < target_fraction <= 0.5:
        raise MeasureError(f"target_fraction must lie above 0 and at most 0.5, got {target_fraction!r}")
    target = target_fraction * samples
    candidates = [cycles for cycles in range(1, _highest_signal_bin(int(samples)) + 1, 2)
                  if math.gcd(cycles, int(samples)) == 1]
    return min(candidates, key=lambda cycles: (abs(cycles - target), cycles))
