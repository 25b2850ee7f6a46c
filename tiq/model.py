# ----------------------------------------------------------------------------
# model.py  Block runs, parameter file and the real-number model
# ----------------------------------------------------------------------------
"""Runs the block decks, writes the model's parameters, runs the model in Icarus and prints the figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tiq import array_dc
from tiq.measure import LSB, REFERENCE, UNITS, MeasureError, print_figures, rising_crossing
from tiq.spectrum import sndr_db

RAIL_OFFSET = 0.02
SWEEP = (0.20, 0.95, 0.00025)
GRID = (0.20, 0.0025, 301)
OVERDRIVES = (0.0025, 0.005, 0.01, 0.02, 0.04)
STEP_FROM = 0.02
STEP_STOP = 40e-9
STEP_AT = 2.05e-9
LOAD_STEP_AT = 100e-9
CODES = 64
SAMPLES = 1024
SINE_CYCLES = 511
SOURCES = ("model/tiq_adc_model.sv", "rtl/tiq_cal.sv", "model/tiq_adc_model_tb.sv")
CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
"""
def loads(tap):
    """A 2 fF load on each output of an array whose taps are named tap1 to tap31."""
    return "\n".join(f"c{tap}{k:<3d} {tap}{k:<3d} 0  2f" for k in range(1, UNITS + 1))


LOADS = loads("t")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def reference_deck(header, netlist, half):
    """Regulator and array: the trim search, then a threshold ramp at the found code."""
    body = array_dc.CIRCUIT.format(header=header, netlist=netlist, reference=REFERENCE,
                                   trim_sources=array_dc.trim_sources(), taps=array_dc.TAPS, half=half,
                                   start=array_dc.RAMP_START, ramp_low=array_dc.RAMP[0],
                                   ramp_high=array_dc.RAMP[1], ramp_span=array_dc.RAMP[2])
    ramp = f"""
* Threshold ramp at the found code
save vh_source vrail {array_dc.TAPS}
alterparam trim = $found
reset
tran 10n {array_dc.RAMP_START + array_dc.RAMP[2]} 0 20n
wrdata reference.dat vh_source vrail {array_dc.TAPS}
quit
.endc
.end
"""
    return "* model: regulator and array, trim search and threshold ramp\n" + body + array_dc.SEARCH + ramp


def array_deck(header, netlist, half, rail):
    """Array on an ideal rail: DC sweeps either side of rail, decision steps and noise of unit 16."""
    low, high = rail - RAIL_OFFSET, rail + RAIL_OFFSET
    lines = [f"""* model: array on an ideal rail
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------------------
* Sources and array
* ---------------------------------------------------------------------------
.param rail={low} v_dc={REFERENCE} v_from={REFERENCE} v_to={REFERENCE}
vsupply vdd      0  {{vdd}}
vrail   vrail    0  {{rail}}
vinput  vh_s     0  dc {{v_dc}} ac 1 pwl(0 {{v_from}} 2n {{v_from}} 2.1n {{v_to}})
rinput  vh_s     vh 50
xarray  vh vrail vdd 0 {array_dc.TAPS} tiq_array
{LOADS}

{CONTROL}let half = {half}

* Sweeps either side of the rail
save {array_dc.TAPS} vrail#branch
dc vinput {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata rail_low.dat {array_dc.TAPS} vrail#branch
meas dc t16_low when v(t16)=half rise=1
set t16_low = "$&t16_low"
alterparam rail = {high}
reset
dc vinput {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata rail_high.dat {array_dc.TAPS} vrail#branch
meas dc t16_high when v(t16)=half rise=1
set t16_high = "$&t16_high"

* Unit 16 at the rail itself
alterparam rail = {rail}
reset
let t16_rail = $t16_low + ($t16_high - $t16_low) * {(rail - low) / (high - low)}
let level = t16_rail - 0.001
set fine_low = "$&level"
let level = t16_rail + 0.001
set fine_high = "$&level"
save t16
dc vinput $fine_low $fine_high 1u
meas dc t16_fine when v(t16)=half rise=1
set t16_fine = "$&t16_fine"
echo "t16_rail_v = $t16_fine"
"""]

    # Decision steps from the far side, each from its own operating point
    for index, drive in enumerate(OVERDRIVES):
        for name, start, end in (("rise", -STEP_FROM, drive), ("fall", STEP_FROM, -drive)):
            lines.append(f"""let level = $t16_fine + {start}
set step_from = "$&level"
let level = $t16_fine + {end}
set step_to = "$&level"
alterparam v_from = $step_from
alterparam v_to = $step_to
reset
save t16
tran 10p {STEP_STOP}
wrdata step_{name}_{index}.dat t16
""")

    # Noise at the balance point, an estimate from .noise
    lines.append(f"""alterparam v_dc = $t16_fine
reset
save all
ac lin 1 1k 1k
let unit_gain = abs(v(t16))
echo "unit_gain = $&unit_gain"
noise v(t16) vinput dec 10 1k 10g
echo "unit_onoise_v = $&onoise_total"
quit
.endc
.end
""")
    return "".join(lines)


