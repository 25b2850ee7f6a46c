#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# unit_table.py  First-stage sizing of the TIQ array
# ---------------------------------------------------------------------------
"""Size the 31 TIQ first stages on the kit.

Every first stage uses the same two lengths, so all units shift alike over the
corners and the endpoint LSB holds. Both devices carry one target current at
the unit's transition, which puts the width on the device that sets the
unit's mismatch. The width ratio is then trimmed on the whole unit (booster
included) until each transition lands on T_k at the design rail. Decks and
logs go to build/unit_table/, and the sizing table is printed.

With --refit the committed table is the start instead. Units 1 to
--low-units may take another NMOS length at the same gate area, or the
widths that --low-widths lists at --ln-low, and the PMOS of units --first to
--last is then trimmed back onto T_k. --write puts the result into
spice/tiq_array.spice.
"""

import argparse
import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "unit_table"
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
TEMP = {"tt": 27, "ss": -40, "ff": 125, "sf": 27, "fs": 27}

UNITS = 31
ARRAY = ROOT / "spice" / "tiq_array.spice"
LSB = 0.01
T0 = 0.39
VOUT = 0.75          # booster trip point at tt, 1.8 V
W_MIN = 0.42         # nfet_01v8_lvt has no model below this width
W_MAX = 80.0
GRID = 0.005
BIN_EDGES = (0.18, 0.25, 0.5, 1.0)
BIN_CLEARANCE = 0.010


def diffusion(w):
    return f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def run(deck, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=OUT)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise SystemExit(f"ngspice failed on {path}, see {name}.log")
    return result.stdout


def read_columns(path):
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    return np.array(rows)


def snap(width):
    return round(min(max(width, W_MIN), W_MAX), 2)


# ---- Device tables ----------------------------------------------------------

def device_tables(args):
    """Current per um of width of each first-stage device against vh, at the design rail."""
    lines = [f"* device tables, {args.corner}", f".lib {LIB} {args.corner}", f".temp {TEMP[args.corner]}",
             "vg g 0 0.5", f"vr r 0 {args.vrail}", f"vo o 0 {VOUT}",
             "vmn o n 0", f"xn n g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l={args.ln} {diffusion(1)}",
             "vmp o p 0", f"xp p g r r sky130_fd_pr__pfet_01v8 w=1 l={args.lp} {diffusion(1)}",
             ".control", "set num_threads=1", "set wr_singlescale", "dc vg 0.30 0.85 0.0025",
             f"wrdata {OUT}/devices.txt i(vmn) i(vmp)", ".endc", ".end"]
    run("\n".join(lines) + "\n", "devices")
    table = read_columns(OUT / "devices.txt")
    return table[:, 0], np.abs(table[:, 1]), np.abs(table[:, 2])


def density(gate, table, vg):
    return float(np.exp(np.interp(vg, gate, np.log(table))))


def first_cut(args, gate, nmos, pmos, lengths):
    """Widths that carry one current in both devices at T_k.

    The NMOS is capped at its widest, and below that the unit runs at the
    current the cap allows. Where the PMOS would fall under its floor width,
    it keeps that width and takes the length that puts T_k in place.
    """
    rows = []
    for k in range(1, UNITS + 1):
        threshold = T0 + k * LSB
        current = min(args.current, density(gate, nmos, threshold) * args.wn_max)
        wn = snap(current / density(gate, nmos, threshold))
        wp = current / density(gate, pmos, threshold)
        if wp >= args.wp_floor:
            rows.append([wn, args.ln, snap(wp), args.lp])
            continue
        levels, grid = lengths
        length = float(np.exp(np.interp(threshold, levels[::-1], np.log(grid)[::-1])))
        rows.append([wn, args.ln, args.wp_floor, round(math.ceil(length / GRID) * GRID, 3)])
    return rows


def length_sweep(args):
    """Transition of the widest-NMOS unit against PMOS length, at the floor width."""
    grid = np.geomspace(args.lp, 2.0, 16)
    rows = [[args.wn_max, args.ln, args.wp_floor, round(length, 3)] for length in grid]
    levels, _ = unit_sweep(args, rows, "lengths")
    return np.array(levels), grid


