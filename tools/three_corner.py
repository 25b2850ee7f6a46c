#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# three_corner.py  Three-corner fit of the TIQ array's first stages
# ---------------------------------------------------------------------------
"""Fit the 31 TIQ first stages at tt, ss_cold and ff_hot at once.

Only unit 16 is calibrated, so every other unit must follow it over the
corners. Each unit is simulated whole (booster included, NMOS as two fingers
on one drain) on an ideal rail. Every unit gets candidates on a grid of
lengths (and, above the low units, of held currents), each with the widths
that put its transition on T_k at tt on the design rail. Each candidate's
transition is then read against the rail at ss_cold and ff_hot. A candidate
of unit 16 fixes the rails that hold it at 0.55 V there; for each one inside
the trim's reach (--ss-max, --ff-min), the candidates of units 1 and 31 give
the endpoint lines, and every other unit keeps the candidate nearest them
(search). --valley prints, for every candidate of unit 16, its corner rails
and the least worst INL that the other units then allow.

Floors: every first-stage gate at least --area-min um2 (matching at the
decoder's output), the low units' NMOS held at --wn-low, the upper units at
least --least-current at tt, and every length at least 10 nm from the kit's
bin edges. Decks and logs go to build/three_corner/. --check reports the
netlist's own table at the three corners. --write puts the fitted sizing
lines into spice/tiq_array.spice (the attempts of design notes section 2.9
were made so); the committed table is not this script's (it comes from
tools/unit_table.py, whose law is in the table's header).
"""

import argparse
import concurrent.futures
import itertools
import math
import pathlib
import pickle
import re
import subprocess

import numpy as np

from unit_table import read_table, write_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "three_corner"
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
UNIT = ROOT / "spice" / "tiq_unit.spice"

# Sign-off corners: process, vdd, temperature
CORNERS = {"tt": ("tt", 1.80, 27), "ss_cold": ("ss", 1.71, -40), "ff_hot": ("ff", 1.89, 125)}

UNITS = 31
MID = 16
LSB = 0.01
T0 = 0.39
T_MID = T0 + MID * LSB
WN_MIN = 0.84        # two NMOS fingers of the kit's least width
WP_MIN = 0.42
WN_MAX = 13.0        # widest held NMOS
WN_MAX_TRIM = 16.0   # widest trimmed NMOS
WP_MAX = 33.0        # widest PMOS that the layout draws as one finger
BIN_EDGES = (0.18, 0.25, 0.5, 1.0, 2.0)
BIN_CLEARANCE = 0.010
GRID = 0.005
CHUNK = 40           # units a deck
# Rails on which the corners are read, and where a straight array would put
# its units there (the window of each deck's sweep is centred on that)
RAILS = {"ss_cold": (1.45, 1.49, 1.53), "ff_hot": (1.39, 1.44, 1.49)}
EXPECTED_LSB = {"ss_cold": 0.0068, "ff_hot": 0.016}
WINDOW = {"ss_cold": 0.09, "ff_hot": 0.16}

# Length grids, every value clear of the bin edges
LN_GRID = (0.15, 0.165, 0.2, 0.22, 0.3, 0.4, 0.6, 0.8, 1.2)
LN_LOW_GRID = (0.15, 0.165, 0.2, 0.22, 0.3)
LP_GRID = (0.15, 0.165, 0.2, 0.22, 0.3, 0.4, 0.6, 0.8, 1.2, 1.6)


def target(k):
    return T0 + k * LSB


def clear_of_bins(length):
    """True when the length lies at least BIN_CLEARANCE from every bin edge."""
    return all(abs(length - edge) >= BIN_CLEARANCE - 1e-9 for edge in BIN_EDGES)


# ---- Simulation -------------------------------------------------------------

