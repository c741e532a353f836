#!/usr/bin/env python3
# ==============================================================================
# gen_boot_pairs.py  types out the bootstrapped switches' gate-terminal pairs
# ==============================================================================
"""Writes benches/boot_pairs.inc, the control lines that hand every
tp_bootsw instance below xdut (towpath_mdac) to meas/stress.inc as a gate and
terminal pair. Run it again whenever a cell gains or loses a switch."""
import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def subcircuits():
    found = {}
    for path in sorted(CELLS.glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
            instances = []
            for line in body.split("\n"):
                words = line.split(";")[0].split()
                if words and words[0][0].lower() == "x" and "=" not in words[-1]:
                    instances.append((words[0].lower(), words[1:-1], words[-1].lower()))
            found[name.lower()] = (ports.split(), instances)
    return found


def walk(cells, cell, path, nets, pairs):
    ports, instances = cells[cell]
    for name, connections, child in instances:
        flat = [nets.get(net, f"{path}.{net}") for net in connections]
        if child == "tp_bootsw":
            inner = dict(zip(cells[child][0], flat))
            pairs += [(f"{path}.{name}.gate", inner["in"]), (f"{path}.{name}.gate", inner["out"])]
        elif child in cells:
            walk(cells, child, f"{path}.{name}", dict(zip(cells[child][0], flat)), pairs)


cells = subcircuits()
top_ports = cells["towpath_mdac"][0]
pairs = []
walk(cells, "towpath_mdac", "xdut", {port: port for port in top_ports}, pairs)
lines = ["* ==============================================================================",
         "* boot_pairs.inc  gate-terminal pairs of every bootstrapped switch, generated",
         "* ==============================================================================",
         "* Written by gen_boot_pairs.py from the cells; edit that script, not this file.",
         "* Include it ahead of the deck's analyses, so that the .save cards hold."]
nodes = list(dict.fromkeys(node for pair in pairs for node in pair))
lines += [".save " + " ".join(f"v({node})" for node in nodes[k:k + 4]) for k in range(0, len(nodes), 4)]
lines += [".control"]
lines += [f"let boot_g{k} = v({gate})\nlet boot_t{k} = v({terminal})" for k, (gate, terminal) in enumerate(pairs)]
lines += [f"let boot_n = {len(pairs)}", ".endc"]
Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("boot_pairs.inc")).write_text("\n".join(lines) + "\n")
