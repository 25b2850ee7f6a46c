#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# low_unit_bound.py  Decision-time bound of the low comparator units
# ---------------------------------------------------------------------------

import concurrent.futures
import math
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "bound"
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
UNIT_FILE = ROOT / "spice" / "tiq_unit.spice"
ARRAY_FILE = ROOT / "spice" / "tiq_array.spice"

# Sign-off corners: process, vdd, temperature
CORNERS = {
    "tt":      ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.71, -40),
    "ff_hot":  ("ff", 1.89, 125),
}

UNITS = list(range(1, 13)) + [16]
TIMED = [1, 2, 4, 6, 8, 10, 12, 16]
LENGTHS = [0.3, 0.4, 0.6, 0.7, 0.8, 1.2, 2.0]
OVERDRIVES = [0.25, 0.5, 1.0]
LSB = 0.01
T16 = 0.55
BUDGET = 8e-9
LOAD = "2f"
STEP_MID = 2.05e-9
JOBS = 2

# Rail search and sweeps
RAIL_START = (1.4707, 1.5107)
RAIL_TOLERANCE = 0.3e-3
SWEEP_STEP = 0.0001
GATE_SWEEP = (0.20, 0.70, 0.0005)
AC_FREQUENCY = 1e6

# A unit that has not decided after TRAN_SPAN fails the run. Every run stops at
# its crossing, so the span costs nothing for a unit that decides.
TRAN_SPAN = "4u"
TRAN_STEP = "50p"

BOLTZMANN_OVER_Q = 8.617333e-5


# ---- Netlist sources --------------------------------------------------------

def sizing_table():
    table = {}
    pattern = re.compile(r"^x\d+\s+vh\s+vrail\s+vdd\s+vss\s+t(\d+)\s+tiq_unit\s+(.*?)\s*(\$.*)?$")
    for line in ARRAY_FILE.read_text().splitlines():
        match = pattern.match(line)
        if match:
            sizes = dict(re.findall(r"(\w+)=([\d.]+)", match.group(2)))
            table[int(match.group(1))] = {key: float(sizes[key]) for key in ("w_n", "l_n", "w_p", "l_p")}
    missing = [k for k in range(1, 32) if k not in table]
    if missing:
        raise SystemExit(f"error: no sizing line for units {missing} in {ARRAY_FILE}")
    return table


def unit_parts():
    """Device lines of tiq_unit, split into first-stage NMOS, first-stage PMOS and booster."""
    text = UNIT_FILE.read_text()
    body = re.search(r"^\.subckt\s+tiq_unit\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    header = body.group(1).split()
    params = " ".join(token for token in header if "=" in token)
    parts = {"nmos": [], "pmos": [], "booster": []}
    for line in body.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[2] == "vh":
            parts["nmos" if "nfet" in fields[5] else "pmos"].append(line)
        else:
            parts["booster"].append(line)
    if not parts["nmos"] or len(parts["pmos"]) != 1 or not parts["booster"]:
        raise SystemExit(f"error: unexpected device lines in {UNIT_FILE}")
    return params, parts


def part_subckts():
    """The unit with node a brought out, and each of its three parts alone, on one port list."""
    params, parts = unit_parts()
    ports = "vh vrail vdd vss t a"
    lines = []
    for name, devices in [("unit_open", parts["nmos"] + parts["pmos"] + parts["booster"]),
                          ("part_nmos", parts["nmos"]), ("part_pmos", parts["pmos"]),
                          ("part_booster", parts["booster"])]:
        lines.append(f".subckt {name} {ports} {params}")
        lines += devices
        lines.append(f".ends {name}")
    return "\n".join(lines)


def sizes(row):
    return " ".join(f"{key}={row[key]}" for key in ("w_n", "l_n", "w_p", "l_p"))


def array_lines(vdd, rail, source):
    outputs = " ".join(f"t{k}" for k in range(1, 32))
    lines = [f".include {ARRAY_FILE}",
             f"vdd    vdd      0      {vdd}",
             f"vrail  vrail_s  0      {rail}",
             "rrail  vrail_s  vrail  1",
             f"vsrc   vh_s     0      {source}",
             "rsrc   vh_s     vh     50",
             f"xarray  vh  vrail  vdd  0  {outputs}  tiq_array"]
    lines += [f"cl{k}  t{k}  0  {LOAD}" for k in range(1, 32)]
    return lines


def header(title, corner):
    process, _, temp = CORNERS[corner]
    return [f"* {title}, {corner}", f".lib {LIB} {process}", f".temp {temp}"]


# ---- ngspice ----------------------------------------------------------------

def run(name, lines):
    OUT.mkdir(parents=True, exist_ok=True)
    deck = OUT / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=OUT)
    log = result.stdout + result.stderr
    (OUT / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"error|failed", log, re.I):
        raise SystemExit(f"error: ngspice failed on {deck}, see {name}.log")
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", log, re.M)}


