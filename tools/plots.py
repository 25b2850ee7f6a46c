#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  Transfer, calibration and spectrum plots for doc/
# ---------------------------------------------------------------------------
"""Draw the plots of doc/ from the run folders that ``signoff sim`` leaves.

A missing or garbled run file stops the script with an error line and exit 1
before its plot is drawn.
"""

import argparse
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tiq import adc_tran, array_dc, spectrum  # noqa: E402
from tiq.decoder import converter_decoder  # noqa: E402
from tiq.measure import LSB, UNITS, MeasureError  # noqa: E402

LIMITS = ROOT / "signoff" / "tiq_adc.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.5)
DPI = 100
IDEAL_FIRST = 0.40

CALIBRATION_SPAN = 2e-6
ADC_HEADER = ["time", "v(vin_source)", "v(clk)", "v(rst_n)", "v(cal_done)", "v(cal_err)", "v(vdd)",
              *(f"v(d{bit})" for bit in range(5)), *(f"v(trim{bit})" for bit in range(6)),
              "vsupply#branch", "v(xdut.vrail)"]

SINE_SAMPLES = 1024
CODES = 2 ** 5


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def run_folder(out, bench, corner):
    folder = pathlib.Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder} does not exist; run signoff sim {bench} with --out {out}")
    return folder


def corner_vdd(folder):
    """Supply of the run, from the deck header that signoff wrote, else from the corner table."""
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.is_file():
            found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", path.read_text())
            if len(found) == 1:
                return float(found[0])
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    matches = [corner for corner in corners if folder.name == corner["name"] or folder.name.startswith(corner["name"] + "_")]
    if not matches:
        raise MeasureError(f"{folder}: no vdd in the run and no corner named like the folder in {LIMITS.name}")
    return float(max(matches, key=lambda corner: len(corner["name"]))["vdd"])


def netlist_source(folder):
    """Which cells the run simulated as extracted layout, from the cell netlist that signoff wrote."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    extracted = re.findall(r"(?m)^\* (\w+), extracted by Magic\s*$", path.read_text())
    if not extracted:
        return "every block schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def mismatch(folder):
    """'--samples 0' for a nominal run, from the kit's mismatch switch in the deck header."""
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.is_file():
            found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\d)", path.read_text())
            if found:
                return "--samples 0" if found[0] == "0" else "mismatch sample"
    raise MeasureError(f"{folder}: the deck header holds no MC_MM_SWITCH")


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, png):
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print(f"{png}: {png.stat().st_size / 1024:.0f} kB")


# ---------------------------------------------------------------------------
# Transfer at the found trim code (array_dc)
# ---------------------------------------------------------------------------

def read_transfer(out, corner):
    folder = run_folder(out, "array_dc", corner)
    half = 0.5 * corner_vdd(folder)
    log = folder / "array_dc.log"
    found = re.findall(r"(?m)^found_code = (\d+)\s*$", log.read_text()) if log.is_file() else []
    if len(found) != 1:
        raise MeasureError(f"{log}: missing, or it holds no single found_code line")

    names = ["vh_source", "vrail", *array_dc.TAPS.split()]
    table = array_dc.ramp_part(array_dc.read_table(folder / "sweep_found.dat", names))
    decoded = array_dc.output_linearity(table, half, converter_decoder().codes)
    if decoded["missing_codes"] or "levels" not in decoded:
        raise MeasureError(f"{folder.name}: the decoded ramp has missing codes, so its transfer is not drawn")
    levels, dnl, inl = decoded["levels"], decoded["dnl"], decoded["inl"]
    return {"folder": folder, "levels": levels, "dnl": dnl, "inl": inl, "code": int(found[0]),
            "span": (float(table["vh"][0]), float(table["vh"][-1]))}


def staircase(levels, low, high):
    inputs = np.r_[low, levels, high]
    codes = np.r_[0, np.arange(1, UNITS + 1), UNITS]
    return inputs, codes