# ---- Whole-unit transitions -------------------------------------------------

def unit_sweep(args, rows, name, vrail=None):
    """Transition and first-stage current of every unit, booster included."""
    lines = [f"* unit sweep, {args.corner}", f".lib {LIB} {args.corner}", f".temp {TEMP[args.corner]}",
             f".include {ROOT / 'spice' / 'tiq_unit.spice'}", f"vdd vdd 0 {args.vdd}", f"vr r 0 {vrail or args.vrail}",
             "vh vh 0 0.5"]
    for k, (wn, ln, wp, lp) in enumerate(rows, start=1):
        lines.append(f"vm{k} r r{k} 0")
        lines.append(f"x{k} vh r{k} vdd 0 t{k} tiq_unit w_n={wn} l_n={ln} w_p={wp} l_p={lp}")
        lines.append(f"cl{k} t{k} 0 5f")
    lines += [".control", "set num_threads=1", f"dc vh 0.30 0.80 {args.step}"]
    for k in range(1, len(rows) + 1):
        lines.append(f"meas dc tk{k} when v(t{k})={args.vdd / 2} rise=1")
        lines.append(f"meas dc ik{k} find i(vm{k}) when v(t{k})={args.vdd / 2} rise=1")
    lines += [".endc", ".end"]
    out = run("\n".join(lines) + "\n", name)
    values = dict(re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", out, re.M))
    transitions = [float(values[f"tk{k}"]) for k in range(1, len(rows) + 1)]
    currents = [float(values[f"ik{k}"]) for k in range(1, len(rows) + 1)]
    return transitions, currents


def apply_ratio(row, ratio):
    """Weaken the PMOS by ratio, in width alone."""
    wn, ln, wp, lp = row
    return [wn, ln, snap(wp / ratio), lp]


def strength(row):
    return math.log(row[2])


def trim_ratios(args, rows):
    """Secant steps on the PMOS strength until every transition sits on T_k."""
    targets = [T0 + k * LSB for k in range(1, UNITS + 1)]
    transitions, currents = unit_sweep(args, rows, "trim0")
    previous = [apply_ratio(row, 1.1) for row in rows]
    moved, _ = unit_sweep(args, previous, "probe")
    for step in range(1, args.iterations + 1):
        for k, row in enumerate(rows):
            change = strength(row) - strength(previous[k])
            slope = (transitions[k] - moved[k]) / change if change and transitions[k] != moved[k] else 0.03
            previous[k], moved[k] = row, transitions[k]
            error = transitions[k] - targets[k]
            rows[k] = apply_ratio(row, math.exp(error / slope))
        transitions, currents = unit_sweep(args, rows, f"trim{step}")
        worst = max(abs(t - g) for t, g in zip(transitions, targets))
        print(f"# pass {step}: worst transition error {worst * 1e3:.2f} mV")
        if worst < args.tolerance:
            break
    return transitions, currents


# ---- Refit of the committed table -------------------------------------------

def read_table():
    """[w_n, l_n, w_p, l_p] of units 1 to 31 from the netlist."""
    pattern = re.compile(r"^x(\d+)\s.*tiq_unit\s+w_n=([\d.]+)\s+l_n=([\d.]+)\s+w_p=([\d.]+)\s+l_p=([\d.]+)", re.M)
    rows = {int(k): [float(v) for v in values] for k, *values in pattern.findall(ARRAY.read_text())}
    if sorted(rows) != list(range(1, UNITS + 1)):
        raise SystemExit(f"error: {ARRAY.name} does not hold units 1 to {UNITS}")
    return [rows[k] for k in range(1, UNITS + 1)]


def clear_of_bins(length):
    """The length, moved up clear of any bin edge it sits on."""
    for edge in BIN_EDGES:
        if abs(length - edge) < BIN_CLEARANCE - 1e-6:
            return round(math.ceil((edge + BIN_CLEARANCE) / GRID) * GRID, 3)
    return length


def set_pmos(row, strength, floor):
    """PMOS of W/L = strength: the floor width and a longer device when weak, else a shorter one.

    A length that lands near a bin edge moves up clear of it and widens to
    keep the strength.
    """
    wn, ln, _, _ = row
    length = max(0.15, math.floor(floor / strength / GRID + 1e-9) * GRID)
    length = clear_of_bins(round(length, 3))
    return [wn, ln, max(floor, round(strength * length / GRID) * GRID), length]


def pmos_strength(row):
    return row[2] / row[3]


def bracket(args, rows, knobs, place, name):
    """Bracketed search of each unit's knob until T_k lies within the tolerance.

    place(row, knob) sizes the PMOS from the knob, and a larger knob makes it
    stronger, which raises the transition. Returns the best rows found.
    """
    targets = [T0 + k * LSB for k in range(1, UNITS + 1)]
    below, above, best = {}, {}, {}
    for step in range(args.iterations):
        for k, knob in knobs.items():
            rows[k] = place(rows[k], knob)
        transitions, _ = unit_sweep(args, rows, f"{name}{step}")
        worst = 0.0
        for k in knobs:
            error = transitions[k] - targets[k]
            if k not in best or abs(error) < abs(best[k][1]):
                best[k] = (list(rows[k]), error)
            worst = max(worst, abs(error))
            if abs(error) < args.tolerance:
                continue
            (below if error < 0 else above)[k] = (knobs[k], error)
            if k in below and k in above:
                (low, low_error), (high, high_error) = below[k], above[k]
                knobs[k] = low + (high - low) * low_error / (low_error - high_error)
                if step % 3 == 2:
                    knobs[k] = 0.5 * (low + high)
            else:
                knobs[k] -= math.copysign(0.4, error) if abs(error) > 0.005 else error / 0.03
        print(f"# {name} pass {step}: worst transition error {worst * 1e3:.2f} mV")
        if worst < args.tolerance:
            break
    for k in knobs:
        rows[k] = best[k][0]
    return {k: error for k, (_, error) in best.items()}


def refit(args, rows, first, last=UNITS):
    """Trim each PMOS from unit first to last back onto T_k.

    The strength W/L is searched first. A unit whose target falls in the step
    between two PMOS length bins keeps the PMOS below the edge, where it
    tracks its neighbours over the corners, and is trimmed on the NMOS width.
    """
    knobs = {k: math.log(pmos_strength(rows[k])) for k in range(first - 1, last)}
    errors = bracket(args, rows, knobs, lambda row, knob: set_pmos(row, math.exp(knob), args.wp_floor), "refit")
    stuck = {k: -math.log(rows[k][0]) for k, error in errors.items()
             if abs(error) >= 3 * args.tolerance and any(edge - 1.5 * BIN_CLEARANCE < rows[k][3] < edge
                                                         for edge in BIN_EDGES)}
    if stuck:
        print(f"# units {', '.join(str(k + 1) for k in sorted(stuck))} trimmed on the NMOS width")
        bracket(args, rows, stuck, lambda row, knob: [round(math.exp(-knob), 2), *row[1:]], "nmos")
    return unit_sweep(args, rows, "refit")


def table_line(k, row):
    """Unit k's line of the sizing table, as the netlist holds it."""
    wn, ln, wp, lp = row
    return (f"x{k:02d}  vh  vrail  vdd  vss  t{k:<3d} tiq_unit  w_n={wn:<6.2f} l_n={ln:.3f}  w_p={wp:<6.3f} "
            f"l_p={lp:.3f}  $ T = {T0 + k * LSB:.2f} V")


def write_table(rows, lines=None):
    """Replace the sizing lines (table_line's, unless given) and the dummies' sizes in the netlist."""
    text = ARRAY.read_text()
    for k, line in enumerate(lines or [table_line(k, row) for k, row in enumerate(rows, start=1)], start=1):
        text, count = re.subn(rf"^x{k:02d}\s.*$", line, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"error: {ARRAY.name} has {count} lines for unit {k}")
    for name, (wn, ln, wp, lp), unit in (("xdummy_low", rows[0], 1), ("xdummy_high", rows[-1], UNITS)):
        pattern = rf"^({name}\s+\S+\s+vrail\s+vdd\s+vss\s+\S+\s+tiq_unit)\s.*$"
        line = f"\\1  w_n={wn:<6.2f} l_n={ln:.3f}  w_p={wp:<6.3f} l_p={lp:.3f}  $ as unit {unit}"
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"error: {ARRAY.name} has {count} lines for {name}")
    ARRAY.write_text(text)
    print(f"# sizing table written to {ARRAY.relative_to(ROOT)}")


