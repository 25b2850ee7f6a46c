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
LSB = 0.01
T0 = 0.39
VOUT = 0.75          # booster trip point at tt, 1.8 V
W_MIN = 0.42         # nfet_01v8_lvt has no model below this width
W_MAX = 80.0
GRID = 0.005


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


# ---- Report -----------------------------------------------------------------

def rail_slopes(args, rows):
    low, _ = unit_sweep(args, rows, "rail_low", args.vrail - 0.02)
    high, _ = unit_sweep(args, rows, "rail_high", args.vrail + 0.02)
    return [(h - l) / 0.04 for l, h in zip(low, high)]


def print_table(rows, transitions, currents, slopes):
    print("* unit   wn      ln      wp      lp       area_n  area_p  T_k (V)   I (uA)   S_k")
    for k, ((wn, ln, wp, lp), t, i, s) in enumerate(zip(rows, transitions, currents, slopes), start=1):
        print(f"* {k:4d}  {wn:6.2f}  {ln:5.3f}  {wp:6.2f}  {lp:5.3f}   {wn * ln:5.2f}   {wp * lp:5.2f}"
              f"   {t:.4f}   {abs(i) * 1e6:6.2f}   {s:.3f}")
    print()
    for k, (wn, ln, wp, lp) in enumerate(rows, start=1):
        print(f"x{k:02d}  vh  vrail  vdd  vss  t{k:<3d} tiq_unit  w_n={wn:<6.2f} l_n={ln:.3f}  w_p={wp:<6.2f} l_p={lp:.3f}"
              f"  $ T = {T0 + k * LSB:.2f} V")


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
    args = parser.parse_args()

    gate, nmos, pmos = device_tables(args)
    rows = first_cut(args, gate, nmos, pmos, length_sweep(args))
    transitions, currents = trim_ratios(args, rows)
    print_table(rows, transitions, currents, rail_slopes(args, rows))


if __name__ == "__main__":
    main()
