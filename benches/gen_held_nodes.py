#!/usr/bin/env python3
# ==============================================================================
# gen_held_nodes.py  types out the held circuit's nodesets
# ==============================================================================
"""Writes benches/held_nodes.inc, a start pull for every net of the stage in
benches/held.inc (tp_bias, tp_core and tp_sc, with every level below them),
and the same nets as a control list. Run it again whenever a cell gains or
loses a net.

A pull is a resistor from the net to a node of its own that carries only a
nodeset, so it acts while the nodesets do and carries no current once they
are released. ngspice drops unused models only from a deck without .if, and
the kit's unused models do not parse, so the pulls are switched by their
resistance (held_r) instead. signoff renames the nets inside a drawn cell
(xcore.xota1.tail becomes xcore.xota1_tail), so the one list serves both
views. Nets driven by a source of the bench are left out."""
import re
import sys
from pathlib import Path

import cell_reader


# Top-level instances of held.inc, as (name, cell, connections), read from
# held.inc itself so that a port added there reaches the pulls.
HELD = re.sub(r"\n\+", " ", Path(__file__).with_name("held.inc").read_text())
STAGE = [(words[0], words[-1], " ".join(words[1:-1]))
         for words in (line.split(";")[0].split() for line in HELD.splitlines())
         if words and words[0] in ("xbias", "xcore", "xsc")]
DRIVEN = {"0", "vdda", "vssa", "lowp", "bias_pd", "dlat"} | {f"dec_{side}{k}" for side in ("up", "dn") for k in range(4)}
PER_LINE = 4

# Start values of the transient's own operating point. These pulls stay at
# 1 ohm, the others are 1 Tohm until a held .op.
START = {"outp": 0.9, "outn": 0.9, "drvp": 0.9, "drvn": 0.9, "sump": 1, "sumn": 1,
         "xcore.o1p": 0.8, "xcore.o1n": 0.8, "xcore.xota2.mp": 0.9, "xcore.xota2.mn": 0.9,
         "xcore.xota1.n1p": 0.4, "xcore.xota1.n1n": 0.4, "xcore.xota1.n2p": 1.45,
         "xcore.xota1.n2n": 1.45, "xcore.xota1.tail": 0.23, "xcore.xcmfb.sense": 0.68,
         "xcore.vtcm": 0.73}


def subcircuits():
    found = {}
    for cell, (ports, elements) in cell_reader.subcircuits().items():
        found[cell] = ([port.lower() for port in ports],
                       [(name.lower(), [net.lower() for net in nets], model.lower() if model else None)
                        for name, nets, model, _ in elements])
    return found


def walk(cells, cell, path, nets, found):
    ports, elements = cells[cell]
    for name, connections, child in elements:
        flat = []
        for net in connections:
            if net not in nets:
                nets[net] = f"{path}.{net}"
                found.append(nets[net])
            flat.append(nets[net])
        if child in cells:
            walk(cells, child, f"{path}.{name}", dict(zip(cells[child][0], flat)), found)


cells = subcircuits()
nodes = []
for name, cell, connections in STAGE:
    for net in connections.split():
        if net not in DRIVEN:
            nodes.append(net)
    walk(cells, cell, name, dict(zip(cells[cell][0], connections.split())), nodes)
nodes = list(dict.fromkeys(nodes))

missing = set(START) - set(nodes)
if missing:
    sys.exit(f"gen_held_nodes: start values for unknown nets {sorted(missing)}")

lines = ["* ==============================================================================",
         "* held_nodes.inc  start pulls of the held circuit, generated",
         "* ==============================================================================",
         "* Written by gen_held_nodes.py from the cells; edit that script, not this file.",
         "", ".param held_r = 1T"]
params = [f"hn{k + 1} = {START.get(node, 0)}" for k, node in enumerate(nodes)]
lines += [".param " + "  ".join(params[k:k + 8]) for k in range(0, len(params), 8)]
lines += [""]
width = max(len(node) for node in nodes)
lines += [f"Rns{k + 1:<4} {node:<{width}}  ns{k + 1:<4} {1 if node in START else '{held_r}'} noisy=0"
          for k, node in enumerate(nodes)]
lines += [""]
sets = [f"v(ns{k + 1})={{hn{k + 1}}}" for k in range(len(nodes))]
lines += [".nodeset " + " ".join(sets[k:k + 6]) for k in range(0, len(sets), 6)]
lines += ["", ".control", "set held_nodes = ( " + " ".join(nodes[:PER_LINE])]
lines += ["+ " + " ".join(nodes[k:k + PER_LINE]) for k in range(PER_LINE, len(nodes), PER_LINE)]
lines[-1] += " )"
lines += [".endc"]
Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("held_nodes.inc")).write_text("\n".join(lines) + "\n")
