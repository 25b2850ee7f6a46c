# ----------------------------------------------------------------------------
# adc_tran.py  Whole-converter run against its static endpoints
# ----------------------------------------------------------------------------
"""Runs benches/adc_tran.sp and the static transfer at its found code, and prints the figures."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from tiq import array_dc
from tiq.decoder import KIT_SPICE, converter_decoder, kit_file
from tiq.measure import LSB, REFERENCE, UNITS, MeasureError, code_transition, print_figures, ramp_errors, worst

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "adc_tran.sp"
TOP = ROOT / "spice" / "tiq_adc.spice"
WAVEFORMS = "adc_tran.dat"
STATIC = "static.dat"
PEDESTAL = "pedestal.dat"
COLUMNS = ["vin", "clk", "rst_n", "cal_done", "cal_err", "vdd", *(f"d{bit}" for bit in range(5)),
           *(f"trim{bit}" for bit in range(6)), "supply_current", "vrail"]
TOP_CELLS = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__clkbuf_4")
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


def midscale_transition(inputs, codes):
    """T_16 from the fine slow ramp, nan where the ramp does not cross into code 16."""
    middle = [run for run in runs(inputs, MID_STEP, 0.2) if run[1] - run[0] >= 10]
    if len(middle) != 1:
        raise MeasureError(f"found {len(middle)} fine slow ramps, not 1")
    first, last = middle[0]
    try:
        return code_transition(inputs[first:last + 1], codes[first:last + 1], 16)
    except MeasureError as error:
        print(f"note: {error}")
        return math.nan


def sine_expected():
    """The bench runs its near-Nyquist sine only at 100 MS/s (benches/adc_tran.sp)."""
    try:
        return float(os.environ.get("SIGNOFF_FCLK_MHZ", "100")) < 100.5
    except ValueError:
        raise MeasureError(f"SIGNOFF_FCLK_MHZ is {os.environ['SIGNOFF_FCLK_MHZ']!r}, not a number") from None


def trim_code(waves, time):
    """Trim code on the converter's trim outputs at time."""
    half = 0.5 * waves["vdd"][-1]
    return int(sum((np.interp(time, waves["time"], waves[f"trim{bit}"]) > half) << bit for bit in range(6)))


def main_ramp(inputs):
    """(first, last) sample index of the 64-sample main ramp."""
    ramp = [run for run in runs(inputs, RAMP_STEP, 0.05) if run[1] - run[0] >= RAMP_SAMPLES - 1]
    if len(ramp) != 1:
        raise MeasureError(f"found {len(ramp)} main ramps, not 1")
    return ramp[0][0], ramp[0][0] + RAMP_SAMPLES - 1


def found_code(waves):
    """Trim code in use at the main ramp's last sample, where the ramp's figures are read."""
    edges, inputs, _, _ = samples(waves)
    return trim_code(waves, edges[main_ramp(inputs)[1]])


def figures(waves, endpoints, sine=True):
    """Figures of the converter's run, against the endpoint line through endpoints = (T_1, T_31) at vin."""
    edges, inputs, codes, period = samples(waves)
    first, last = main_ramp(inputs)
    t1, t31 = endpoints
    t16 = midscale_transition(inputs, codes)
    result = {"t16_v": t16}
    if math.isfinite(t1) and math.isfinite(t31) and t31 > t1:
        errors = ramp_errors(inputs[first:last + 1], codes[first:last + 1], t1, t31)
        result["ramp_error_lsb"] = worst(errors)
        result["ramp_worst_input_v"] = float(inputs[first + int(np.argmax(errors))])
    else:
        print("note: the static transfer gave no endpoint line, so the ramp error is nan")
        result["ramp_error_lsb"] = math.nan
    result["mid_error_lsb"] = abs(t16 - REFERENCE) / LSB
    result["cal_clocks"] = calibration_clocks(waves)
    end = edges[last]
    result["trim_code"] = trim_code(waves, end)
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
    result |= sine_figures(inputs[sine_first - 1:sine_stop], codes[sine_first:sine_stop], t1, t31)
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


# ---------------------------------------------------------------------------
# Static transfer at the found code, referred to vin
# ---------------------------------------------------------------------------

def static_endpoints(table, half, decode=None):
    """T_1 and T_31 at vh, where the decoder's output first leaves code 0 and first reaches code 31.

    table is a threshold ramp of the array at the found code (array_dc's
    columns). Each is nan where the ramp does not reach that code.
    """
    decode = decode or converter_decoder().codes
    linearity = array_dc.output_linearity(array_dc.ramp_part(table), half, decode)
    if "levels" not in linearity:
        return math.nan, math.nan
    return float(linearity["levels"][0]), float(linearity["levels"][UNITS - 1])


