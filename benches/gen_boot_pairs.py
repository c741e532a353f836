#!/usr/bin/env python3
# ==============================================================================
# gen_boot_pairs.py  types out the bootstrapped switches' gate-terminal pairs
# ==============================================================================
"""Writes benches/boot_pairs.inc, the control lines that hand every
tp_bootsw instance below xdut (towpath_mdac) to meas/stress.inc as a gate and
terminal pair. Run it again whenever a cell gains or loses a switch.

A drawn cell is simulated as its flat extracted netlist, where the net x1.n
of the schematic is named x1_n, and signoff renames no probe below xdut. Each
probed net inside a drawn cell gets a 0 V source to its other name, so the
probes hold in both views."""
import sys
import tomllib
from pathlib import Path

import cell_reader

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "towpath.toml").read_text())
DRAWN = {cell["name"] for cell in CONFIG.get("cell", []) if cell.get("layout")}


def subcircuits():
    """Instances of the cells' own subcircuits: those written with no parameters."""
    return {cell: (ports, [(name.lower(), nets, model.lower()) for name, nets, model, params in elements
                           if model and name[0].lower() == "x" and not params])
            for cell, (ports, elements) in cell_reader.subcircuits().items()}


def walk(cells, cell, path, nets, pairs, drawn):
    ports, instances = cells[cell]
    for name, connections, child in instances:
        flat = [nets.get(net, f"{path}.{net}") for net in connections]
        if child in DRAWN:
            drawn.append(f"{path}.{name}.")
        if child == "tp_bootsw":
            inner = dict(zip(cells[child][0], flat))
            pairs += [(f"{path}.{name}.gate", inner["in"]), (f"{path}.{name}.gate", inner["out"])]
        elif child in cells:
            walk(cells, child, f"{path}.{name}", dict(zip(cells[child][0], flat)), pairs, drawn)


cells = subcircuits()
top_ports = cells["towpath_mdac"][0]
pairs, drawn = [], []
walk(cells, "towpath_mdac", "xdut", {port: port for port in top_ports}, pairs, drawn)
lines = ["* ==============================================================================",
         "* boot_pairs.inc  gate-terminal pairs of every bootstrapped switch, generated",
         "* ==============================================================================",
         "* Written by gen_boot_pairs.py from the cells; edit that script, not this file.",
         "* Include it ahead of the deck's analyses, so that the .save cards hold."]
nodes = list(dict.fromkeys(node for pair in pairs for node in pair))
lines += [".save " + " ".join(f"v({node})" for node in nodes[k:k + 4]) for k in range(0, len(nodes), 4)]
renamed = [(node, cell + node[len(cell):].replace(".", "_")) for node in nodes for cell in drawn
           if node.startswith(cell) and "." in node[len(cell):]]
lines += ["", "* ---- names in the extracted view ----"]
lines += [f"valias{k} {flat} {node} 0" for k, (node, flat) in enumerate(renamed)]
lines += ["", ".control"]
lines += [f"let boot_g{k} = v({gate})\nlet boot_t{k} = v({terminal})" for k, (gate, terminal) in enumerate(pairs)]
lines += [f"let boot_n = {len(pairs)}", ".endc"]
Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("boot_pairs.inc")).write_text("\n".join(lines) + "\n")