class Runner:
    """Runs decks on --jobs single-threaded ngspice processes."""

    def __init__(self, jobs):
        OUT.mkdir(parents=True, exist_ok=True)
        self.pool = concurrent.futures.ThreadPoolExecutor(jobs)
        self.trips = {}

    @staticmethod
    def run(deck, name):
        path = OUT / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=OUT)
        (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
        # a transition outside the sweep leaves its measure empty, and reads as NaN
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if "Error" in line and "out of interval" not in line]
        if result.returncode != 0 or errors:
            raise SystemExit(f"ngspice failed on {path}, see {name}.log")
        return result.stdout

    def trip(self, corner):
        """Level of node a at which the booster puts t at vdd / 2."""
        if corner not in self.trips:
            process, vdd, temp = CORNERS[corner]
            lines = [f"* booster trip, {corner}", f".lib {LIB} {process}", f".temp {temp}", f"vdd vdd 0 {vdd}",
                     "va a 0 0.7", booster_copy(), "cl t 0 5f", ".control", "set num_threads=1",
                     f"dc va 0 {vdd} 0.0001", f"meas dc trip when v(t)={vdd / 2} fall=1", ".endc", ".end"]
            deck = "\n".join(lines) + "\n"
            values = dict(re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", self.run(deck, f"trip_{corner}"), re.M))
            self.trips[corner] = float(values["trip"])
        return self.trips[corner]

    def sweep(self, corner, rows, rail, name, centers, half, step=0.0005):
        """Transition (V) and first-stage current (A) of each row [w_n, l_n, w_p, l_p].

        The transition is read where node a crosses the booster's trip, which
        is where t crosses vdd / 2, so a coarse input step keeps its accuracy.
        Each deck holds rows of nearby transitions (centers, V) and sweeps
        half a volt-window either side of them.
        """
        trip = self.trip(corner)
        rails = rail if isinstance(rail, (list, np.ndarray)) else [rail] * len(rows)
        order = np.argsort(centers, kind="stable")
        chunks = [order[i:i + CHUNK] for i in range(0, len(order), CHUNK)]
        jobs = []
        for i, chunk in enumerate(chunks):
            low = max(0.05, min(centers[j] for j in chunk) - half)
            high = min(1.2, max(centers[j] for j in chunk) + half)
            deck = unit_deck(corner, [rows[j] for j in chunk], [rails[j] for j in chunk], (low, high), step, trip)
            jobs.append(self.pool.submit(self.run, deck, f"{name}_{i}"))
        transitions, currents = np.full(len(rows), np.nan), np.full(len(rows), np.nan)
        for job, chunk in zip(jobs, chunks):
            values = dict(re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", job.result(), re.M))
            for k, j in enumerate(chunk, start=1):
                transitions[j] = float(values.get(f"tk{k}", "nan"))
                currents[j] = abs(float(values.get(f"ik{k}", "nan")))
        return transitions, currents

    def devices(self, lengths_n, lengths_p, rail):
        """Current per um of each first-stage device at tt against its gate voltage."""
        lines = ["* device tables, tt", f".lib {LIB} tt", ".temp 27", "vg g 0 0.5", f"vr r 0 {rail}", "vo o 0 0.75"]
        for i, length in enumerate(lengths_n):
            lines += [f"xn{i} dn{i} g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l={length}",
                      f"vmn{i} o dn{i} 0"]
        for i, length in enumerate(lengths_p):
            lines += [f"xp{i} dp{i} g r r sky130_fd_pr__pfet_01v8 w=2 l={length}", f"vmp{i} dp{i} o 0"]
        probes = [f"i(vmn{i})" for i in range(len(lengths_n))] + [f"i(vmp{i})" for i in range(len(lengths_p))]
        lines += [".control", "set num_threads=1", "set wr_singlescale", "dc vg 0.30 0.85 0.0025",
                  f"wrdata {OUT}/devices.txt {' '.join(probes)}", ".endc", ".end"]
        self.run("\n".join(lines) + "\n", "devices")
        table = np.array([[float(x) for x in line.split()] for line in (OUT / "devices.txt").read_text().splitlines()])
        gate = table[:, 0]
        columns = np.abs(table[:, 1:]) / 2
        return gate, {length: columns[:, i] for i, length in enumerate(lengths_n)}, \
            {length: columns[:, len(lengths_n) + i] for i, length in enumerate(lengths_p)}


def booster_copy():
    """The unit's booster, taken from tiq_unit.spice, with its input on node a."""
    text = UNIT.read_text()
    lines = [line for line in text.splitlines() if re.match(r"^x[np][123]\s", line)]
    if len(lines) != 6:
        raise SystemExit(f"error: {UNIT.name} does not hold the six booster devices")
    return "\n".join(re.sub(r"\bvss\b", "0", line.split("$")[0]) for line in lines)


def unit_deck(corner, rows, rails, window, step, trip):
    process, vdd, temp = CORNERS[corner]
    lines = [f"* whole units, {corner}", f".lib {LIB} {process}", f".temp {temp}", f".include {UNIT}",
             f"vdd vdd 0 {vdd}", "vh vh 0 0.5"]
    for k, ((wn, ln, wp, lp), rail) in enumerate(zip(rows, rails), start=1):
        lines += [f"vr{k} r{k} 0 {rail}",
                  f"x{k} vh r{k} vdd 0 t{k} tiq_unit w_n={wn:.4f} l_n={ln} w_p={wp:.4f} l_p={lp}", f"cl{k} t{k} 0 5f"]
    lines += [".control", "set num_threads=1", f"dc vh {window[0]:.4f} {window[1]:.4f} {step}"]
    for k in range(1, len(rows) + 1):
        lines += [f"meas dc tk{k} when v(x{k}.a)={trip:.6f} fall=1",
                  f"meas dc ik{k} find i(vr{k}) when v(x{k}.a)={trip:.6f} fall=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Widths at tt -----------------------------------------------------------

class Candidate:
    """One unit's lengths, with the held device's width and the trimmed one's."""

    def __init__(self, k, ln, lp, held, wn, wp):
        self.k, self.ln, self.lp, self.held, self.wn, self.wp = k, ln, lp, held, wn, wp
        self.tt = self.current = math.nan
        self.corner = {}

    def row(self):
        return [self.wn, self.ln, self.wp, self.lp]

    def trimmed_width(self):
        return self.wp if self.held == "n" else self.wn

    def set_trimmed(self, width):
        if self.held == "n":
            self.wp = width
        else:
            self.wn = width

    def legal(self, area_min):
        return (WN_MIN <= self.wn <= WN_MAX_TRIM and WP_MIN <= self.wp <= WP_MAX
                and self.wn * self.ln >= area_min - 1e-9 and self.wp * self.lp >= area_min - 1e-9)

    def on_target(self, tolerance):
        return abs(self.tt - target(self.k)) < tolerance


def density(gate, table, vg):
    return float(np.exp(np.interp(vg, gate, np.log(np.maximum(table, 1e-15)))))


def first_widths(tables, k, ln, lp, held, width):
    """The trimmed device's width from the device tables, before the whole-unit trim."""
    gate, nmos, pmos = tables
    dn, dp = density(gate, nmos[ln], target(k)), density(gate, pmos[lp], target(k))
    if held == "n":
        return Candidate(k, ln, lp, "n", width, min(WP_MAX, max(WP_MIN, width * dn / dp)))
    return Candidate(k, ln, lp, "p", min(WN_MAX_TRIM, max(WN_MIN, width * dp / dn)), width)


def trim(args, runner, candidates, name, step=0.0005, tolerance=None):
    """Secant steps on each trimmed width until T_k lies on target at tt."""
    tolerance = tolerance or args.tolerance
    goals = np.array([target(c.k) for c in candidates])
    # a wider trimmed PMOS raises T_k, a wider trimmed NMOS lowers it
    previous = [(math.log(c.trimmed_width()), None) for c in candidates]
    for iteration in range(args.iterations):
        half = 0.15 if iteration == 0 else 0.05
        transitions, currents = runner.sweep("tt", [c.row() for c in candidates], args.rail, f"{name}{iteration}",
                                             goals, half, step)
        errors = transitions - goals
        for c, t, i in zip(candidates, transitions, currents):
            c.tt, c.current = t, i
        open_ = [i for i, e in enumerate(errors) if not abs(e) < tolerance]
        print(f"# {name} pass {iteration}: {len(candidates) - len(open_)} of {len(candidates)} units on target",
              flush=True)
        if not open_ or iteration == args.iterations - 1:
            break
        for i in open_:
            c = candidates[i]
            knob = math.log(c.trimmed_width())
            last_knob, last_error = previous[i]
            default = 0.03 if c.held == "n" else -0.03
            slope = default
            if last_error is not None and math.isfinite(last_error) and math.isfinite(errors[i]) \
                    and knob != last_knob and errors[i] != last_error:
                slope = (errors[i] - last_error) / (knob - last_knob)
                if slope * default <= 0:
                    slope = default
            previous[i] = (knob, errors[i])
            if math.isfinite(errors[i]):
                move = max(-0.7, min(0.7, -errors[i] / slope))
            else:
                # no transition inside the window: taken as below target, so the trimmed
                # device moves the way that raises T_k (a wider PMOS, a narrower NMOS)
                move = 0.7 if c.held == "n" else -0.7
            low, high = (WP_MIN, WP_MAX) if c.held == "n" else (WN_MIN, WN_MAX_TRIM)
            c.set_trimmed(min(high, max(low, math.exp(knob + move))))


def snap_widths(c):
    """NMOS fingers and the PMOS on the 5 nm grid."""
    c.wn = round(c.wn / (2 * GRID)) * 2 * GRID
    c.wp = round(c.wp / GRID) * GRID


# ---- Corners ----------------------------------------------------------------

def expected(corner, k):
    """Where unit k lies at a corner if the array is straight, for the deck's window."""
    return T_MID + (k - MID) * EXPECTED_LSB[corner]


def corner_curves(args, runner, candidates, name):
    """Each candidate's transition against the rail at ss_cold and ff_hot, as a quadratic."""
    for corner, rails in RAILS.items():
        centers = [expected(corner, c.k) for c in candidates]
        table = []
        for rail in rails:
            transitions, _ = runner.sweep(corner, [c.row() for c in candidates], rail, f"{name}_{corner}_{rail}",
                                          centers, WINDOW[corner])
            table.append(transitions)
        table = np.array(table).T
        for c, values in zip(candidates, table):
            c.corner[corner] = np.polyfit(rails, values, 2) if np.all(np.isfinite(values)) else None


def rail_for_mid(coefficients, rails):
    """Rail of the curve's root at T_16 = 0.55 V inside the rails swept, or NaN."""
    roots = np.roots(coefficients - np.array([0, 0, T_MID]))
    inside = [r.real for r in roots if abs(r.imag) < 1e-12 and rails[0] - 0.03 <= r.real <= rails[-1] + 0.03]
    return min(inside, key=lambda r: abs(r - np.mean(rails))) if inside else math.nan


def search(args, pool, reach=None):
    """Unit 16's candidate and each unit's candidate that leave the least INL at ss_cold and ff_hot.

    Each candidate of unit 16 fixes the rails that put T_16 at 0.55 V at
    ss_cold and ff_hot; rails above the reach's ss_cold limit or below its
    ff_hot limit (--ss-max and --ff-min unless given) leave too little trim
    for the regulator's corner error and mismatch, and are not taken. On
    those rails every candidate's transition is read from its curve. Each
    pair of candidates for units 1 and 31 gives the endpoint line at both
    corners. The calibration holds unit 16 at 0.55 V, so its own distance from
    the line counts, and its neighbours within --taper units are aimed at a
    part of that distance that falls linearly with their distance from it,
    which spreads unit 16's step over them (DNL). Every other unit keeps its
    candidate nearest both aims, in endpoint LSBs of each corner. Returns
    None when no candidate of unit 16 lies inside the reach.
    """
    ss_max, ff_min = reach or (args.ss_max, args.ff_min)
    others = [c for k in range(2, UNITS) if k != MID for c in pool[k]]
    units = np.array([c.k for c in others])
    starts = np.flatnonzero(np.r_[True, units[1:] != units[:-1]])
    stops = [*starts[1:], len(others)]
    taper = np.maximum(0.0, 1 - np.abs(units - MID) / args.taper)
    best = None
    for mid in pool[MID]:
        rails = {corner: rail_for_mid(mid.corner[corner], RAILS[corner]) for corner in RAILS}
        if not (rails["ss_cold"] <= ss_max and rails["ff_hot"] >= ff_min):
            continue
        at = {corner: lambda cands, corner=corner: np.array([np.polyval(c.corner[corner], rails[corner])
                                                               for c in cands]) for corner in RAILS}
        inner = {corner: at[corner](others) for corner in RAILS}
        tops = {corner: at[corner](pool[UNITS]) for corner in RAILS}
        for first in pool[1]:
            cost = np.zeros((len(pool[UNITS]), len(others)))
            own = np.zeros(len(pool[UNITS]))
            for corner in RAILS:
                bottom = float(np.polyval(first.corner[corner], rails[corner]))
                lsb = (tops[corner] - bottom) / (UNITS - 1)
                lsb = np.where(lsb > 0, lsb, np.nan)
                line = bottom + np.outer(lsb, units - 1)
                # unit 16's distance from the line, and its neighbours taken part of the way towards it
                mid_error = (T_MID - (bottom + (MID - 1) * lsb)) / lsb
                line += np.outer(mid_error * lsb, taper)
                cost = np.fmax(cost, np.abs(inner[corner][None, :] - line) / lsb[:, None])
                own = np.fmax(own, np.abs(mid_error))
            per_unit = np.minimum.reduceat(np.nan_to_num(cost, nan=np.inf), starts, axis=1)
            worst = np.maximum(per_unit.max(axis=1), np.nan_to_num(own, nan=np.inf))
            j = int(np.argmin(worst))
            if best is None or worst[j] < best[0]:
                picks = {1: first, UNITS: pool[UNITS][j], MID: mid}
                for start, stop in zip(starts, stops):
                    picks[others[start].k] = others[start + int(np.argmin(cost[j, start:stop]))]
                best = (float(worst[j]), rails, picks)
    return best


def corner_inl(rails, picks):
    """INL of the picked candidates at ss_cold and ff_hot, endpoint LSBs, on the rails."""
    result = {}
    for corner in RAILS:
        t = np.array([np.polyval(picks[k].corner[corner], rails[corner]) for k in range(1, UNITS + 1)])
        result[corner] = endpoint_inl(t)
    return result


def candidates_for(args, tables, k):
    """Legal lengths and held widths of unit k, each with its first trimmed width.

    Units up to 16 hold the NMOS and trim the PMOS, the upper units hold the
    PMOS and trim the NMOS. The low units hold one of --wn-low's widths at
    each of --ln-low's lengths; the others hold the width that carries each
    of --currents at tt, at least --area-min of gate.
    """
    found = []
    gate, nmos, pmos = tables
    if k <= args.low_units:
        for wn, ln, lp in itertools.product(args.wn_low, args.ln_low, args.lp_grid):
            found.append(first_widths(tables, k, ln, lp, "n", wn))
    else:
        for ln, lp, current in itertools.product(args.ln_grid, args.lp_grid, args.currents):
            if k <= MID:
                width = min(WN_MAX, max(current / density(gate, nmos[ln], target(k)), args.area_min / ln))
                found.append(first_widths(tables, k, ln, lp, "n", round(width / 0.01) * 0.01))
            else:
                width = min(WP_MAX, max(current / density(gate, pmos[lp], target(k)), args.area_min / lp, WP_MIN))
                found.append(first_widths(tables, k, ln, lp, "p", round(width / GRID) * GRID))
    unique = {(c.ln, c.lp, round(c.wn, 2), round(c.wp, 3)): c for c in found if c.legal(args.area_min * 0.7)}
    return list(unique.values())


def neighbours(length, step):
    values = [round(length + d * step, 3) for d in (-1, 1)]
    return [v for v in values if 0.15 <= v <= 2.0 and clear_of_bins(v)]


# ---- Report and table -------------------------------------------------------

def reason(args, k, row):
    """Per-unit comment: the device nearer threshold at T_k, and what set the lengths."""
    wn, ln, wp, lp = row
    parts = ["weak NMOS" if k <= MID else "weak PMOS"]
    if k <= args.low_units:
        parts.append(f"NMOS {wn:g} um held for speed")
    parts.append("lengths fitted to the ss_cold and ff_hot lines" if k != MID else "lengths set the corner rails")
    floor = [name for name, w, l in (("NMOS", wn, ln), ("PMOS", wp, lp)) if w * l < args.area_min * 1.05]
    if floor:
        parts.append(f"{' and '.join(floor)} at the gate-area floor")
    return ", ".join(parts)


def table_line(k, row, note):
    wn, ln, wp, lp = row
    return (f"x{k:02d}  vh  vrail  vdd  vss  t{k:<3d} tiq_unit  w_n={wn:<6.2f} l_n={ln:.3f}  w_p={wp:<6.3f} "
            f"l_p={lp:.3f}  $ T = {target(k):.2f} V, {note}")


def endpoint_inl(transitions):
    lsb = (transitions[-1] - transitions[0]) / (UNITS - 1)
    line = transitions[0] + lsb * np.arange(UNITS)
    return (transitions - line) / lsb, lsb


def check(args, runner, rows, name):
    """The whole table at the three corners, each on the rail that puts T_16 at 0.55 V."""
    mid = Candidate(MID, rows[MID - 1][1], rows[MID - 1][3], "n", rows[MID - 1][0], rows[MID - 1][2])
    corner_curves(args, runner, [mid], f"{name}_mid")
    rails = {corner: rail_for_mid(mid.corner[corner], RAILS[corner]) if mid.corner[corner] is not None else math.nan
             for corner in RAILS}
    rails["tt"] = args.rail
    report = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        if not math.isfinite(rails[corner]):
            raise SystemExit(f"error: unit 16 needs a rail outside {RAILS[corner]} V at {corner}")
        centers = [expected(corner, k) if corner != "tt" else target(k) for k in range(1, UNITS + 1)]
        transitions, currents = runner.sweep(corner, rows, rails[corner], f"{name}_{corner}", centers,
                                             WINDOW.get(corner, 0.05) * 1.5, step=0.0001)
        inl, lsb = endpoint_inl(transitions)
        report[corner] = (rails[corner], transitions, currents, inl, lsb)
        print(f"# {corner}: rail {rails[corner]:.4f} V for T_16 = 0.55 V, endpoint LSB {lsb * 1e3:.2f} mV, "
              f"INL {np.abs(inl).max():.2f} LSB, DNL {np.abs(np.diff(transitions) / lsb - 1).max():.2f} LSB")
    return report


def print_table(rows, report):
    print("* unit   w_n     l_n     w_p     l_p     area_n  area_p   I_tt (uA)  T_tt (V)  INL ss_cold  ff_hot")
    for k, (wn, ln, wp, lp) in enumerate(rows, start=1):
        tt, ss, ff = (report[c] for c in ("tt", "ss_cold", "ff_hot"))
        print(f"* {k:4d}  {wn:6.2f}  {ln:5.3f}  {wp:6.3f}  {lp:5.3f}   {wn * ln:5.2f}   {wp * lp:5.2f}"
              f"   {tt[2][k - 1] * 1e6:8.2f}   {tt[1][k - 1]:.4f}   {ss[3][k - 1]:+6.2f}   {ff[3][k - 1]:+6.2f}")


# ---- Fit --------------------------------------------------------------------

def screen(args, runner, pool, name):
    """Trim every candidate at tt, drop the illegal ones and read their corner curves."""
    flat = [c for cands in pool.values() for c in cands]
    trim(args, runner, flat, name)
    kept = [c for c in flat if c.on_target(args.tolerance) and c.legal(args.area_min)]
    corner_curves(args, runner, kept, name)
    for k in pool:
        pool[k] = [c for c in kept if c.k == k and all(c.corner[x] is not None for x in RAILS)]
        if not pool[k]:
            raise SystemExit(f"error: unit {k} has no legal candidate")


def inside_reach(result):
    if result is None:
        raise SystemExit("error: no candidate of unit 16 puts its corner rails inside the trim's reach")
    return result


def report_search(name, result):
    worst, rails, picks = result
    inl = corner_inl(rails, picks)
    print(f"# {name}: rails {rails['ss_cold']:.4f} / {rails['ff_hot']:.4f} V for T_16 = 0.55 V, endpoint LSB "
          f"{inl['ss_cold'][1] * 1e3:.2f} / {inl['ff_hot'][1] * 1e3:.2f} mV, worst INL {worst:.3f} LSB", flush=True)
    for k in range(1, UNITS + 1):
        c = picks[k]
        print(f"#   unit {k:2d}: w_n {c.wn:6.2f} l_n {c.ln:.3f} w_p {c.wp:6.3f} l_p {c.lp:.3f}  "
              f"INL {inl['ss_cold'][0][k - 1]:+.2f} / {inl['ff_hot'][0][k - 1]:+.2f} LSB")


def valley(args, pool):
    """Best worst INL for each candidate of unit 16, against its corner rails, with no limit on them."""
    print("* unit 16's corner rails (V) and the least worst INL (LSB) that the other units then allow")
    rows = []
    for mid in pool[MID]:
        # a candidate whose rail lies outside the swept rails has none, and gives no result
        result = search(args, {**pool, MID: [mid]}, reach=(math.inf, -math.inf))
        if result is not None:
            worst, rails, _ = result
            rows.append((rails["ss_cold"], rails["ff_hot"], worst, mid))
    for ss, ff, worst, mid in sorted(rows, key=lambda row: row[0]):
        print(f"*   ss_cold {ss:.4f}  ff_hot {ff:.4f}  worst {worst:5.2f}   unit 16 w_n {mid.wn:5.2f} l_n {mid.ln:.3f} "
              f"w_p {mid.wp:6.3f} l_p {mid.lp:.3f}")


def fit(args, runner):
    tables = runner.devices(sorted(set(args.ln_grid) | set(args.ln_low)), sorted(set(args.lp_grid)), args.rail)
    saved = OUT / "grid.pickle"
    if args.reuse:
        # the screened candidates of an earlier run with the same grids
        pool = pickle.loads(saved.read_bytes())
    else:
        pool = {k: candidates_for(args, tables, k) for k in range(1, UNITS + 1)}
        screen(args, runner, pool, "grid")
        saved.write_bytes(pickle.dumps(pool))
    # units above the low ones keep a current at tt that holds their decision time (unit 16's row)
    for k in range(args.low_units + 1, UNITS + 1):
        pool[k] = [c for c in pool[k] if c.current >= args.least_current]
    if args.valley:
        valley(args, pool)
    result = inside_reach(search(args, pool))
    report_search("grid", result)

    for round_ in range(args.rounds):
        step = 0.02 / (round_ + 1)
        extra = {}
        for k, c in result[2].items():
            lengths_n = [c.ln] + neighbours(c.ln, step)
            for ln, lp in itertools.product(lengths_n, [c.lp] + neighbours(c.lp, step)):
                if (ln, lp) == (c.ln, c.lp):
                    continue
                # the held width keeps its gate area, the trimmed one starts at the same strength
                if c.held == "n":
                    wn = min(WN_MAX_TRIM, max(c.wn, args.area_min / ln))
                    new = Candidate(k, ln, lp, "n", round(wn / 0.01) * 0.01, c.wp * lp / c.lp)
                else:
                    wp = round(max(c.wp, args.area_min / lp) / GRID) * GRID
                    new = Candidate(k, ln, lp, "p", c.wn * ln / c.ln, wp)
                extra.setdefault(k, []).append(new)
        screen(args, runner, extra, f"fine{round_}")
        for k, cands in extra.items():
            pool[k] = pool[k] + cands
        result = inside_reach(search(args, pool))
        report_search(f"round {round_}", result)

    final = [result[2][k] for k in range(1, UNITS + 1)]
    for c in final:
        snap_widths(c)
    trim(args, runner, final, "final", step=0.0001, tolerance=0.00015)
    for c in final:
        snap_widths(c)
    return [c.row() for c in final]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rail", type=float, default=1.4707, help="tt design rail, trim code 32, V")
    parser.add_argument("--ss-max", type=float, default=1.51, help="highest rail for unit 16 at ss_cold, V")
    parser.add_argument("--ff-min", type=float, default=1.41, help="lowest rail for unit 16 at ff_hot, V")
    parser.add_argument("--area-min", type=float, default=0.5, help="least first-stage gate area, um2")
    parser.add_argument("--currents", type=float, nargs="+", default=(5e-6, 13e-6),
                        help="held device's current at tt, A")
    parser.add_argument("--least-current", type=float, default=7e-6,
                        help="least current at tt of the units above the low ones, A")
    parser.add_argument("--low-units", type=int, default=12, help="units whose NMOS width is held at --wn-low")
    parser.add_argument("--wn-low", type=float, nargs="+", default=(13.0,), help="their NMOS widths, um")
    parser.add_argument("--ln-low", type=float, nargs="+", default=LN_LOW_GRID, help="their NMOS lengths, um")
    parser.add_argument("--ln-grid", type=float, nargs="+", default=LN_GRID)
    parser.add_argument("--lp-grid", type=float, nargs="+", default=LP_GRID)
    parser.add_argument("--rounds", type=int, default=1, help="finer rounds round the chosen lengths")
    parser.add_argument("--iterations", type=int, default=6)
    parser.add_argument("--tolerance", type=float, default=0.0003)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--taper", type=float, default=4.0, help="units over which unit 16's INL is spread")
    parser.add_argument("--reuse", action="store_true", help="take the screened grid of the last run")
    parser.add_argument("--valley", action="store_true", help="print the least INL against unit 16's rails")
    parser.add_argument("--check", action="store_true", help="only report the committed table at the corners")
    parser.add_argument("--write", action="store_true", help="write the table into tiq_array.spice")
    args = parser.parse_args()
    for length in (*args.ln_grid, *args.ln_low, *args.lp_grid):
        if not clear_of_bins(length):
            raise SystemExit(f"error: length {length} um lies within {BIN_CLEARANCE * 1e3:.0f} nm of a bin edge")

    runner = Runner(args.jobs)
    rows = read_table() if args.check else fit(args, runner)
    report = check(args, runner, rows, "check")
    print_table(rows, report)
    if args.write:
        write_table(rows, [table_line(k, row, reason(args, k, row)) for k, row in enumerate(rows, start=1)])


if __name__ == "__main__":
    main()
