#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_table.py  Table of the crossing-corner runs
# ---------------------------------------------------------------------------
"""Print the figures of ``make crossings`` as a reStructuredText list-table.

Reads the one-line summaries that ``signoff sim`` printed into
build/crossings/<bench>.<corner>.txt and the outcome of each run from
build/crossings/outcomes.txt. A run with no summary line, or a figure that a
run did not print, is shown as "no figure" and makes the script exit with 1.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
CORNERS = ["sf_cold", "sf_hot", "fs_cold", "fs_hot", "ff_hot_low", "ss_cold_rc_low", "ff_hot_rc_high", "ss_hot"]

# (bench, figure, label, format)
FIGURES = [
    ("th_tran", "tau_071_ns", "Track time constant at 0.71 V (ns, th_tran, limit 0.8)", "{:.2f}"),
    ("unit_dc", "vrail_trim", "Rail that puts T_16 on 0.55 V, ideal rail (V, unit_dc)", "{:.3f}"),
    ("array_dc", "found_code", "Found trim code (array_dc, 2 to 61)", "{:.0f}"),
    ("array_dc", "dnl_lsb", "DNL at the found code (LSB, array_dc, limit 0.9)", "{:.2f}"),
    ("array_dc", "missing_codes", "Missing codes (array_dc, limit 0)", "{:.0f}"),
    ("array_dc", "inl_lsb", "INL at the found code (LSB, array_dc)", "{:.2f}"),
    ("array_dc", "endpoint_lsb_mv", "Endpoint LSB (mV, array_dc)", "{:.1f}"),
    ("regulator_dc", "error_mv", "Rail error, worst of codes 0, 32, 63 (mV, regulator_dc, limit 4)", "{:.1f}"),
    ("regulator_dc", "load_regulation_mv", "Load regulation, worst code (mV, regulator_dc, limit 1)", "{:.2f}"),
    ("regulator_ac", "phase_margin_deg", "Phase margin, least (deg, regulator_ac, limit 45)", "{:.1f}"),
    ("regulator_ac", "gate_margin_mv", "Gate margin (mV, regulator_ac, limit 100)", "{:.0f}"),
    ("regulator_ac", "loop_gain_db", "DC loop gain, least (dB, regulator_ac, limit 52)", "{:.1f}"),
    ("regulator_startup", "settle_ns", "Start-up time (ns, regulator_startup, limit 1000)", "{:.0f}"),
    ("regulator_startup", "level_error_mv", "Start-up level error (mV, regulator_startup, limit 4)", "{:.1f}"),
    ("logic_tran", "failures", "Failed checks (logic_tran, limit 0)", "{:.0f}"),
    ("logic_tran", "trim_code", "Search result, target 41 (logic_tran)", "{:.0f}"),
    ("logic_tran", "enc_delay_ns", "Encoder delay after the clock edge (ns, logic_tran)", "{:.2f}"),
]

# Figures whose worst is the least; the rest are worst at the largest
LEAST = {"phase_margin_deg", "gate_margin_mv", "loop_gain_db", "found_code"}


def summary(bench, corner):
    """Values of each figure over a run's summary lines, or None without one."""
    # A bench with a parameter sweep prints one line a value, "bench corner trim=0: ..."
    path = RUNS / f"{bench}.{corner}.txt"
    if not path.exists():
        return None
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}( [^:]*)?: (.*)$")
    figures = {}
    found = False
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        found = True
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                figures.setdefault(name, []).append(float(value))
            except ValueError:
                pass
    if not found:
        return None
    for name, value in logged(bench, corner, figures).items():
        figures[name] = [value]
    return figures


def logged(bench, corner, known):
    """Figures that the summary line left out, from the run's own log."""
    # signoff shortens a long summary line, so the rest is read from the log
    figures = {}
    folder = RUNS / "runs" / f"{bench}.{corner}" / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if match and match.group(1) not in known:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return figures


def outcomes():
    """Outcome of each run (met, missed or failed), keyed by bench.corner."""
    result = {}
    path = RUNS / "outcomes.txt"
    if path.exists():
        for line in path.read_text().splitlines():
            parts = line.split()
            if len(parts) >= 2:
                result[parts[0]] = parts[1]
    return result


def main():
    missing = 0
    runs = outcomes()
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40" + " 9" * len(CORNERS), ""]
    lines.append("   * - Figure (bench)")
    lines += [f"     - {corner}" for corner in CORNERS]
    benches = sorted({bench for bench, *_ in FIGURES})
    read = {(bench, corner): summary(bench, corner) for bench in benches for corner in CORNERS}
    for bench, name, label, fmt in FIGURES:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            figures = read[bench, corner]
            if figures is None or name not in figures:
                missing += 1
                lines.append("     - no figure")
            else:
                values = figures[name]
                value = min(values) if name in LEAST else max(values)
                if name == "phase_margin_deg" and value < -180:
                    # the pass device is in dropout and the loop has no crossover
                    lines.append("     - no loop")
                else:
                    lines.append("     - " + fmt.format(value))
    lines.append("   * - Outcome of the runs (met / missed / failed)")
    for corner in CORNERS:
        states = [runs.get(f"{bench}.{corner}", "failed") for bench in benches]
        lines.append(f"     - {states.count('met')} / {states.count('missed')} / {states.count('failed')}")
    print("\n".join(lines))
    if missing:
        print(f"error: {missing} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
