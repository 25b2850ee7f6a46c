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
# Static linearity at the decoder's output
# ---------------------------------------------------------------------------

def sweep_events(sweep, waves, level):
    """Thermometer at the sweep's start, and every crossing of level as (input, unit index), in input order.

    waves holds one row of unit outputs per unit, sampled on sweep. A unit that
    crosses back and forth gives every crossing, so its bubbles reach the decoder.
    """
    sweep = _finite("sweep", sweep)
    waves = _finite("unit outputs", waves)
    if waves.shape != (UNITS, sweep.size) or sweep.size < 2:
        raise MeasureError(f"expected {UNITS} unit outputs of {sweep.size} points, got shape {waves.shape}")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep does not rise monotonically")
    above = waves > level
    events = []
    for unit, row in enumerate(waves):
        for i in np.flatnonzero(above[unit, :-1] != above[unit, 1:]):
            fraction = (level - row[i]) / (row[i + 1] - row[i])
            events.append((float(sweep[i] + fraction * (sweep[i + 1] - sweep[i])), unit))
    return above[:, 0].copy(), sorted(events)


def step_events(levels):
    """Events of units that each switch once, low to high, at the given transitions (volts, unit 1 first)."""
    levels = _finite("transitions", levels)
    if levels.shape != (UNITS,):
        raise MeasureError(f"expected {UNITS} transitions, got {levels.size}")
    return np.zeros(UNITS, dtype=bool), sorted((float(level), unit) for unit, level in enumerate(levels))


def output_codes(initial, events, decode):
    """Code that the decoder outputs from the sweep's start and after each event, in input order."""
    states = np.empty((len(events) + 1, UNITS), dtype=bool)
    states[0] = initial
    for index, (_, unit) in enumerate(events, start=1):
        states[index] = states[index - 1]
        states[index, unit] = not states[index - 1, unit]
    codes = np.asarray(decode(states))
    if codes.shape != (len(states),) or np.any((codes < 0) | (codes > UNITS)):
        raise MeasureError("the decoder gave a code outside 0 to 31")
    return codes


def code_widths(start, stop, initial, events, decode):
    """Input span between start and stop over which the decoder outputs each code 0 to 31."""
    return widths_of_codes(start, stop, events, output_codes(initial, events, decode))


def widths_of_codes(start, stop, events, codes):
    """code_widths for the codes that output_codes gave on the same events."""
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError("the sweep's ends are not two finite inputs in rising order")
    positions = [position for position, _ in events]
    if positions and (positions[0] < start or positions[-1] > stop):
        raise MeasureError("a transition lies outside the sweep")
    spans = np.diff([start, *positions, stop])
    return np.bincount(codes, weights=spans, minlength=UNITS + 1)


def output_steps(codes):
    """Largest jump between successive output codes over a rising sweep, and the number of steps down."""
    steps = np.diff(np.asarray(codes).astype(int))
    return {"largest_jump_codes": int(np.max(np.abs(steps), initial=0)), "falling_steps": int(np.sum(steps < 0))}


def code_linearity(widths, start, resolution):
    """DNL, INL, missing codes, offset and gain error of the decoder's output, from its code widths.

    Code k's transition is where the codes below it have used up their widths,
    the code-density view, so a transfer that is not monotonic still gives
    every code its true width. A code narrower than the sweep's resolution counts
    as missing, and so does an end code that the sweep never reaches.
    """
    widths = _finite("code widths", widths)
    if widths.shape != (UNITS + 1,) or np.any(widths < 0):
        raise MeasureError(f"expected {UNITS + 1} code widths that are not negative")
    if not (math.isfinite(resolution) and resolution > 0):
        raise MeasureError("the sweep's resolution is not a positive number")
    inner = widths[1:UNITS]
    missing = int(np.sum(inner < resolution)) + int(widths[0] <= 0) + int(widths[UNITS] <= 0)
    result = {"missing_codes": missing, "no_missing": int(missing == 0)}
    if widths[0] <= 0 or widths[UNITS] <= 0:
        return result | dict.fromkeys(("lsb_v", "dnl_lsb", "inl_lsb", "narrowest_code_lsb", "offset_lsb",
                                       "gain_error_lsb"), math.nan)
    levels = start + np.cumsum(widths)[:UNITS]
    endpoint = (levels[-1] - levels[0]) / (UNITS - 1)
    if endpoint <= 0:
        raise MeasureError("the last code transition is not above the first")
    dnl = inner / endpoint - 1
    inl = (levels - levels[0]) / endpoint - np.arange(UNITS)
    return result | {
        "lsb_v": float(endpoint),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "narrowest_code_lsb": float(np.min(inner) / endpoint),
        "offset_lsb": float((levels[15] - REFERENCE) / LSB),
        "gain_error_lsb": float((levels[-1] - levels[0]) / LSB - (UNITS - 1)),
        "levels": levels, "dnl": dnl, "inl": inl,
    }


def decoded_linearity(levels, decode, resolution, margin=2 * LSB):
    """code_linearity for units that each switch once at the given transitions."""
    initial, events = step_events(levels)
    start, stop = events[0][0] - margin, events[-1][0] + margin
    return code_linearity(code_widths(start, stop, initial, events, decode), start, resolution)


def units_out_of_order(levels):
    """Transitions at or below the one before them in unit order; an absent one counts both neighbours."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (UNITS,):
        raise MeasureError(f"expected {UNITS} transitions, got {levels.size}")
    return int(np.sum(~(np.diff(levels) > 0)))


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