def take(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise SystemExit(f"error: {deck} did not measure {name}")
    return values[name]


# ---- Rail, transitions and booster trip -------------------------------------

def transitions(corner):
    """Trimmed rail, T_k and the array's rail at each T_k, and the booster's trip."""
    _, vdd, _ = CORNERS[corner]
    half = vdd / 2
    name = f"transitions_{corner}"
    saves = " ".join(f"t{k}" for k in UNITS) + " vrail ba bt xtrip.b"
    lines = header("rail, transitions and booster trip", corner)
    lines += array_lines(vdd, RAIL_START[0], 0.55)
    lines += [part_subckts(),
              "vba  ba  0  0.7",
              "xtrip  0  0  vdd  0  bt  ba  part_booster",
              f"clb  bt  0  {LOAD}",
              ".control", "set num_threads=1", "set wr_singlescale", f"save {saves}"]

    # Secant on the rail for T_16 = 0.55 V
    lines += [f"alter vrail dc = {RAIL_START[0]}",
              f"dc vsrc 0.45 0.65 {SWEEP_STEP}",
              f"meas dc t16_r0 when v(t16)={half} rise=1",
              'set t16_r0 = "$&t16_r0"',
              f"alter vrail dc = {RAIL_START[1]}",
              f"dc vsrc 0.45 0.65 {SWEEP_STEP}",
              f"meas dc t16_r1 when v(t16)={half} rise=1",
              'set t16_r1 = "$&t16_r1"',
              f"let rail_2 = {RAIL_START[1]} + ({T16} - $t16_r1)*{RAIL_START[1] - RAIL_START[0]}/($t16_r1 - $t16_r0)",
              'set rail_2 = "$&rail_2"',
              "alter vrail dc = $rail_2",
              f"dc vsrc 0.45 0.65 {SWEEP_STEP}",
              f"meas dc t16_r2 when v(t16)={half} rise=1",
              'set t16_r2 = "$&t16_r2"',
              f"let rail_trim = $rail_2 + ({T16} - $t16_r2)*($rail_2 - {RAIL_START[1]})/($t16_r2 - $t16_r1)",
              'set rail_trim = "$&rail_trim"',
              'echo "rail_trim = $rail_trim"']

    # Transitions at the trimmed rail
    lines += ["alter vrail dc = $rail_trim",
              f"dc vsrc 0.20 0.62 {SWEEP_STEP}"]
    for k in UNITS:
        lines += [f"meas dc tk_{k} when v(t{k})={half} rise=1",
                  f'set tk_{k} = "$&tk_{k}"',
                  f"meas dc rail_{k} find v(vrail) at=$tk_{k}"]

    # Booster trip, where b meets a
    lines += [f"dc vba 0.2 {vdd - 0.2:.3f} 0.0005",
              f"wrdata {OUT}/{name}_trip.txt v(ba) v(xtrip.b) v(bt)",
              ".endc"]
    values = run(name, lines)

    rail = take(values, "rail_trim", name)
    levels = {k: take(values, f"tk_{k}", name) for k in UNITS}
    rails = {k: take(values, f"rail_{k}", name) for k in UNITS}
    if abs(levels[16] - T16) > RAIL_TOLERANCE:
        raise SystemExit(f"error: T_16 is {levels[16]:.5f} V at the trimmed rail at {corner}")

    sweep = np.loadtxt(OUT / f"{name}_trip.txt")
    a, b, t = sweep[:, 1], sweep[:, 2], sweep[:, 3]
    trip = crossing(a, b - a, 0.0)
    trip_t = crossing(a, t - half, 0.0)
    return {"rail": rail, "levels": levels, "rails": rails, "trip": trip, "trip_t": trip_t}


def crossing(x, y, level):
    """First x at which y falls through level, linear between points."""
    for i in range(len(x) - 1):
        if y[i] > level >= y[i + 1]:
            return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))
    raise SystemExit("error: booster trip not found in the sweep")


