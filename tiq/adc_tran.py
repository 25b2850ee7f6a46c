# ----------------------------------------------------------------------------
# adc_tran.py  Figures of the whole-converter transient
# ----------------------------------------------------------------------------
"""Reads the waveforms that benches/adc_tran.sp writes and prints its figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tiq.measure import LSB, REFERENCE, UNITS, MeasureError, code_transition, print_figures, ramp_errors, worst

WAVEFORMS = "adc_tran.dat"
COLUMNS = ["vin", "clk", "rst_n", "cal_done", "cal_err", "vdd", *(f"d{bit}" for bit in range(5)),
           *(f"trim{bit}" for bit in range(6)), "supply_current", "vrail"]
OUTER_STEP = 0.0025
MID_STEP = 0.001
RAMP_SAMPLES = 64
RAMP_STEP = 0.40 / (RAMP_SAMPLES - 1)
SETTLE = 4
SINE_SAMPLES = 32
SINE_CYCLES = 15
SINE_SPAN = 0.25


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def read_waveforms(path):
    """{name: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(COLUMNS) + 1 or header[0].lower() != "time":
        raise MeasureError(f"{path}: expected time and {len(COLUMNS)} vectors, found the header {header[:4]} ...")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: a line does not parse ({error})") from None
    if table.ndim != 2 or table.shape[0] < 100 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: too few rows or ragged rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: holds a value that is not finite, or time runs backwards")
    return dict(zip(["time", *COLUMNS], table.T))


def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards."""
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


# ---------------------------------------------------------------------------
# Samples and codes
# ---------------------------------------------------------------------------

def samples(waves):
    """(input at each sampling edge, code read two periods later), for every edge with a code."""
    time, half = waves["time"], 0.5 * np.median(waves["vdd"][-100:])
    edges = falling_edges(time, waves["clk"], half)
    if edges.size < 3:
        raise MeasureError("the clock has fewer than three falling edges")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + 2 * period < time[-1]]
    inputs = np.interp(edges, time, waves["vin"])
    read = edges + 2 * period
    codes = sum((np.interp(read, time, waves[f"d{bit}"]) > half).astype(int) << bit for bit in range(5))
    return edges, inputs, codes, period


def runs(inputs, step, tolerance):
    """Index ranges (first, last) of consecutive samples whose input rises by step each time."""
    near = np.abs(np.diff(inputs) - step) < tolerance * step
    found, start = [], None
    for index, flag in enumerate([*near, False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((start, index))
            start = None
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def calibration_clocks(waves):
    """Rising clock edges from the release of rst_n up to and including the one that raised cal_done."""
    time, half = waves["time"], 0.5 * np.median(waves["vdd"][-100:])
    release = rising_edges(time, waves["rst_n"], half)
    done = rising_edges(time, waves["cal_done"], half)
    if release.size != 1:
        raise MeasureError(f"rst_n rises {release.size} times, not once")
    if done.size == 0 or done[0] < release[0]:
        return math.nan
    clocks = rising_edges(time, waves["clk"], half)
    return int(np.sum((clocks > release[0]) & (clocks <= done[0])))


def slow_transitions(inputs, codes):
    """T_1 and T_31 from the two outer slow ramps, T_16 from the fine one, nan where a ramp misses."""
    outer = [run for run in runs(inputs, OUTER_STEP, 0.2) if run[1] - run[0] >= 10]
    middle = [run for run in runs(inputs, MID_STEP, 0.2) if run[1] - run[0] >= 10]
    if len(outer) != 2 or len(middle) != 1:
        raise MeasureError(f"found {len(outer)} outer and {len(middle)} middle slow ramps, not 2 and 1")
    found = {}
    for (first, last), code in zip([outer[0], middle[0], outer[1]], (1, 16, UNITS)):
        try:
            found[code] = code_transition(inputs[first:last + 1], codes[first:last + 1], code)
        except MeasureError as error:
            print(f"note: {error}")
            found[code] = math.nan
    return found, outer[0][0]


def sine_expected():
    """The bench runs its near-Nyquist sine only at 100 MS/s (benches/adc_tran.sp)."""
    try:
        return float(os.environ.get("SIGNOFF_FCLK_MHZ", "100")) < 100.5
    except ValueError:
        raise MeasureError(f"SIGNOFF_FCLK_MHZ is {os.environ['SIGNOFF_FCLK_MHZ']!r}, not a number") from None


def figures(waves, sine=True):
    edges, inputs, codes, period = samples(waves)
    found, slow_first = slow_transitions(inputs, codes)
    ramp = [run for run in runs(inputs, RAMP_STEP, 0.05) if run[1] - run[0] >= RAMP_SAMPLES - 1]
    if len(ramp) != 1:
        raise MeasureError(f"found {len(ramp)} main ramps, not 1")
    first, last = ramp[0][0], ramp[0][0] + RAMP_SAMPLES - 1
    result = {"t1_v": found[1], "t16_v": found[16], "t31_v": found[UNITS]}
    if math.isfinite(found[1]) and math.isfinite(found[UNITS]):
        errors = ramp_errors(inputs[first:last + 1], codes[first:last + 1], found[1], found[UNITS])
        result["ramp_error_lsb"] = worst(errors)
    else:
        result["ramp_error_lsb"] = math.nan
    result["mid_error_lsb"] = abs(found[16] - REFERENCE) / LSB
    result["cal_clocks"] = calibration_clocks(waves)
    end = edges[last]
    result["trim_code"] = int(sum((np.interp(end, waves["time"], waves[f"trim{bit}"]) > 0.5 * waves["vdd"][-1]) << bit
                                  for bit in range(6)))
    result["cal_err"] = int(np.interp(end, waves["time"], waves["cal_err"]) > 0.5 * waves["vdd"][-1])
    result["period_ns"] = period * 1e9
    result["vrail_ramp_span_mv"] = rail_span_mv(waves, edges[first], end)
    if not sine:
        print("note: no near-Nyquist sine at this clock rate, so no power, ripple or sine figure")
        return result
    sine_first = last + 1 + SETTLE
    if sine_first + SINE_SAMPLES > edges.size:
        raise MeasureError(f"the run ends {sine_first + SINE_SAMPLES - edges.size} samples short of the sine")
    window = inputs[sine_first:sine_first + SINE_SAMPLES]
    if np.ptp(window) < SINE_SPAN:
        raise MeasureError(f"the sine's samples span {np.ptp(window) * 1e3:.0f} mV, not full scale")
    result |= supply_figures(waves, edges[sine_first], edges[sine_first + SINE_SAMPLES - 1] + period)
    sine_stop = sine_first + SINE_SAMPLES
    result |= sine_figures(inputs[sine_first - 1:sine_stop], codes[sine_first:sine_stop], found[1], found[UNITS])
    return result


def window_mean(time, values, start, stop):
    """Time-weighted mean of values between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("a measurement window holds fewer than two time points")
    span = time[inside]
    return float(np.trapezoid(values[inside], span) / (span[-1] - span[0]))


def rail_span_mv(waves, start, stop):
    """Peak-to-peak of vrail between start and stop, in mV."""
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    return float(np.ptp(waves["vrail"][inside])) * 1e3


def supply_figures(waves, start, stop):
    """Power, mean rail and rail ripple over the near-Nyquist sine."""
    time = waves["time"]
    power = -window_mean(time, waves["supply_current"] * waves["vdd"], start, stop)
    return {"power_mw": power * 1e3, "vrail_v": window_mean(time, waves["vrail"], start, stop),
            "vrail_ripple_mv": rail_span_mv(waves, start, stop)}


# ---------------------------------------------------------------------------
# Codes of the near-Nyquist sine against the endpoint line
# ---------------------------------------------------------------------------

def endpoint_codes(inputs, first, last):
    """Codes of the ideal quantiser with transitions first + (k - 1) * LSB_ep, k = 1 to 31.

    LSB_ep = (last - first) / 30, so the line's T_1 and T_31 are first and last.
    """
    if not (math.isfinite(first) and math.isfinite(last)) or last <= first:
        raise MeasureError("the endpoints are not two finite transitions in rising order")
    levels = first + (last - first) / (UNITS - 1) * np.arange(UNITS)
    return np.searchsorted(levels, np.asarray(inputs, dtype=float), side="right")


def largest_signed(differences):
    """The difference of largest magnitude, with its sign, the earliest on a tie; nan for none."""
    differences = np.asarray(differences)
    if differences.size == 0:
        return math.nan
    return differences[int(np.argmax(np.abs(differences)))].item()


def fitted_sndr_db(codes, cycles_per_sample):
    """SNDR in dB from a least-squares fit of a sine of known frequency plus DC.

    The power of the fitted sine over the mean square of what the fit leaves,
    inf where it leaves nothing and nan where the codes hold no sine at all.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 4 or not np.all(np.isfinite(codes)):
        raise MeasureError("the codes are not one row of at least four finite numbers")
    if np.ptp(codes) == 0:
        return math.nan
    phase = 2 * np.pi * cycles_per_sample * np.arange(codes.size)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(codes.size)])
    coefficients = np.linalg.lstsq(basis, codes, rcond=None)[0]
    signal = 0.5 * (coefficients[0] ** 2 + coefficients[1] ** 2)
    noise = float(np.mean((codes - basis @ coefficients) ** 2))
    return math.inf if noise == 0 else float(10 * math.log10(signal / noise))


def sine_figures(inputs, codes, first, last):
    """The sine's codes against the endpoint line through first (T_1) and last (T_31).

    inputs holds the sample before the sine and then the sine's samples, codes
    the sine's codes. A judged sample is one whose input lies in [T_1, T_31],
    the run's own endpoints: beyond them the line's code is 0 or 31 however
    far the input lies, so a difference there tells little. The others are
    left out and counted. A bottom sample is a judged one in the lower third of
    the range whose preceding sample, judged or not, lies in the upper third.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    previous, inputs = inputs[:-1], inputs[1:]
    if inputs.shape != codes.shape:
        raise MeasureError("the sine's inputs and codes differ in length")
    cycles = SINE_CYCLES / SINE_SAMPLES
    result = dict.fromkeys(("sine_judged", "sine_left_out", "sine_codes_off", "sine_largest_error_codes",
                            "sine_worst_bottom_v", "sine_worst_bottom_code", "sine_worst_bottom_line_code",
                            "sine_worst_bottom_error_codes"), math.nan)
    result["sine_sndr_db"] = fitted_sndr_db(codes, cycles)
    result["sine_sndr_ideal_db"] = math.nan
    print(f"note: sine_sndr_db and sine_sndr_ideal_db are estimates from {codes.size} samples, a sine of "
          f"{SINE_CYCLES}/{SINE_SAMPLES} cycles a sample and DC fitted to every code, the rest counted as noise")
    if not (math.isfinite(first) and math.isfinite(last)) or last <= first:
        print("note: no endpoint line without T_1 and T_31, so the sine's figures against it are nan")
        return result
    line = endpoint_codes(inputs, first, last)
    result["sine_sndr_ideal_db"] = fitted_sndr_db(line, cycles)
    third = (last - first) / 3
    judged = (inputs >= first) & (inputs <= last)
    difference = codes.astype(int) - line
    result |= {"sine_judged": int(np.sum(judged)), "sine_left_out": int(np.sum(~judged)),
               "sine_codes_off": int(np.sum(difference[judged] != 0)),
               "sine_largest_error_codes": largest_signed(difference[judged])}
    chosen = np.flatnonzero(judged & (inputs < first + third) & (previous > first + 2 * third))
    if chosen.size == 0:
        print("note: no judged sample in the lower third follows one in the upper third, "
              "so the worst bottom sample's figures are nan")
        return result
    index = chosen[int(np.argmax(np.abs(difference[chosen])))]
    return result | {"sine_worst_bottom_v": float(inputs[index]), "sine_worst_bottom_code": int(codes[index]),
                     "sine_worst_bottom_line_code": int(line[index]),
                     "sine_worst_bottom_error_codes": int(difference[index])}


def main(folder):
    try:
        result = figures(read_waveforms(Path(folder) / WAVEFORMS), sine=sine_expected())
    except MeasureError as error:
        print(f"error: adc_tran post: {error}")
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