def plot_transfer(out, png):
    runs = {corner: read_transfer(out, corner) for corner in CORNERS}
    low = min(run["levels"][0] for run in runs.values()) - 3 * LSB
    high = max(run["levels"][-1] for run in runs.values()) + 3 * LSB
    first = runs[CORNERS[0]]["folder"]

    figure, (transfer, errors) = plt.subplots(1, 2, figsize=SIZE)
    inputs, codes = staircase(IDEAL_FIRST + LSB * np.arange(UNITS), low, high)
    transfer.step(inputs, codes, where="post", color="0.6", linestyle=":", linewidth=1, label="ideal, 10 mV")
    for corner, run in runs.items():
        inputs, codes = staircase(run["levels"], low, high)
        transfer.step(inputs, codes, where="post", color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, trim {run['code']}")
        errors.plot(np.arange(1, UNITS), run["dnl"], color=COLOURS[corner], linewidth=1, marker=".", markersize=3)
        errors.plot(np.arange(1, UNITS + 1), run["inl"], color=COLOURS[corner], linewidth=1, linestyle="--")

    transfer.set_xlim(low, high)
    transfer.set_ylim(-0.5, UNITS + 0.5)
    transfer.set_xlabel("vh (V)")
    transfer.set_ylabel("code")
    transfer.set_title("Transfer at the found trim code", fontsize=9)
    transfer.legend(fontsize=7, loc="upper left")
    errors.axhline(0, color="0.6", linewidth=0.5)
    errors.plot([], [], color="0.3", marker=".", markersize=3, linewidth=1, label="DNL")
    errors.plot([], [], color="0.3", linestyle="--", linewidth=1, label="INL")
    errors.set_xlabel("code")
    errors.set_ylabel("endpoint LSB")
    errors.set_title("DNL and INL", fontsize=9)
    errors.legend(fontsize=7, loc="best")
    for axes in (transfer, errors):
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)

    caption(figure, f"array_dc, signoff sim, {netlist_source(first)}, corners {', '.join(CORNERS)}, "
                    f"{mismatch(first)}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, png)


# ---------------------------------------------------------------------------
# Calibration trace (adc_tran)
# ---------------------------------------------------------------------------

def read_calibration(out, run):
    folder = run_folder(out, "adc_tran", run)
    path = folder / adc_tran.WAVEFORMS
    if path.is_file():
        with path.open() as stream:
            header = [word.lower() for word in stream.readline().split()]
        if header != ADC_HEADER:
            raise MeasureError(f"{path}: the header is not {ADC_HEADER[:3]} ... {ADC_HEADER[-1]}")
    waves = adc_tran.read_waveforms(path)

    vdd = corner_vdd(folder)
    half = 0.5 * vdd
    time = waves["time"]
    done = adc_tran.rising_edges(time, waves["cal_done"], half)
    release = adc_tran.rising_edges(time, waves["rst_n"], half)
    done = float(done[0]) if done.size else math.nan
    end = min(time[-1], max(CALIBRATION_SPAN, 1.1 * done) if math.isfinite(done) else CALIBRATION_SPAN)
    keep = time <= end
    if np.count_nonzero(keep) < 100:
        raise MeasureError(f"{path}: fewer than 100 points in the first {end * 1e6:.1f} us")

    trim = sum((waves[f"trim{bit}"][keep] > half).astype(int) << bit for bit in range(6))
    return {"folder": folder, "time": time[keep], "trim": trim, "vrail": waves["vrail"][keep], "done": done,
            "release": float(release[0]) if release.size else math.nan, "vdd": vdd}


def plot_calibration(out, run, png):
    trace = read_calibration(out, run)
    microseconds = trace["time"] * 1e6

    figure, (code, rail) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    code.step(microseconds, trace["trim"], where="post", color="tab:blue", linewidth=1)
    code.set_ylabel("trim code")
    code.set_ylim(-2, 65)
    code.set_yticks([0, 16, 32, 48, 63])
    rail.plot(microseconds, trace["vrail"], color="tab:red", linewidth=0.6)
    rail.set_ylabel("vrail (V)")
    rail.set_xlabel("time (us)")
    rail.set_xlim(0, microseconds[-1])

    # Zoom on the rail after reset release, because its start-up from 0 V would flatten the trim steps
    if math.isfinite(trace["release"]):
        settled = trace["vrail"][trace["time"] >= trace["release"]]
        margin = max(0.2 * np.ptp(settled), 0.005)
        rail.set_ylim(settled.min() - margin, settled.max() + margin)

    if math.isfinite(trace["done"]):
        final = trace["trim"][np.searchsorted(trace["time"], trace["done"])]
        title = f"Calibration, cal_done at {trace['done'] * 1e6:.3f} us with trim {final}"
    else:
        title = "Calibration, cal_done never rises"
    for axes in (code, rail):
        if math.isfinite(trace["release"]):
            axes.axvline(trace["release"] * 1e6, color="0.5", linestyle=":", linewidth=0.8)
        if math.isfinite(trace["done"]):
            axes.axvline(trace["done"] * 1e6, color="0.2", linestyle="--", linewidth=0.8)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
    if math.isfinite(trace["release"]):
        code.annotate("rst_n", (trace["release"] * 1e6, 60), fontsize=7, color="0.4", xytext=(3, 0),
                      textcoords="offset points")
    if math.isfinite(trace["done"]):
        code.annotate("cal_done", (trace["done"] * 1e6, 60), fontsize=7, color="0.2", xytext=(3, 0),
                      textcoords="offset points")
    code.set_title(title, fontsize=9)

    folder = trace["folder"]
    caption(figure, f"adc_tran, signoff sim, {netlist_source(folder)}, run {folder.name} "
                    f"at {trace['vdd']:g} V, {mismatch(folder)}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, png)


# ---------------------------------------------------------------------------
# Output spectrum (model bench)
# ---------------------------------------------------------------------------

def read_sine(folder):
    folder = pathlib.Path(folder)
    path, log = folder / "sine_codes.txt", folder / "model.log"
    if not path.is_file() or not log.is_file():
        raise MeasureError(f"{folder}: sine_codes.txt or model.log was not written")
    words = path.read_text().split()
    if len(words) != SINE_SAMPLES or not all(re.fullmatch(r"\d+", word) for word in words):
        raise MeasureError(f"{path}: expected {SINE_SAMPLES} whole codes, one a line")
    codes = np.array([int(word) for word in words])
    if codes.max() >= CODES:
        raise MeasureError(f"{path}: a code lies above {CODES - 1}")
    cycles = re.findall(r"(?m)^\s*sine_cycles\s*=\s*(\d+)\s*$", log.read_text())
    if len(cycles) != 1:
        raise MeasureError(f"{log}: expected one line 'sine_cycles = N'")
    return codes, int(cycles[0])


def plot_spectrum(run_folders, png):
    """One panel a run folder of the model bench, each with its corner's SNDR."""
    folders = [pathlib.Path(run_folders)] if isinstance(run_folders, (str, pathlib.Path)) else \
        [pathlib.Path(folder) for folder in run_folders]
    records = [(folder, *read_sine(folder)) for folder in folders]

    figure, panels = plt.subplots(len(records), 1, figsize=(SIZE[0], 1.2 + 1.6 * len(records)), sharex=True,
                                  squeeze=False)
    for axes, (folder, codes, cycles) in zip(panels[:, 0], records):
        sndr = spectrum.sndr_db(codes, cycles)
        bins, dbfs = spectrum.spectrum_dbfs(codes, CODES)
        axes.plot(bins / SINE_SAMPLES, np.where(np.isfinite(dbfs), dbfs, -200), color="tab:blue", linewidth=0.6)
        axes.set_xlim(0, 0.5)
        axes.set_ylim(-100, 5)
        axes.set_ylabel("dBFS", fontsize=8)
        axes.set_title(f"{folder.name}: {cycles} cycles in {SINE_SAMPLES} samples, SNDR {sndr:.2f} dB, "
                       f"ENOB {(sndr - 1.76) / 6.02:.2f}", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
    panels[-1, 0].set_xlabel("frequency / sample rate")
    first = records[0][0]
    source = netlist_source(first) if (first / "cells.spice").is_file() else "parameter runs not recorded"
    caption(figure, f"model bench, signoff sim --samples 0, runs {', '.join(folder.name for folder, *_ in records)}\n"
                    f"real-number model, parameters from {source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, png)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--array-dc", default=ROOT / "build" / "plots" / "array_dc",
                        help="--out folder of signoff sim array_dc at tt, ss_cold and ff_hot")
    parser.add_argument("--adc-tran", default=ROOT / "build" / "plots" / "adc_tran",
                        help="--out folder of signoff sim adc_tran")
    parser.add_argument("--adc-run", default="tt", help="run folder under spec/adc_tran (default tt)")
    parser.add_argument("--model", help="--out folder of signoff sim model, for the spectrum plot")
    parser.add_argument("--model-runs", default="tt,ss_cold,ff_hot",
                        help="run folders under spec/model, comma-separated (default tt,ss_cold,ff_hot)")
    parser.add_argument("--doc", default=ROOT / "doc", help="folder for the PNGs (default doc)")
    args = parser.parse_args()

    doc = pathlib.Path(args.doc)
    try:
        plot_transfer(args.array_dc, doc / "plot_transfer.png")
        plot_calibration(args.adc_tran, args.adc_run, doc / "plot_calibration.png")
        if args.model:
            plot_spectrum([run_folder(args.model, "model", run) for run in args.model_runs.split(",")],
                          doc / "plot_spectrum.png")
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