# ---- Report -----------------------------------------------------------------

def rail_slopes(args, rows):
    low, _ = unit_sweep(args, rows, "rail_low", args.vrail - 0.02)
    high, _ = unit_sweep(args, rows, "rail_high", args.vrail + 0.02)
    return [(h - l) / 0.04 for l, h in zip(low, high)]


def print_table(rows, transitions, currents, slopes):
    print("* unit   wn      ln      wp      lp       area_n  area_p  T_k (V)   I (uA)   S_k")
    for k, ((wn, ln, wp, lp), t, i, s) in enumerate(zip(rows, transitions, currents, slopes), start=1):
        print(f"* {k:4d}  {wn:6.2f}  {ln:5.3f}  {wp:6.3f}  {lp:5.3f}   {wn * ln:5.2f}   {wp * lp:5.2f}"
              f"   {t:.4f}   {abs(i) * 1e6:6.2f}   {s:.3f}")
    print()
    for k, row in enumerate(rows, start=1):
        print(table_line(k, row))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--vrail", type=float, default=1.4707, help="design rail, trim code 32")
    parser.add_argument("--ln", type=float, default=0.3, help="NMOS length, um")
    parser.add_argument("--current", type=float, default=13e-6, help="target crossing current, A")
    parser.add_argument("--wn-max", type=float, default=13.0, help="widest NMOS, um")
    parser.add_argument("--lp", type=float, default=0.15, help="PMOS length, um")
    parser.add_argument("--wp-floor", type=float, default=0.42, help="narrowest PMOS before it lengthens, um")
    parser.add_argument("--step", type=float, default=0.0001)
    parser.add_argument("--iterations", type=int, default=6)
    parser.add_argument("--tolerance", type=float, default=0.0003)
    parser.add_argument("--refit", action="store_true", help="start from the committed table")
    parser.add_argument("--low-units", type=int, default=0, help="units given --ln-low, with --refit")
    parser.add_argument("--ln-low", type=float, default=None, help="their NMOS length at the same gate area, um")
    parser.add_argument("--low-widths", default=None,
                        help="NMOS widths of units 1, 2, ... at --ln-low, comma separated, um, with --refit")
    parser.add_argument("--first", type=int, default=1, help="first unit refitted, with --refit")
    parser.add_argument("--last", type=int, default=UNITS, help="last unit refitted, with --refit")
    parser.add_argument("--write", action="store_true", help="write the table into tiq_array.spice")
    args = parser.parse_args()

    if args.refit:
        rows = read_table()
        for k in range(args.low_units):
            wn, ln, wp, lp = rows[k]
            rows[k] = [round(wn * ln / args.ln_low, 2), args.ln_low, wp, lp]
        for k, width in enumerate(args.low_widths.split(",") if args.low_widths else []):
            rows[k] = [float(width), args.ln_low, *rows[k][2:]]
        transitions, currents = refit(args, rows, args.first, args.last)
    else:
        gate, nmos, pmos = device_tables(args)
        rows = first_cut(args, gate, nmos, pmos, length_sweep(args))
        transitions, currents = trim_ratios(args, rows)
    print_table(rows, transitions, currents, rail_slopes(args, rows))
    if args.write:
        write_table(rows)


if __name__ == "__main__":
    main()