def regulator_deck(header, netlist, loads, vdd):
    """Regulator against a current load at every trim code, then a load step at code 32."""
    low, middle, high = loads
    lines = [f"""* model: regulator against its load
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------------------
* Sources and regulator
* ---------------------------------------------------------------------------
.param trim=32
vsupply    vdd         0  {{vdd}}
vreference vref_source 0  {REFERENCE}
rreference vref_source vref 100
ibias      ibias       0  10u
iload      vrail       0  dc {middle} pwl(0 {middle} {LOAD_STEP_AT} {middle} {LOAD_STEP_AT + 1e-9} {high})
{array_dc.trim_sources()}
xregulator vref ibias trim0 trim1 trim2 trim3 trim4 trim5 vrail vdd 0 regulator

.option klu bypass=1
{CONTROL}save vrail
"""]
    for code in range(CODES):
        levels = "\n".join(f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6))
        lines.append(f"""{levels}
dc iload {low} {high} {(high - low) / 2}
let r0 = v(vrail)[0]
let r1 = v(vrail)[1]
let r2 = v(vrail)[2]
echo "rail {code} $&r0 $&r1 $&r2"
""")
    lines.append(f"""alterparam trim = 32
reset
tran 0.1n 400n
wrdata load_step.dat vrail
quit
.endc
.end
""")
    return "".join(lines)