def held_pedestals(table, levels, count, half):
    """Held vh less vin after the count-th sampling edge at each level, in volts.

    table holds time, vin_source, clk and vh of the pedestal deck, which holds vin at
    each level in turn for count sampling edges. The held value is the mean of
    vh from 0.6 to 1.6 ns after the edge, as th_tran reads its pedestal.
    """
    edges = falling_edges(table["time"], table["clk"], half)
    if edges.size < count * len(levels):
        raise MeasureError(f"the pedestal run has {edges.size} sampling edges, not {count * len(levels)}")
    pedestals = []
    for index, level in enumerate(levels):
        edge = edges[(index + 1) * count - 1]
        vin = float(np.interp(edge, table["time"], table["vin_source"]))
        if abs(vin - level) > 1e-4:
            raise MeasureError(f"vin is {vin:.4f} V at the pedestal edge for {level:.4f} V")
        pedestals.append(window_mean(table["time"], table["vh"], edge + 0.6e-9, edge + 1.6e-9) - vin)
    return pedestals


def read_columns(path, names):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    table = array_dc.read_table(path, names)
    if not all(np.all(np.isfinite(values)) for values in table.values()) or np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{Path(path).name} holds a value that is not finite, or time runs backwards")
    return table


def logic_half(waves):
    """Half the supply at the run's end, the logic threshold of its pins."""
    return 0.5 * float(np.median(waves["vdd"][-100:]))


def static_line(folder, half):
    """T_1 and T_31 at vh from the static transfer that the static deck wrote into folder."""
    return static_endpoints(read_columns(Path(folder) / STATIC, ["vh_source", "vrail", *array_dc.TAPS.split()]), half)


def report(folder, sine=True, waves=None, at_vh=None):
    """Figures of a finished run from the three files that its decks wrote into folder.

    waves and at_vh, the converter's waveforms and static_line's endpoints,
    are read from folder unless the caller has them already.
    """
    folder = Path(folder)
    waves = read_waveforms(folder / WAVEFORMS) if waves is None else waves
    half = logic_half(waves)
    t1_vh, t31_vh = static_line(folder, half) if at_vh is None else at_vh
    result = {"t1_vh_v": t1_vh, "t31_vh_v": t31_vh}
    if math.isfinite(t1_vh) and math.isfinite(t31_vh):
        table = read_columns(folder / PEDESTAL, ["vin_source", "clk", "vh"])
        pedestals = held_pedestals(table, (t1_vh, t31_vh), PEDESTAL_EDGES, half)
        endpoints = (t1_vh - pedestals[0], t31_vh - pedestals[1])
        result |= {"pedestal_t1_mv": pedestals[0] * 1e3, "pedestal_t31_mv": pedestals[1] * 1e3,
                   "t1_v": endpoints[0], "t31_v": endpoints[1],
                   "endpoint_lsb_mv": (endpoints[1] - endpoints[0]) / (UNITS - 1) * 1e3}
    else:
        endpoints = (math.nan, math.nan)
    return result | figures(waves, endpoints, sine=sine)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def subcircuit(text, name):
    """The text of one .subckt ... .ends block of a SPICE library."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n", text)
    if not found:
        raise MeasureError(f"the kit's SPICE library has no cell {name}")
    return found.group(0)


def converter_deck(header, netlist, cells, fclk_mhz):
    """benches/adc_tran.sp with the run's models and cells, the top cell and the run's clock rate."""
    bench = BENCH.read_text()
    include = re.compile(r"(?m)^\.include\s+\.\./spice/tiq_adc\.spice\s*$")
    rate = re.compile(r"(?m)^\.param\s+fclk_mhz\s*=.*$")
    if len(include.findall(bench)) != 1 or len(rate.findall(bench)) != 1:
        raise MeasureError(f"{BENCH.name} must include ../spice/tiq_adc.spice and set fclk_mhz once each")
    top = "".join(line for line in TOP.read_text().splitlines(keepends=True)
                  if not line.lower().startswith(".include"))
    bench = include.sub(lambda _: f'.include "{header}"\n.include "{netlist}"\n.include "{cells}"\n{top}', bench)
    return rate.sub(f".param fclk_mhz   = {fclk_mhz:g}", bench)


STATIC_RUN = """
* Threshold ramp at the found code
save vh_source vrail {taps}
alterparam trim = {code}
reset
tran 10n {stop} 0 20n
wrdata {data} vh_source vrail {taps}
quit
.endc
.end
"""

PEDESTAL_EDGES = 6
PEDESTAL_SETTLE = 400e-9
PEDESTAL_DECK = """* adc_tran: track-and-hold pedestal at the static endpoints
.include "{header}"
.include "{netlist}"
.include "{cells}"

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* The clock holds the track phase while the rail settles, then samples
* {edges} times at each endpoint.
.param trim={code}
.param period={period}
.param settle={settle}
vsupply    vdd         0  {{vdd}}
vclock     clk_source  0  pulse({{vdd}} 0 {{settle}} 100p 100p {{period/2 - 100p}} {{period}})
rclock     clk_source  clk 50
vcal       cal_source  0  0
rcal       cal_source  cal 1k
vreference vref_source 0  {reference}
rreference vref_source vref 100
ibias      ibias       0  10u
vinput     vin_source  0  pwl(0 {first} {{settle + ({edges} - 0.8)*period}} {first}
+                              {{settle + ({edges} - 0.6)*period}} {last})
rinput     vin_source  vin 50
{trim_sources}