# ---- Device currents, node capacitance and balance current -----------------

def devices_and_load(corner, table, found):
    _, vdd, _ = CORNERS[corner]
    name = f"load_{corner}"
    widths = sorted({table[k]["w_n"] for k in UNITS} | {1.0})
    lengths = sorted(set(LENGTHS) | {table[k]["l_n"] for k in UNITS})
    devices = [(w, l) for w in widths for l in lengths]
    start, stop, step = GATE_SWEEP
    outside = [k for k in UNITS if not start + 0.01 < found["levels"][k] < stop - 0.01]
    if outside:
        raise SystemExit(f"error: T_k of units {outside} lies outside the gate sweep at {corner}")

    lines = header("device currents and node capacitance", corner)
    lines += [part_subckts(),
              f"vdd    vdd  0  {vdd}",
              "vgate  g    0  0.4",
              f"vdrain d    0  {found['trip']:.6f}"]
    for index, (w, l) in enumerate(devices):
        lines += [f"vmd{index}  d  dd{index}  0",
                  f"xdev{index}  g  0  0  0  0  dd{index}  part_nmos  w_n={w} l_n={l}"]

    # Booster input off its trip and at it
    for index, level in enumerate([0.0, found["trip"], found["rail"]]):
        lines += [f"vbo{index}  bo{index}  0  dc {level:.6f}  ac 1",
                  f"xbo{index}  0  0  vdd  0  tbo{index}  bo{index}  part_booster",
                  f"clbo{index}  tbo{index}  0  {LOAD}"]

    # Unit at its transition, each part alone at the same levels, and the
    # first stage with a held where a full-scale step leaves it
    for k in UNITS:
        row = sizes(table[k])
        level = found["levels"][k]
        lines += [f"vsu{k}  su{k}  0  {found['rail']:.7f}",
                  f"vhu{k}  hu{k}  0  {level + LSB:.7f}",
                  f"xsu{k}  hu{k}  r{k}  vdd  0  tsu{k}  su{k}  unit_open  {row}",
                  f"vsd{k}  sd{k}  0  0",
                  f"vhd{k}  hd{k}  0  {level - LSB:.7f}",
                  f"xsd{k}  hd{k}  r{k}  vdd  0  tsd{k}  sd{k}  unit_open  {row}",
                  f"vh{k}   h{k}   0  {level:.7f}",
                  f"vr{k}   r{k}   0  {found['rails'][k]:.7f}",
                  f"vm{k}   r{k}   rm{k}  0",
                  f"xu{k}   h{k}  rm{k}  vdd  0  t{k}  a{k}  unit_open  {row}",
                  f"cl{k}   t{k}   0  {LOAD}",
                  f"iac{k}  0  a{k}  dc 0  ac 1",
                  f"vdn{k}  dn{k}  0  dc 0.7  ac 1",
                  f"xn{k}   h{k}  r{k}  vdd  0  0  dn{k}  part_nmos  {row}",
                  f"vdp{k}  dp{k}  0  dc 0.7  ac 1",
                  f"xp{k}   h{k}  r{k}  vdd  0  0  dp{k}  part_pmos  {row}",
                  f"vdb{k}  db{k}  0  dc 0.7  ac 1",
                  f"xb{k}   h{k}  r{k}  vdd  0  tb{k}  db{k}  part_booster  {row}",
                  f"clb{k}  tb{k}  0  {LOAD}"]

    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    currents = " ".join(f"i(vmd{index})" for index in range(len(devices)))
    lines += [f"dc vgate {start} {stop} {step}",
              f"wrdata {OUT}/{name}_devices.txt {currents}",
              "op"]
    for k in UNITS:
        lines += [f"let va{k} = v(a{k})",
                  f'echo "va_{k} = $&va{k}"',
                  f"let ibal{k} = i(vm{k})",
                  f'echo "ibal_{k} = $&ibal{k}"',
                  f'set va{k} = "$&va{k}"',
                  f"let start_up{k} = -i(vsu{k})",
                  f'echo "start_up_{k} = $&start_up{k}"',
                  f"let start_down{k} = i(vsd{k})",
                  f'echo "start_down_{k} = $&start_down{k}"']
    for k in UNITS:
        lines += [f"alter vdn{k} dc = $va{k}", f"alter vdp{k} dc = $va{k}", f"alter vdb{k} dc = $va{k}"]
    omega = 2 * math.pi * AC_FREQUENCY
    lines.append(f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}")
    for index in range(3):
        lines += [f"let c_booster_at{index} = -imag(i(vbo{index}))/{omega}",
                  f'echo "c_booster_at_{index} = $&c_booster_at{index}"']
    for k in UNITS:
        for label, expression in [("c_total", f"imag(1/v(a{k}))"), ("c_nmos", f"-imag(i(vdn{k}))"),
                                  ("c_pmos", f"-imag(i(vdp{k}))"), ("c_booster", f"-imag(i(vdb{k}))")]:
            lines += [f"let {label}{k} = {expression}/{omega}", f'echo "{label}_{k} = $&{label}{k}"']
    lines.append(".endc")
    values = run(name, lines)

    sweep = np.loadtxt(OUT / f"{name}_devices.txt")
    gate = sweep[:, 0]
    current = {device: np.abs(sweep[:, index + 1]) for index, device in enumerate(devices)}
    return values, gate, current


