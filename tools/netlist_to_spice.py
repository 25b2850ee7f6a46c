#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netlist_to_spice.py  Yosys JSON netlist to a SPICE subcircuit
# ---------------------------------------------------------------------------
"""Write one module of a Yosys JSON netlist of sky130_fd_sc_hd cells as a
SPICE subcircuit.

Instance pins follow the kit's own .subckt lines. The subcircuit ports follow
--ports, where a bus bit trim[3] is written trim3 and vdd, vss are the supplies.
"""

import argparse
import json
import os
import re
import sys
from collections import Counter

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CELL_PREFIX = "sky130_fd_sc_hd__"


def kit_cells(path):
    """Pin order and transistor count of every kit cell."""
    pins, devices = {}, {}
    name = None
    with open(path) as spice:
        for line in spice:
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                name = words[1]
                pins[name] = words[2:]
                devices[name] = 0
            elif key == ".ends":
                name = None
            elif name and key.startswith("x") and "sky130_fd_pr__" in line:
                devices[name] += 1
    return pins, devices


def safe(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module, supplies):
    """One name per net bit: port bits first, then public wires."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                sys.exit(f"port {port} is tied to a constant")
            name = safe(port) if len(bits) == 1 else f"{safe(port)}{index + offset}"
            if bit in names:
                sys.exit(f"ports {names[bit]} and {name} share one net")
            names[bit] = name

    used = set(names.values()) | set(supplies)
    for wire, info in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if info["hide_name"]:
                name = f"n{bit}"
            else:
                name = safe(wire) if len(bits) == 1 else f"{safe(wire)}{index + info.get('offset', 0)}"
            while name in used:
                name += "_"
            names[bit] = name
            used.add(name)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, space separated")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--source", default="", help="what the netlist was made from, for the banner")
    parser.add_argument("--title", default="gate-level netlist", help="banner description")
    parser.add_argument("--wire", action="append", default=[], metavar="NET=CAP",
                        help="estimated wire load to vss on a net, repeatable")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    pins, devices = kit_cells(args.kit)

    ports = args.ports.split()
    supplies = [port for port in ports if port in ("vdd", "vss")]
    names = net_names(module, supplies)

    # Port order
    port_bits = {name for bit, name in names.items()
                 if any(bit in info["bits"] for info in module["ports"].values())}
    missing = port_bits - set(ports)
    unknown = set(ports) - port_bits - {"vdd", "vss"}
    if missing or unknown or sorted(supplies) != ["vdd", "vss"]:
        sys.exit(f"--ports does not match the module: missing {sorted(missing)}, unknown {sorted(unknown)}")

    # Instances
    lines = []
    cell_count = Counter()
    transistors = 0
    gates = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"{cell_name}: {kind} is not a kit cell")
        if "CLK" in cell["connections"] and "Q" in cell["connections"]:
            instance = "xff_" + names[cell["connections"]["Q"][0]]
        else:
            gates += 1
            instance = f"xg{gates}"
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                nodes.append(f"nc_{instance}_{pin.lower()}")
            elif len(bits) != 1 or isinstance(bits[0], str):
                sys.exit(f"{cell_name}.{pin}: constant or bus connection {bits}")
            else:
                nodes.append(names[bits[0]])
        extra = set(cell["connections"]) - set(pins[kind])
        if extra:
            sys.exit(f"{cell_name}: pins {sorted(extra)} are not in the kit's {kind}")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
        cell_count[kind] += 1
        transistors += devices[kind]

    # Wire estimates
    wires = []
    for entry in args.wire:
        net, _, cap = entry.partition("=")
        if net not in names.values():
            sys.exit(f"--wire {entry}: no net {net}")
        wires.append(f"cw_{net} {net} vss {cap}  $ wire estimate")

    # Output
    name = os.path.basename(args.output)
    rule = "* " + "-" * 75
    source = f" from {args.source}" if args.source else ""
    with open(args.output, "w") as out:
        out.write(f"{rule}\n* {name}  {args.title}\n{rule}\n")
        out.write(f"* Generated by tools/netlist_to_spice.py{source}. Do not edit.\n")
        out.write(f"* {sum(cell_count.values())} cells, {transistors} transistors.\n\n")
        out.write(f".subckt {args.top} {' '.join(ports)}\n")
        out.write("\n".join(lines))
        if wires:
            out.write("\n\n" + "\n".join(wires))
        out.write("\n.ends\n")

    print(f"{args.output}: {sum(cell_count.values())} cells, {transistors} transistors")
    for kind, count in sorted(cell_count.items()):
        print(f"  {count:3d}  {kind[len(CELL_PREFIX):]}")


if __name__ == "__main__":
    main()
