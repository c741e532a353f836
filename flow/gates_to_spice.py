#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py  Yosys JSON gate netlist to a SPICE subcircuit
# ============================================================================
"""Write a Yosys gate netlist of sky130_fd_sc_hd cells as one .subckt.

Pins come from the kit's cell SPICE, so every instance follows the kit's
own pin order. The kit cells themselves are not copied into the output.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}


def read_cell_pins(spice_path, wanted):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                if fields[1] in wanted:
                    pins[fields[1]] = fields[2:]
    missing = sorted(set(wanted) - set(pins))
    if missing:
        sys.exit(f"cells missing from {spice_path}: {' '.join(missing)}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def net_names(module):
    names = {}
    ranked = sorted(module["netnames"].items(),
                    key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, info in ranked:
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = name if len(info["bits"]) == 1 else f"{name}_{index}"
            names[bit] = spice_name(label) if not info.get("hide_name") else f"n{bit}"
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("cell_spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="required port order")
    parser.add_argument("--banner", default="", help="file name and description")
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        module = json.load(handle)["modules"][args.top]

    ports = list(module["ports"])
    required = args.ports.split()
    if ports != required:
        sys.exit(f"port order {' '.join(ports)} differs from {' '.join(required)}")

    names = net_names(module)
    for port in ports:
        for bit in module["ports"][port]["bits"]:
            if names.get(bit) != port:
                sys.exit(f"port {port} shares its net with {names.get(bit)}")

    cells = module["cells"]
    pins = read_cell_pins(args.cell_spice, {cell["type"] for cell in cells.values()})

    lines = []
    for cell_name in sorted(cells, key=lambda name: spice_name(name)):
        cell = cells[cell_name]
        nodes = []
        for pin in pins[cell["type"]]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                nodes.append(f"nc_{spice_name(cell_name)}_{pin.lower()}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"{cell_name}.{pin} is tied to constant {bit}: map it to a tie cell")
            nodes.append(names[bit])
        lines.append(f"X{spice_name(cell_name)} {' '.join(nodes)} {cell['type']}")

    rule = "* " + "=" * 76
    out = [rule, f"* {args.banner}", rule] if args.banner else []
    out.append(f".subckt {args.top} {' '.join(ports)} vddd vssd")
    out.extend(lines)
    out.append(".ends")
    print("\n".join(out))


if __name__ == "__main__":
    main()
