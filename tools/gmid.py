#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of the regulator's devices at the corners
# ---------------------------------------------------------------------------
"""gm/ID, ID/W, gm/gds and VGS of the regulator's devices at the sign-off corners.

PMOS figures are magnitudes. Tables go to build/gmid/.
"""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/combined/sky130.lib.spice")

# Sign-off corners
CORNERS = {
    "tt":      ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot":  ("ff", 125),
}

# Devices, channel lengths and test width
DEVICES = {
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0], 4.0),
    "pfet_01v8":     ("p", [0.15, 0.35, 0.5, 1.0], 4.0),
    "pfet_01v8_hvt": ("p", [0.15, 0.35, 0.5, 1.0], 4.0),
    "nfet_01v8":     ("n", [0.15, 0.5, 1.0, 2.0], 4.0),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0], 4.0),
}

GM_ID_TARGETS = [5, 8, 10, 12, 15, 18, 22]


def deck_text(process, temp, vds, vsb, out_dir):
    """One deck per corner: every device and length on a shared VGS sweep."""
    lines = [f"gm/ID sweep {process} {temp} C",
             f".lib {PDK_LIB} {process}",
             f".temp {temp}",
             ".option gmin=1e-15",
             "vgs gn 0 dc 0",
             "egp gp 0 gn 0 -1",
             f"vdn dn 0 dc {vds}",
             f"vdp dp 0 dc {-vds}",
             f"vbn bn 0 dc {-vsb}",
             f"vbp bp 0 dc {vsb}"]
    saves = []
    for name, (kind, lengths, width) in DEVICES.items():
        for index, length in enumerate(lengths):
            tag = f"{name}_{index}"
            area = 0.29 * width
            perim = 2 * (width + 0.29)
            if kind == "n":
                nodes = "dn gn 0 bn"
            else:
                nodes = "dp gp 0 bp"
            lines.append(f"x{tag} {nodes} sky130_fd_pr__{name} w={width} l={length} "
                         f"ad={area:.4f} as={area:.4f} pd={perim:.4f} ps={perim:.4f}")
            inner = f"m.x{tag}.msky130_fd_pr__{name}"
            saves += [f"@{inner}[id]", f"@{inner}[gm]", f"@{inner}[gds]"]
    lines.append(".save " + " ".join(saves))
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("dc vgs 0 1.8 0.005")
    for name, (kind, lengths, width) in DEVICES.items():
        for index, _ in enumerate(lengths):
            tag = f"{name}_{index}"
            inner = f"m.x{tag}.msky130_fd_pr__{name}"
            path = os.path.join(out_dir, f"raw_{tag}.txt")
            lines.append(f"wrdata {path} @{inner}[id] @{inner}[gm] @{inner}[gds]")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def interpolate_at(gm_id, column, target):
    """Value of column where gm/ID last falls through target on the rising VGS sweep."""
    for k in range(len(gm_id) - 1, 0, -1):
        a, b = gm_id[k - 1], gm_id[k]
        if a >= target >= b and a != b:
            share = (a - target) / (a - b)
            return column[k - 1] + share * (column[k] - column[k - 1])
    return float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vds", type=float, default=0.6, help="|VDS| in V")
    parser.add_argument("--vsb", type=float, default=0.0, help="|VSB| in V")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    for corner in args.corners:
        process, temp = CORNERS[corner]
        with tempfile.TemporaryDirectory() as work:
            deck = os.path.join(work, "gmid.sp")
            with open(deck, "w") as handle:
                handle.write(deck_text(process, temp, args.vds, args.vsb, work))
            run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
            if run.returncode != 0:
                sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
                sys.exit(f"ngspice failed at {corner}")

            print(f"\n{corner}  |VDS| = {args.vds} V  |VSB| = {args.vsb} V")
            print(f"{'device':16s} {'L':>5s} {'gm/ID':>6s} {'|VGS|':>7s} {'ID/W uA/um':>11s} {'gm/gds':>7s}")
            for name, (kind, lengths, width) in DEVICES.items():
                for index, length in enumerate(lengths):
                    tag = f"{name}_{index}"
                    data = np.loadtxt(os.path.join(work, f"raw_{tag}.txt"))
                    vgs = data[:, 0]
                    current = np.abs(data[:, 1])
                    gm = np.abs(data[:, 2])
                    gds = np.abs(data[:, 3])
                    keep = current > 1e-12
                    vgs, current, gm, gds = vgs[keep], current[keep], gm[keep], gds[keep]
                    gm_id = gm / current
                    id_w = current / width
                    gain = gm / np.maximum(gds, 1e-15)
                    table = np.column_stack([vgs, id_w * 1e6, gm_id, gain])
                    csv = os.path.join(args.out, f"{corner}_{name}_l{length}.csv")
                    np.savetxt(csv, table, delimiter=",", fmt="%.6g",
                               header="vgs_v,id_per_w_ua_um,gm_id_per_v,gm_gds", comments="")
                    for target in GM_ID_TARGETS:
                        v = interpolate_at(gm_id, vgs, target)
                        j = interpolate_at(gm_id, id_w * 1e6, target)
                        g = interpolate_at(gm_id, gain, target)
                        print(f"{name:16s} {length:5.2f} {target:6.1f} {v:7.3f} {j:11.4g} {g:7.1f}")


if __name__ == "__main__":
    main()