* ---------------------------------------------------------------------------
* Front end as wired in tiq_adc
* ---------------------------------------------------------------------------
xclock_array clk 0 0 vdd vdd clock_array sky130_fd_sc_hd__clkbuf_8
cw_clock_array clock_array 0 40f
xth        vin vref clock_array cal vh vdd 0 th
xarray     vh vrail vdd 0 {taps} tiq_array
xregulator vref ibias trim0 trim1 trim2 trim3 trim4 trim5 vrail vdd 0 regulator
xthreg     clock_array {taps} {registers} vdd 0 threg
{wires}

.option klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save vin_source clk vh
tran 0.1n {stop} 0 0.5n
wrdata {data} vin_source clk vh
quit
.endc
.end
"""


def wire_estimates():
    """The top cell's wire estimates on the t and q lines, as spice/tiq_adc.spice gives them, on node 0."""
    found = re.findall(r"(?m)^cw_[tq]\d+\s+[tq]\d+\s+vss\s+\S+", TOP.read_text())
    lines = {line.split()[1]: re.sub(r"\svss\s", " 0 ", line) for line in found}
    if sorted(lines) != sorted(f"{kind}{k}" for k in range(1, UNITS + 1) for kind in "tq") or len(found) != 2 * UNITS:
        raise MeasureError(f"{TOP.name} gives {len(found)} wire estimates on the t and q lines, not one on each")
    return "\n".join(lines[f"{kind}{k}"] for k in range(1, UNITS + 1) for kind in "tq")


def static_deck(header, netlist, half, code):
    body = array_dc.CIRCUIT.format(header=header, netlist=netlist, reference=REFERENCE,
                                   trim_sources=array_dc.trim_sources(), taps=array_dc.TAPS, half=half,
                                   start=array_dc.RAMP_START, ramp_low=array_dc.RAMP[0],
                                   ramp_high=array_dc.RAMP[1], ramp_span=array_dc.RAMP[2])
    return ("* adc_tran: static transfer of the array at the found code\n" + body
            + STATIC_RUN.format(taps=array_dc.TAPS, code=code, stop=array_dc.RAMP_START + array_dc.RAMP[2],
                                data=STATIC))


def pedestal_deck(header, netlist, cells, code, period, first, last):
    stop = PEDESTAL_SETTLE + (2 * PEDESTAL_EDGES + 0.5) * period
    return PEDESTAL_DECK.format(header=header, netlist=netlist, cells=cells, code=code, period=period,
                                settle=PEDESTAL_SETTLE, stop=f"{stop:.6g}",
                                edges=PEDESTAL_EDGES, reference=REFERENCE, first=f"{first:.6f}",
                                last=f"{last:.6f}", trim_sources=array_dc.trim_sources(), taps=array_dc.TAPS,
                                registers=" ".join(f"q{k}" for k in range(1, UNITS + 1)), wires=wire_estimates(),
                                data=PEDESTAL)


def run(folder, header, netlist, fclk_mhz, sine):
    """The converter's run, then the static transfer and the pedestal at its found code."""
    cells = folder / "top_cells.spice"
    library = kit_file(KIT_SPICE).read_text()
    cells.write_text("".join(subcircuit(library, name) for name in TOP_CELLS))
    array_dc.run_deck(folder, "adc_tran", converter_deck(header, netlist, cells, fclk_mhz))
    waves = read_waveforms(folder / WAVEFORMS)
    half = logic_half(waves)
    code = found_code(waves)
    array_dc.run_deck(folder, "static", static_deck(header, netlist, half, code))
    t1_vh, t31_vh = static_line(folder, half)
    if math.isfinite(t1_vh) and math.isfinite(t31_vh):
        array_dc.run_deck(folder, "pedestal",
                          pedestal_deck(header, netlist, cells, code, 1e-6 / fclk_mhz, t1_vh, t31_vh))
    return report(folder, sine=sine, waves=waves, at_vh=(t1_vh, t31_vh))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        fclk_mhz = float(os.environ["SIGNOFF_FCLK_MHZ"])
    except (KeyError, ValueError) as error:
        print(f"error: adc_tran needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_FCLK_MHZ ({error})")
        return 1
    try:
        result = run(folder, header, netlist, fclk_mhz, sine_expected())
    except MeasureError as error:
        print(f"error: adc_tran: {error}")
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