def density(gate, current, width, vgs):
    return float(np.exp(np.interp(vgs, gate, np.log(current)))) / width


def slope_factor(gate, current, vgs, thermal):
    slope = np.gradient(np.log(current), gate)
    return 1.0 / (float(np.interp(vgs, gate, slope)) * thermal)


# ---- Transients -------------------------------------------------------------

def decisions(corner, found, direction):
    """Decision time of every timed unit after a full-scale step to 1 LSB past T_k."""
    _, vdd, _ = CORNERS[corner]
    half = vdd / 2
    name = f"tran_{corner}_{direction}"
    bottom = min(0.39, found["levels"][1] - 0.02)
    lines = header(f"decision times, step {direction}", corner)
    lines += [".param v_from = 0.55", ".param v_to = 0.55"]
    lines += array_lines(vdd, f"{found['rail']:.7f}", "pwl(0 {v_from} 2n {v_from} 2.1n {v_to})")
    lines += [".control", "set num_threads=1", "save " + " ".join(f"t{k}" for k in TIMED)]
    for k in TIMED:
        if direction == "up":
            start, target, edge, test = bottom, found["levels"][k] + LSB, "rise", ">"
        else:
            start, target, edge, test = 0.71, found["levels"][k] - LSB, "fall", "<"
        lines += [f"alterparam v_from = {start:.6f}",
                  f"alterparam v_to = {target:.6f}",
                  "reset",
                  "delete all",
                  f"stop when v(t{k}) {test} {half}",
                  f"tran 20p {TRAN_SPAN} 0 {TRAN_STEP}",
                  f"meas tran cross_{k} when v(t{k})={half} {edge}=1",
                  f"let delay_{k} = cross_{k} - {STEP_MID}",
                  f'echo "delay_{k} = $&delay_{k}"']
    lines.append(".endc")
    values = run(name, lines)
    return {k: take(values, f"delay_{k}", name) for k in TIMED}


# ---- Report -----------------------------------------------------------------

