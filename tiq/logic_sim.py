# ----------------------------------------------------------------------------
# logic_sim.py  Icarus runs of the trim search around the model
# ----------------------------------------------------------------------------
"""Runs the model bench on the RTL and its reset test on the gate netlist, and prints the figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_VERILOG = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = ["model/tiq_adc_model.sv", "model/tiq_cal_model_tb.sv"]
TOP = "tiq_cal_model_tb"
FIGURES = ("failures", "unknown_outputs")
TIME_LIMIT = 300


class LogicSimError(RuntimeError):
    """A step failed or its log does not give the figures."""


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------

def read_figures(log):
    """{name: count} for each name in FIGURES, printed exactly once as 'name = N'."""
    result = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^\s*{name}\b.*$", log)
        if len(lines) != 1:
            raise LogicSimError(f"'{name}' is printed {len(lines)} times, expected once")
        match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
        if not match:
            raise LogicSimError(f"'{lines[0].strip()}' does not read as '{name} = N'")
        result[name] = int(match.group(1))
    return result


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def run(step, command, folder, env=None):
    """Runs one tool from the project's root, keeps its log in the folder and returns the log."""
    log_path = folder / f"{step}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicSimError(f"{step} did not finish within {TIME_LIMIT} s") from None
    except OSError as error:
        raise LogicSimError(f"{step} could not start ({error})") from None
    log = done.stdout + done.stderr
    log_path.write_text(f"$ {' '.join(map(str, command))}\n{log}")
    if done.returncode != 0:
        raise LogicSimError(f"{step} exited with {done.returncode}, see {log_path}")
    return log


def simulate(folder):
    # RTL bench
    rtl = folder / "rtl.vvp"
    run("compile_rtl", ["iverilog", "-g2012", "-s", TOP, "-o", rtl, "rtl/tiq_cal.sv", *BENCH], folder)
    rtl_figures = read_figures(run("sim_rtl", ["vvp", "-n", rtl], folder))

    # Gate netlist, synthesised here from the present RTL
    synth = folder / "synth"
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    env = os.environ | {"OUT_DIR": str(synth), "TMPDIR": str(scratch), "PDK_ROOT": PDK_ROOT}
    run("synth", ["yosys", "-q", "-l", folder / "synth_yosys.log", "-c", "tools/synth_tiq_cal.tcl"], folder, env)

    # Reset test on the gates
    gate = folder / "gate.vvp"
    run("compile_gate", ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", TOP, "-o", gate,
                         KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", synth / "tiq_cal.v", *BENCH],
        folder)
    gate_figures = read_figures(run("sim_gate", ["vvp", "-n", gate, "+reset_only"], folder))

    return {name: rtl_figures[name] + gate_figures[name] for name in FIGURES}


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("error: logic_sim needs SIGNOFF_DIR")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = simulate(folder)
    except LogicSimError as error:
        print(f"error: logic_sim: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
