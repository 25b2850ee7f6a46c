#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# unit_table.py  First-stage threshold and current tables, unit sizing
# ---------------------------------------------------------------------------
"""Size the 31 TIQ first stages on the kit.

Every first-stage device gets the same gate area, so the units share one
threshold mismatch and one input capacitance. The lengths are picked so that
both devices carry the same target current at the unit's transition. A device
that is too weak even at its shortest length widens instead, up to a larger
area, and the unit runs at the current that allows. The PMOS width is then
trimmed on the whole unit (booster included) until the transition lands on T_k.
Tables, decks and logs go to build/unit_table/, and the sizing table is printed.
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
VOUT = 0.78          # booster trip point at tt, 1.8 V
LN_MIN = 0.5         # shorter lvt NMOS show reverse short-channel effect that moves with corner
LP_MIN = 0.26        # the kit's 0.25 um PMOS bin edge shifts T by 5 mV at ss
GRID = 0.005         # manufacturing grid, um
L_GRID = [round(x, 3) for x in np.geomspace(0.15, 8.0, 60)]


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


# ---- Device tables ----------------------------------------------------------

def device_tables(args):
    """Drain current of each device type at the unit's bias against gate voltage and length."""
    header = [f"* device tables, {args.corner}", f".lib {LIB} {args.corner}", f".temp {TEMP[args.corner]}",
              f"vg g 0 0.5", f"vdn dn 0 {VOUT}", f"vr r 0 {args.vrail}", f"vdp dp 0 {VOUT}"]
    body = []
    for i, length in enumerate(L_GRID):
        width = round(args.area / length, 2)
        body.append(f"vmn{i} dn n{i} 0")
        body.append(f"xn{i} n{i} g 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l={length} {diffusion(width)}")
        body.append(f"vmp{i} dp p{i} 0")
        body.append(f"xp{i} p{i} g r r sky130_fd_pr__pfet_01v8 w={width} l={length} {diffusion(width)}")
    currents_n = " ".join(f"i(vmn{i})" for i in range(len(L_GRID)))
    currents_p = " ".join(f"i(vmp{i})" for i in range(len(L_GRID)))
    control = [".control", "set num_threads=1", "set wr_singlescale", "dc vg 0.30 0.80 0.0025",
               f"wrdata {OUT}/nmos.txt {currents_n}", f"wrdata {OUT}/pmos.txt {currents_p}", ".endc", ".end"]
    run("\n".join(header + body + control) + "\n", "devices")
    nmos = read_columns(OUT / "nmos.txt")
    pmos = read_columns(OUT / "pmos.txt")
    gate = nmos[:, 0]
    return gate, np.abs(nmos[:, 1:]), np.abs(pmos[:, 1:])


def log_interp(x, xs, ys):
    return float(np.exp(np.interp(x, xs, np.log(ys))))


def current_at(gate, table, vg, length):
    """Current at constant gate area, interpolated in log length between grid columns."""
    column = [log_interp(vg, gate, table[:, j]) for j in range(len(L_GRID))]
    return float(np.exp(np.interp(math.log(length), np.log(L_GRID), np.log(column))))


def solve_length(gate, table, vg, target, shortest):
    """Longest length, not below the shortest allowed, that carries the target at constant area."""
    lengths = np.array([x for x in L_GRID if x > shortest])
    currents = np.array([current_at(gate, table, vg, x) for x in lengths])
    return float(np.exp(np.interp(math.log(target), np.log(currents)[::-1], np.log(lengths)[::-1])))


def snap(length):
    return round(round(length / GRID) * GRID, 3)


def size_device(gate, table, vg, current, shortest, area):
    """Length and width of one device carrying the unit's current at its transition."""
    at_floor = current_at(gate, table, vg, shortest)
    if at_floor <= current:
        # Too weak at the shortest length: widen it instead
        return math.ceil(area / shortest * current / at_floor * 100) / 100, shortest
    length = max(shortest, snap(solve_length(gate, table, vg, current, shortest)))
    return math.ceil(area / length * 100) / 100, length