def figure(value):
    """Three significant digits without an exponent."""
    size = abs(value)
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def format_table(title, columns, rows):
    cells = [[str(c) for c in columns]] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(columns))]
    rule = "  ".join("-" * w for w in widths)
    text = [title, rule]
    for index, row in enumerate(cells):
        text.append("  ".join(c.rjust(w) if i else c.ljust(w) for i, (c, w) in enumerate(zip(row, widths))))
        if index == 0:
            text.append(rule)
    text.append(rule)
    return "\n".join(text) + "\n"


def check(value, label, positive=True):
    if not math.isfinite(value) or value == 0 or (positive and value < 0):
        raise SystemExit(f"error: {label} is {value}")
    return value


def corner_report(corner, table, found, load, delays):
    _, vdd, temp = CORNERS[corner]
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    values, gate, current = load
    deck = f"load_{corner}"

    def measured(name):
        return check(take(values, name, deck), name)

    rail, trip = check(found["rail"], "rail"), check(found["trip"], "trip")
    out = [f"==== {corner}: {vdd} V, {temp} C, trimmed rail {rail:.4f} V "
           f"(T_16 = {found['levels'][16]:.4f} V) ====\n"]

    # Booster trip and swings
    booster = [1e15 * measured(f"c_booster_at_{index}") for index in range(3)]
    out.append(format_table(
        "Booster first inverter at the corner's vdd",
        ["figure", "value"],
        [["trip, b = a (V)", f"{trip:.4f}"],
         ["a at t = vdd/2 (V)", f"{check(found['trip_t'], 'trip of t'):.4f}"],
         ["swing from vrail down to the trip (V)", f"{rail - trip:.4f}"],
         ["swing from 0 V up to the trip (V)", f"{trip:.4f}"],
         ["input C at a = 0 V / trip / vrail (fF)", " / ".join(f"{c:.2f}" for c in booster)]]))

    # Current per micron against length
    lengths = [f"L {length:g}" for length in LENGTHS]
    slopes, own_rows, unit_rows = {}, [], []
    for k in UNITS:
        width, length = table[k]["w_n"], table[k]["l_n"]
        level = check(found["levels"][k], f"T_{k}")
        own = [check(density(gate, current[(width, l)], width, level), f"I/W unit {k} L {l}") for l in LENGTHS]
        unit = [check(density(gate, current[(1.0, l)], 1.0, level), f"I/W unit {k} 1 um L {l}") for l in LENGTHS]
        slopes[k] = check(slope_factor(gate, current[(width, length)], level, thermal), f"n unit {k}")
        own_rows.append([k, f"{level:.4f}", f"{width:g}/{length:g}"] + [figure(1e9 * x) for x in own]
                        + [f"{LENGTHS[int(np.argmax(own))]:g}", f"{slopes[k]:.2f}"])
        unit_rows.append([k, f"{level:.4f}"] + [figure(1e9 * x) for x in unit]
                         + [f"{LENGTHS[int(np.argmax(unit))]:g}"])
    out.append(format_table(
        f"nfet_01v8_lvt current per um (nA) at Vgs = T_k and Vds = {trip:.3f} V, at the unit's own width "
        "(n at its own W/L)",
        ["unit", "T_k (V)", "W/L (um)"] + lengths + ["best L", "n"], own_rows))
    out.append(format_table(
        f"nfet_01v8_lvt current per um (nA) at Vgs = T_k and Vds = {trip:.3f} V, W = 1 um",
        ["unit", "T_k (V)"] + lengths + ["best L"], unit_rows))

    # Node a capacitance
    caps, cap_rows = {}, []
    for k in UNITS:
        parts = [measured(f"{label}_{k}") for label in ("c_total", "c_nmos", "c_pmos", "c_booster")]
        caps[k] = parts[0]
        cap_rows.append([k, f"{check(take(values, f'va_{k}', deck), f'a of unit {k}'):.3f}",
                         f"{1e15 * parts[0]:.2f}", f"{1e15 * parts[0] / table[k]['w_n']:.3f}"]
                        + [f"{1e15 * c:.2f}" for c in parts[1:]] + [f"{1e15 * sum(parts[1:]):.2f}"])
    out.append(format_table(
        f"Node a at the transition, from its admittance at {AC_FREQUENCY / 1e6:g} MHz (fF)",
        ["unit", "a (V)", "C_a", "C_a/w_n", "NMOS", "PMOS", "booster", "sum of parts"], cap_rows))

    # First-stage currents at 1 LSB
    balance, current_rows = {}, []
    for k in UNITS:
        balance[k] = abs(check(take(values, f"ibal_{k}", deck), f"I_bal unit {k}", positive=False))
        net = (1 - math.exp(-LSB / (slopes[k] * thermal))) * balance[k]
        current_rows.append([k, f"{1e6 * balance[k]:.3f}", f"{1e6 * net:.3f}",
                             f"{1e6 * measured(f'start_up_{k}'):.3f}", f"{1e6 * measured(f'start_down_{k}'):.3f}"])
    out.append(format_table(
        "First-stage current (uA): I_bal at T_k, I_net at 1 LSB, and the net current at 1 LSB "
        "with a held at vrail (step up) or 0 V (step down)",
        ["unit", "I_bal", "I_net", "a at vrail", "a at 0 V"], current_rows))

    # Predicted and simulated decision times
    predicted, time_rows = {}, []
    for k in UNITS:
        row = [k]
        for overdrive in OVERDRIVES:
            net = (1 - math.exp(-overdrive * LSB / (slopes[k] * thermal))) * balance[k]
            predicted[(k, overdrive)] = (caps[k] * (rail - trip) / net, caps[k] * trip / net)
            row += [figure(1e9 * t) for t in predicted[(k, overdrive)]]
        if k in TIMED:
            simulated = [check(delays[direction][k], f"{direction} delay unit {k}") for direction in ("up", "down")]
            row += [figure(1e9 * t) for t in simulated]
            row += [f"{p / t:.2f}" for p, t in zip(predicted[(k, 1.0)], simulated)]
        else:
            row += ["not run"] * 4
        time_rows.append(row)
    columns = ["unit"]
    for overdrive in OVERDRIVES:
        columns += [f"{overdrive:g} up", f"{overdrive:g} down"]
    columns += ["sim up", "sim down", "pred/sim up", "pred/sim down"]
    out.append(format_table(
        "Decision time (ns), C_a dV / I_net at 0.25, 0.5 and 1 LSB, against the simulated full-scale step "
        "at 1 LSB (up: vh steps up and a falls from vrail)", columns, time_rows))

    # Fit within one period
    fit_rows = []
    for k in TIMED:
        slowest = max(delays["up"][k], delays["down"][k])
        fit_rows.append([k, figure(1e9 * slowest), f"{slowest / BUDGET:.2f}",
                         f"{max(predicted[(k, 1.0)]) / BUDGET:.2f}", "yes" if slowest <= BUDGET else "no"])
    out.append(format_table(
        f"Decision within {BUDGET * 1e9:g} ns at 1 LSB, slower direction (units 3, 5, 7, 9 and 11 not simulated)",
        ["unit", "simulated (ns)", "simulated/8 ns", "predicted/8 ns", "fits"], fit_rows))
    return "\n".join(out)


def main():
    started = time.monotonic()
    table = sizing_table()
    shutil.rmtree(OUT, ignore_errors=True)

    # Two ngspice processes at most, the long ss_cold transients first
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=JOBS)
    try:
        found = dict(zip(CORNERS, pool.map(transitions, CORNERS)))
        jobs = {}
        for corner in ["ss_cold", "tt", "ff_hot"]:
            for direction in ("down", "up"):
                jobs[(corner, direction)] = pool.submit(decisions, corner, found[corner], direction)
        for corner in CORNERS:
            jobs[(corner, "load")] = pool.submit(devices_and_load, corner, table, found[corner])
        results = {key: job.result() for key, job in jobs.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    sections = []
    for corner in CORNERS:
        delays = {"up": results[(corner, "up")], "down": results[(corner, "down")]}
        sections.append(corner_report(corner, table, found[corner], results[(corner, "load")], delays))
    report = ("Low-unit decision-time bound, committed sizing table, schematic unit on an ideal rail\n\n"
              + "\n".join(sections))
    (OUT / "bound.txt").write_text(report)
    print(report)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.0f} s, wall time {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
