# ----------------------------------------------------------------------------
# measure.py  Transition, linearity and ramp-error arithmetic
# ----------------------------------------------------------------------------
"""Figures of the converter from transition voltages and sampled codes.

Every function raises MeasureError where its input cannot give a figure, so a
garbled run never reads as a pass.
"""

import math

import numpy as np

UNITS = 31
LSB = 0.010
REFERENCE = 0.55


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} is empty or holds a value that is not a finite number")
    return array


# ---------------------------------------------------------------------------
# Transitions
# ---------------------------------------------------------------------------

def rising_crossing(sweep, output, level):
    """Input value where output first crosses level upwards, by linear interpolation, or nan."""
    sweep = _finite("sweep", sweep)
    output = _finite("output", output)
    if sweep.shape != output.shape or sweep.size < 2:
        raise MeasureError("sweep and output differ in length or hold fewer than two points")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep does not rise monotonically")
    above = output > level
    if above[0]:
        return math.nan
    index = np.flatnonzero(above)
    if index.size == 0:
        return math.nan
    i = index[0]
    fraction = (level - output[i - 1]) / (output[i] - output[i - 1])
    return float(sweep[i - 1] + fraction * (sweep[i] - sweep[i - 1]))


def code_transition(inputs, codes, code):
    """Input at which the sampled code first reaches code on a rising ramp.

    The midpoint of the last sample below code and the first sample at or above it,
    so the error is at most half a ramp step.
    """
    inputs = _finite("inputs", inputs)
    codes = np.asarray(codes)
    if inputs.shape != codes.shape or inputs.size < 2:
        raise MeasureError("inputs and codes differ in length or hold fewer than two samples")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the ramp's inputs do not rise")
    reached = np.flatnonzero(codes >= code)
    if reached.size == 0 or reached[0] == 0:
        raise MeasureError(f"the ramp from {inputs[0]:.4f} to {inputs[-1]:.4f} V does not cross into code {code}")
    first = reached[0]
    return float(0.5 * (inputs[first - 1] + inputs[first]))


# ---------------------------------------------------------------------------
# Static linearity
# ---------------------------------------------------------------------------

def linearity(transitions):
    """DNL, INL, missing codes, offset and gain error of 31 transitions (volts, unit 1 first).

    A transition that is absent (nan) leaves the figures that need it as nan, and
    counts its neighbouring codes as missing.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.shape != (UNITS,):
        raise MeasureError(f"expected {UNITS} transitions, got {levels.size}")
    widths = np.diff(levels)
    absent = ~np.isfinite(levels)
    missing = int(np.sum(~(widths > 0)))
    result = {"missing_codes": missing, "no_missing": int(missing == 0)}
    if absent[0] or absent[-1]:
        return result | dict.fromkeys(("lsb_v", "dnl_lsb", "inl_lsb", "offset_lsb", "gain_error_lsb"), math.nan)
    endpoint = (levels[-1] - levels[0]) / (UNITS - 1)
    if endpoint <= 0:
        raise MeasureError("the last transition is not above the first")
    dnl = widths / endpoint - 1
    inl = (levels - levels[0]) / endpoint - np.arange(UNITS)
    result |= {
        "lsb_v": float(endpoint),
        "dnl_lsb": float(np.max(np.abs(dnl))) if np.all(np.isfinite(dnl)) else math.nan,
        "inl_lsb": float(np.max(np.abs(inl))) if np.all(np.isfinite(inl)) else math.nan,
        "offset_lsb": float((levels[15] - REFERENCE) / LSB) if np.isfinite(levels[15]) else math.nan,
        "gain_error_lsb": float((levels[-1] - levels[0]) / LSB - (UNITS - 1)),
    }
    return result


# ---------------------------------------------------------------------------
# Ramp error against the endpoint line
# ---------------------------------------------------------------------------

def ramp_errors(inputs, codes, first, last):
    """Distance in endpoint LSB from each sample's ideal position to its code's interval.

    The endpoint line maps v to c(v) = 1 + (v - first) / LSB_ep. Code 0 owns
    everything below 1 and code 31 everything from 31 up.
    """
    inputs = _finite("inputs", inputs)
    codes = np.asarray(codes)
    if inputs.shape != codes.shape:
        raise MeasureError("inputs and codes differ in length")
    if not (math.isfinite(first) and math.isfinite(last)) or last <= first:
        raise MeasureError("the endpoints are not two finite transitions in rising order")
    if np.any((codes < 0) | (codes > UNITS)) or np.any(codes != np.round(codes)):
        raise MeasureError("a code lies outside 0 to 31 or is not whole")
    endpoint = (last - first) / (UNITS - 1)
    ideal = 1 + (inputs - first) / endpoint
    low = np.where(codes == 0, -np.inf, codes)
    high = np.where(codes == UNITS, np.inf, codes + 1)
    return np.maximum(low - ideal, 0) + np.maximum(ideal - high, 0)


def worst(values):
    """Largest of a set of error magnitudes."""
    return float(np.max(_finite("values", values)))


def print_figures(result):
    """Each figure as a line 'name = value', the form the sign-off command reads."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