def first_cut(args, gate, nmos, pmos):
    """Both devices carry the same current at T_k: the target, or what the weaker one allows."""
    rows = []
    for k in range(1, UNITS + 1):
        threshold = T0 + k * LSB
        widest = args.area_max / args.area
        reach_n = current_at(gate, nmos, threshold, LN_MIN) * widest
        reach_p = current_at(gate, pmos, threshold, LP_MIN) * widest
        current = min(args.current, reach_n, reach_p)
        wn, ln = size_device(gate, nmos, threshold, current, LN_MIN, args.area)
        wp, lp = size_device(gate, pmos, threshold, current, LP_MIN, args.area)
        rows.append([wn, ln, wp, lp])
    return rows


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
    lines += [".control", "set num_threads=1", f"dc vh 0.33 0.77 {args.step}"]
    for k in range(1, len(rows) + 1):
        lines.append(f"meas dc tk{k} when v(t{k})={args.vdd / 2} rise=1")
        lines.append(f"meas dc ik{k} find i(vm{k}) when v(t{k})={args.vdd / 2} rise=1")
    lines += [".endc", ".end"]
    out = run("\n".join(lines) + "\n", name)
    values = dict(re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", out, re.M))
    transitions = [float(values[f"tk{k}"]) for k in range(1, len(rows) + 1)]
    currents = [float(values[f"ik{k}"]) for k in range(1, len(rows) + 1)]
    return transitions, currents


def trim_widths(args, rows):
    """Secant steps on ln(Wp) until every transition sits on T_k."""
    targets = [T0 + k * LSB for k in range(1, UNITS + 1)]
    transitions, currents = unit_sweep(args, rows, "trim0")
    probe = [[wn, ln, round(wp * 1.05, 2), lp] for wn, ln, wp, lp in rows]
    moved, _ = unit_sweep(args, probe, "probe")
    slopes = [(m - t) / math.log(b[2] / a[2]) for t, m, a, b in zip(transitions, moved, rows, probe)]
    for step in range(1, args.iterations + 1):
        for k, row in enumerate(rows):
            error = transitions[k] - targets[k]
            row[2] = round(row[2] * math.exp(-error / slopes[k]), 2)
            if row[2] * row[3] < args.area_min:
                # Too strong even at the least area: lengthen one grid step
                row[3] = snap(row[3] + GRID)
                row[2] = math.ceil(args.area / row[3] * 100) / 100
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
              f"   {t:.4f}   {abs(i) * 1e6:6.3f}   {s:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--vrail", type=float, default=1.4707)
    parser.add_argument("--area", type=float, default=4.0, help="gate area of each device, um2")
    parser.add_argument("--area-min", type=float, default=3.9)
    parser.add_argument("--area-max", type=float, default=8.0, help="largest gate area of a device held at its shortest length")
    parser.add_argument("--current", type=float, default=4e-6, help="target crossing current, A")
    parser.add_argument("--step", type=float, default=0.0001)
    parser.add_argument("--iterations", type=int, default=6)
    parser.add_argument("--tolerance", type=float, default=0.0003)
    parser.add_argument("--tables-only", action="store_true")
    args = parser.parse_args()

    gate, nmos, pmos = device_tables(args)
    with open(OUT / "devices.txt", "w") as f:
        f.write("# drain current (uA) at constant gate area against gate voltage; columns are lengths (um)\n")
        f.write("# vg     " + " ".join(f"{x:8.2f}" for x in L_GRID) + "\n")
        for i in range(0, len(gate), 4):
            f.write(f"n {gate[i]:.3f} " + " ".join(f"{x * 1e6:8.3f}" for x in nmos[i]) + "\n")
        for i in range(0, len(gate), 4):
            f.write(f"p {gate[i]:.3f} " + " ".join(f"{x * 1e6:8.3f}" for x in pmos[i]) + "\n")
    print(f"# device tables in {OUT / 'devices.txt'}")
    if args.tables_only:
        return

    rows = first_cut(args, gate, nmos, pmos)
    transitions, currents = trim_widths(args, rows)
    print_table(rows, transitions, currents, rail_slopes(args, rows))


if __name__ == "__main__":
    main()