def hold_deck(header, netlist, rail):
    """Track-and-hold into the array: pedestals, track time constants and sampled noise."""
    copy_taps = " ".join(f"u{k}" for k in range(1, UNITS + 1))
    return f"""* model: track-and-hold into the array
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------------------
* Sources, track-and-hold and array
* ---------------------------------------------------------------------------
* Clocked copy: tracks while clk is high, 1.1 to 6.0 ns in every 10 ns.
vsupply vdd    0 {{vdd}}
vrail   vrail  0 {rail}
vclk    clk_s  0 dc {{vdd}} pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
rclk    clk_s  clk 1k
vcal    cal    0 0
vsrc    vin_s  0 dc {REFERENCE} ac 1 pwl(0 0.39 31n 0.39 31.02n 0.71 48n 0.71 48.02n 0.39)
rsrc    vin_s  vin 50
vref    vref_s 0 {REFERENCE}
rref    vref_s vref 100
xth     vin vref clk cal vh vdd 0 th
xarray  vh vrail vdd 0 {array_dc.TAPS} tiq_array
{LOADS}

* Tracking copy: clk held high, so the switch stays on and each 10 mV step
* settles for 20 ns, long enough to time a switch ten times slower than drawn.
vstep   step_s 0 pwl(0 0.70 5n 0.70 5.02n 0.71 25n 0.71 25.02n 0.40 45n 0.40 45.02n 0.39)
rstep   step_s step 50
xtrack  step vref vdd cal vt vdd 0 th
xcopy   vt vrail vdd 0 {copy_taps} tiq_array
{loads('u')}

{CONTROL}save vh vt
tran 5p 67n

* Pedestals of a steady input
meas tran held_low avg v(vh) from=26.6n to=27.6n
meas tran held_high avg v(vh) from=46.6n to=47.6n
let pedestal_low = held_low - 0.39
let pedestal_high = held_high - 0.71
echo "pedestal_low_v = $&pedestal_low"
echo "pedestal_high_v = $&pedestal_high"

* Track time constants, 10 to 90 % of a 10 mV step
meas tran top_start find v(vt) at=5n
meas tran bottom_start find v(vt) at=45n
let level = top_start + 0.1*(0.71 - top_start)
set top_10 = "$&level"
let level = top_start + 0.9*(0.71 - top_start)
set top_90 = "$&level"
let level = bottom_start + 0.1*(0.39 - bottom_start)
set bottom_10 = "$&level"
let level = bottom_start + 0.9*(0.39 - bottom_start)
set bottom_90 = "$&level"
meas tran top_rise_10 when v(vt)=$top_10 rise=1 from=5n
meas tran top_rise_90 when v(vt)=$top_90 rise=1 from=5n
meas tran bottom_fall_10 when v(vt)=$bottom_10 fall=1 from=45n
meas tran bottom_fall_90 when v(vt)=$bottom_90 fall=1 from=45n
let tau_high = 1e9*(top_rise_90 - top_rise_10)/ln(9)
let tau_low = 1e9*(bottom_fall_90 - bottom_fall_10)/ln(9)
echo "tau_high_ns = $&tau_high"
echo "tau_low_ns = $&tau_low"

* Sampled noise while tracking, an estimate from .noise
save all
noise v(vh) vsrc dec 10 1k 100g
echo "hold_onoise_v = $&onoise_total"
quit
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
FATAL = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation\(s\) aborted|"
                   r"failed\b.*measure|measure.*failed).*$")


def run_deck(folder, name, text):
    return array_dc.run_deck(folder, name, text, FATAL)


def echoed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"{name} was printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def sweep_table(path):
    table = array_dc.read_table(path, [*array_dc.TAPS.split(), "vrail#branch"])
    table["vh"] = table.pop("time")
    return table


def step_delay(path, rising, half):
    table = array_dc.read_table(path, ["t16"])
    time, output = table["time"], table["t16"]
    if rising:
        crossing = rising_crossing(time, output, half)
    else:
        crossing = rising_crossing(time, -output, -half)
    if math.isnan(crossing):
        raise MeasureError(f"{path.name}: unit 16 did not decide within {STEP_STOP * 1e9:.0f} ns")
    return (crossing - STEP_AT) * 1e9


def load_step_tau(path):
    table = array_dc.read_table(path, ["vrail"])
    time, rail = table["time"], table["vrail"]
    before = float(np.interp(LOAD_STEP_AT, time, rail))
    after = float(rail[-1])
    if abs(after - before) < 1e-6:
        raise MeasureError("the load step did not move the rail")
    target = before + (1 - math.exp(-1)) * (after - before)
    part = time > LOAD_STEP_AT
    moved = (rail[part] - target) * np.sign(after - before) >= 0
    if not np.any(moved):
        raise MeasureError("the rail never reached 63 % of its step")
    return (time[part][np.argmax(moved)] - LOAD_STEP_AT) * 1e9


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def fraction(code):
    return (327 + CODES - 1 - code) / 957


def parameters(rail, low_table, high_table, half, delays, hold, regulator_log, loads, rail_tau, noise):
    levels_low = array_dc.transitions(low_table, half)
    levels_high = array_dc.transitions(high_table, half)
    if not (np.all(np.isfinite(levels_low)) and np.all(np.isfinite(levels_high))):
        raise MeasureError("a unit did not switch in the ideal-rail sweeps")
    slope = (levels_high - levels_low) / (2 * RAIL_OFFSET)
    threshold = 0.5 * (levels_low + levels_high)

    lines = [f"rail_reference {rail:.9f}"]
    lines += [f"threshold {k} {threshold[k - 1]:.9f}" for k in range(1, UNITS + 1)]
    lines += [f"slope {k} {slope[k - 1]:.9f}" for k in range(1, UNITS + 1)]
    lines += [f"tau_low {hold['tau_low_ns']:.6f}", f"tau_high {hold['tau_high_ns']:.6f}",
              f"pedestal_low {hold['pedestal_low_v']:.9f}", f"pedestal_high {hold['pedestal_high_v']:.9f}"]
    for index, drive in enumerate(OVERDRIVES):
        lines += [f"overdrive {index} {drive}", f"delay_rise {index} {delays['rise'][index]:.6f}",
                  f"delay_fall {index} {delays['fall'][index]:.6f}"]
    lines += [f"load {index} {value:.9e}" for index, value in enumerate(loads)]

    rails = {}
    for code, *values in re.findall(r"(?m)^rail (\d+) (\S+) (\S+) (\S+)\s*$", regulator_log):
        rails[int(code)] = [float(value) for value in values]
    if sorted(rails) != list(range(CODES)):
        raise MeasureError(f"the regulator run printed {len(rails)} of {CODES} codes")
    for code in range(CODES):
        for index, value in enumerate(rails[code]):
            if not 1.0 < value < 2.0:
                raise MeasureError(f"vrail {value} V at code {code} is not a regulated rail")
            lines.append(f"rail_error {code} {index} {value - REFERENCE / fraction(code):.9f}")
    lines.append(f"rail_tau {rail_tau:.6f}")

    start, step, count = GRID
    grid = start + step * np.arange(count)
    lines += [f"grid_start {start}", f"grid_step {step}", f"rail_low {rail - RAIL_OFFSET:.9f}",
              f"rail_high {rail + RAIL_OFFSET:.9f}"]
    # The source current is negative while the array draws from it
    for name, table in (("current_low", low_table), ("current_high", high_table)):
        current = np.interp(grid, table["vh"], -table["vrail#branch"])
        lines += [f"{name} {index} {value:.9e}" for index, value in enumerate(current)]
    lines += [f"noise_common {noise['common']:.9e}", f"noise_unit {noise['unit']:.9e}"]
    return "\n".join(lines) + "\n", threshold, slope


# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------
def run_model(folder, code):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", "model.vvp", "+params=parameters.txt", f"+trim={code}",
                           f"+cycles={SINE_CYCLES}"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(?:error|FATAL)", log) or "model_done = 1" not in log:
        raise MeasureError(f"the model run failed (exit {done.returncode})")
    return log


def indexed(log, name, count):
    values = {int(index): float(value) for index, value in re.findall(rf"(?m)^{name} (\d+) (\S+)\s*$", log)}
    first = 1 if name.endswith("transition") else 0
    if sorted(values) != list(range(first, first + count)):
        raise MeasureError(f"the model printed {len(values)} of {count} values of {name}")
    return np.array([values[index] for index in range(first, first + count)])


def transition_error(model_levels, transistor_levels):
    """Largest difference between the model's and the transistors' transitions, in LSB."""
    model_levels = np.asarray(model_levels, dtype=float)
    transistor_levels = np.asarray(transistor_levels, dtype=float)
    if model_levels.shape != (UNITS,) or transistor_levels.shape != (UNITS,):
        raise MeasureError(f"both sets need {UNITS} transitions")
    if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(transistor_levels))):
        raise MeasureError("a transition is missing")
    return float(np.max(np.abs(model_levels - transistor_levels))) / LSB


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        half = 0.5 * vdd
    except (KeyError, ValueError) as error:
        print(f"error: model needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})")
        return 1

    try:
        # Transistors: trim search and thresholds at the found code
        log = run_deck(folder, "reference", reference_deck(header, netlist, half))
        found = re.findall(r"(?m)^found_code = (\d+)\s*$", log)
        if len(found) != 1:
            raise MeasureError("the search printed no found code")
        code = int(found[0])
        reference = array_dc.ramp_part(array_dc.read_table(folder / "reference.dat",
                                                           ["vh_source", "vrail", *array_dc.TAPS.split()]))
        transistor_levels = array_dc.transitions(reference, half)
        rail = array_dc.rail_at(reference, REFERENCE)

        # Array on an ideal rail
        log = run_deck(folder, "array", array_deck(header, netlist, half, rail))
        low_table, high_table = sweep_table(folder / "rail_low.dat"), sweep_table(folder / "rail_high.dat")
        delays = {name: [step_delay(folder / f"step_{name}_{index}.dat", name == "rise", half)
                         for index in range(len(OVERDRIVES))] for name in ("rise", "fall")}
        unit_noise = echoed(log, "unit_onoise_v") / echoed(log, "unit_gain")

        # Regulator against the array's range of current
        currents = np.concatenate([-low_table["vrail#branch"], -high_table["vrail#branch"]])
        loads = (float(currents.min()), 0.5 * float(currents.min() + currents.max()), float(currents.max()))
        regulator_log = run_deck(folder, "regulator", regulator_deck(header, netlist, loads, vdd))
        rail_tau = load_step_tau(folder / "load_step.dat")

        # Track-and-hold
        log = run_deck(folder, "hold", hold_deck(header, netlist, rail))
        hold = {name: echoed(log, name) for name in ("tau_low_ns", "tau_high_ns", "pedestal_low_v",
                                                     "pedestal_high_v", "hold_onoise_v")}
        noise = {"common": hold["hold_onoise_v"], "unit": unit_noise}

        text, threshold, slope = parameters(rail, low_table, high_table, half, delays, hold, regulator_log,
                                            loads, rail_tau, noise)
        (folder / "parameters.txt").write_text(text)

        # Model
        log = run_model(folder, code)
        model_levels = indexed(log, "forced_transition", UNITS)
        sine = indexed(log, "sine_code", SAMPLES)
        span = indexed(log, "span_code", SAMPLES)
        (folder / "sine_codes.txt").write_text("\n".join(str(int(value)) for value in sine) + "\n")
        result = {
            "transition_error_lsb": transition_error(model_levels, transistor_levels),
            "sndr_db": sndr_db(sine, SINE_CYCLES),
            "sndr_span_db": sndr_db(span, SINE_CYCLES),
            "found_code": int(echoed(log, "model_found_code")),
            "transistor_found_code": code,
            "model_cal_clocks": int(echoed(log, "model_cal_clocks")),
            "model_cal_err": int(echoed(log, "model_cal_err")),
            "sine_peak_to_peak_mv": echoed(log, "sine_peak_to_peak_v") * 1e3,
            "vrail_found_v": rail,
            "s16": float(slope[15]),
            "tau_039_ns": hold["tau_low_ns"],
            "tau_071_ns": hold["tau_high_ns"],
            "rail_tau_ns": rail_tau,
            "decision_2p5mv_ns": max(delays["rise"][0], delays["fall"][0]),
            "noise_hold_uv": noise["common"] * 1e6,
            "noise_unit_uv": noise["unit"] * 1e6,
        }
    except MeasureError as error:
        print(f"error: model: {error}")
        return 1

    print("# sndr_db, sndr_span_db, found_code and transition_error_lsb come from the real-number model;"
          " noise_hold_uv and noise_unit_uv are estimates from .noise")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
