#!/usr/bin/env python3
# ==============================================================================
# gen_held_nodes.py  types out the held circuit's pins
# ==============================================================================
"""Writes benches/held_nodes.inc, a pin on every net of the stage in
benches/held.inc (tp_bias, tp_core and tp_sc, with every level below them),
the same nets as a control list, and start pulls for the transient's own
operating point. Run it again whenever a cell gains or loses a net.

A pin is a resistor, a source and an inductor from the net to ground. In a
transient the resistor is 1e15 ohm and the inductor 1 nH, so the pin carries
femtoamperes. The inductor goes to ground, because a node between the
resistor and the inductor held the transient's first .op for minutes. For a
held .op, benches/held_start.inc sets each source to the net's transient
voltage, the resistor to 1 ohm and the inductor to 1 GH. At DC every net then
sits at its transient value, and from 1 kHz up each pin is over 6 Tohm and
noiseless, so .ac and .noise linearise the stage at the transient's state. ngspice drops unused models only from a deck without .if, and the kit's
unused models do not parse, so the pins are switched by their values (held_r,
held_l) instead. signoff renames the nets inside a drawn cell
(xcore.xota1.tail becomes xcore.xota1_tail), so the one list serves both
views. Nets driven by a source of the bench are left out.

A start pull is a 1 ohm resistor from a net to a node of its own that carries
only a nodeset, so it sets where the transient's first operating point starts
and carries no current once the nodesets are released."""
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

# Start values of the transient's own operating point.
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
         "* held_nodes.inc  pins and start pulls of the held circuit, generated",
         "* ==============================================================================",
         "* Written by gen_held_nodes.py from the cells; edit that script, not this file.",
         "", ".param held_r = 1e15  held_l = 1n"]
params = [f"hn{k + 1} = 0" for k in range(len(nodes))]
lines += [".param " + "  ".join(params[k:k + 8]) for k in range(0, len(params), 8)]
width = max(len(node) for node in nodes)
lines += ["", "* ---- Pins ---------------------------------------------------------------------"]
for k, node in enumerate(nodes):
    lines += [f"Rnp{k + 1:<4} {node:<{width}}  np{k + 1}a  {{held_r}} noisy=0",
              f"Vnp{k + 1:<4} np{k + 1}a  np{k + 1}b  {{hn{k + 1}}}",
              f"Lnp{k + 1:<4} np{k + 1}b  0  {{held_l}}"]
starts = [node for node in nodes if node in START]
lines += ["", "* ---- Start pulls of the transient's operating point ---------------------------"]
lines += [f"Rns{k + 1:<4} {node:<{width}}  ns{k + 1:<4} 1 noisy=0" for k, node in enumerate(starts)]
sets = [f"v(ns{k + 1})={START[node]}" for k, node in enumerate(starts)]
lines += [".nodeset " + " ".join(sets[k:k + 6]) for k in range(0, len(sets), 6)]
lines += ["", ".control", "set held_nodes = ( " + " ".join(nodes[:PER_LINE])]
lines += ["+ " + " ".join(nodes[k:k + PER_LINE]) for k in range(PER_LINE, len(nodes), PER_LINE)]
lines[-1] += " )"
lines += [".endc"]
Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("held_nodes.inc")).write_text("\n".join(lines) + "\n")
