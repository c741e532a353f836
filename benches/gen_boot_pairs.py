#!/usr/bin/env python3
# ==============================================================================
# gen_boot_pairs.py  terminal pairs of every bootstrapped switch
# ==============================================================================
"""Writes boot_pairs.inc, every tp_bootsw instance below xdut (towpath_mdac),
and boot_unit_pairs.inc, the one switch x1 of bootsw_unit.sp, into the
folder given (benches/ by default). Both hand meas/stress.inc the same table
of the switch's transistor terminal pairs, as indices into a node list that
each instance fills with its own nets. Run it again whenever a cell gains or
loses a switch, or tp_bootsw a device.

A drawn cell is simulated as its flat extracted netlist, where the net x1.n
of the schematic is named x1_n, and signoff renames no probe below xdut. Each
probed net inside a drawn cell gets a 0 V source to its other name, so the
probes hold in both views. ngspice has no vector for node 0, so ground is
probed through a 0 V source too."""
import sys
import tomllib
from pathlib import Path

import cell_reader

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "towpath.toml").read_text())
DRAWN = {cell["name"] for cell in CONFIG.get("cell", []) if cell.get("layout")}
GROUND = "boot_ground"

# pair kinds: 2 is the main switch's gate to a terminal, 1 any other pair
# across a channel or gate, 0 a pair to the body
MAIN = "xmain"
CHANNEL = (("d", "g"), ("g", "s"), ("d", "s"))
BODY = (("g", "b"), ("d", "b"), ("s", "b"))


# ---- One switch --------------------------------------------------------------
def switch_table(cells):
    """Node names of tp_bootsw (ports first) and its pairs as
    (label, index, index, kind), one a node pair, the highest kind kept."""
    ports, elements = cells["tp_bootsw"]
    devices = [(name.lower(), dict(zip("dgsb", nets))) for name, nets, model, _ in elements
               if model and "fet" in model.lower()]
    nodes = list(ports)
    for _, terminals in devices:
        for net in terminals.values():
            if net not in nodes:
                nodes.append(net)
    pairs = {}
    for name, terminals in devices:
        for group, kind in ((CHANNEL, 1), (BODY, 0)):
            for first, second in group:
                a, b = nodes.index(terminals[first]), nodes.index(terminals[second])
                if a == b:
                    continue
                if name == MAIN and "g" in (first, second) and "b" not in (first, second):
                    kind_here = 2
                else:
                    kind_here = kind
                key = (min(a, b), max(a, b))
                if key not in pairs or pairs[key][3] < kind_here:
                    pairs[key] = (f"{name}_{first}{second}", a, b, kind_here)
    return nodes, list(pairs.values())


# ---- Instances in the stage --------------------------------------------------
def walk(cells, cell, path, nets, found, drawn):
    _, elements = cells[cell]
    for name, connections, child, params in elements:
        if not child or name[0].lower() != "x" or params:
            continue
        name, child = name.lower(), child.lower()
        flat = [nets.get(net, f"{path}.{net}") for net in connections]
        if child in DRAWN:
            drawn.append(f"{path}.{name}.")
        if child == "tp_bootsw":
            found.append((f"{path}.{name}", dict(zip(cells[child][0], flat))))
        elif child in cells:
            walk(cells, child, f"{path}.{name}", dict(zip(cells[child][0], flat)), found, drawn)


def write(path, title, switches, drawn, nodes, pairs):
    def net(prefix, ports, node):
        found = ports.get(node, f"{prefix}.{node}")
        return GROUND if found == "0" else found

    lists = [[net(prefix, ports, node) for node in nodes] for prefix, ports in switches]
    probes = list(dict.fromkeys(node for names in lists for node in names))
    renamed = [(node, cell + node[len(cell):].replace(".", "_")) for node in probes for cell in drawn
               if node.startswith(cell) and "." in node[len(cell):]]
    lines = ["* " + "=" * 78,
             f"* {path.name}  {title}",
             "* " + "=" * 78,
             "* Written by gen_boot_pairs.py from the cells; edit that script, not this file.",
             "* Include it ahead of the deck's analyses, so that the .save cards hold."]
    if GROUND in probes:
        lines.append(f"vboot_ground {GROUND} 0 0")
    lines += [".save " + " ".join(f"v({node})" for node in probes[k:k + 6]) for k in range(0, len(probes), 6)]
    if renamed:
        lines += ["", "* ---- names in the extracted view ----"]
        lines += [f"valias{k} {flat} {node} 0" for k, (node, flat) in enumerate(renamed)]
    lines += ["", ".control", "* ---- pairs of one switch, as indices into its node list ----"]
    lines.append("set boot_pair_names = ( " + " ".join(label for label, _, _, _ in pairs) + " )")
    for vector, column in (("boot_pair_a", 1), ("boot_pair_b", 2), ("boot_pair_kind", 3)):
        lines.append(f"compose {vector} values " + " ".join(str(pair[column]) for pair in pairs))
    lines += ["", "* ---- nodes of each switch, in the order above ----",
              "set boot_switches = ( " + " ".join(prefix for prefix, _ in switches) + " )",
              "set boot_nodes = ( )"]
    lines += ["set boot_nodes = ( $boot_nodes " + " ".join(names) + " )" for names in lists]
    lines += [f"let boot_n = {len(switches)}", f"let boot_width = {len(nodes)}", ".endc"]
    path.write_text("\n".join(lines) + "\n")


cells = {name: (ports, [(element, nets, model and model.lower(), params) for element, nets, model, params
                        in elements]) for name, (ports, elements) in cell_reader.subcircuits().items()}
nodes, pairs = switch_table(cells)
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
folder.mkdir(parents=True, exist_ok=True)

# the stage's ports as dut.inc wires them
dut = (ROOT / "benches" / "dut.inc").read_text().replace("\n+", " ")
words = next(line.split() for line in dut.splitlines() if line.lower().startswith("xdut "))
stage, drawn = [], []
walk(cells, "towpath_mdac", "xdut", dict(zip(cells["towpath_mdac"][0], words[1:-1])), stage, drawn)
write(folder / "boot_pairs.inc", "terminal pairs of every bootstrapped switch, generated",
      stage, drawn, nodes, pairs)

unit_ports = cells["tp_bootsw"][0]
write(folder / "boot_unit_pairs.inc", "terminal pairs of bootsw_unit's switch, generated",
      [("x1", {port: port for port in unit_ports})], [], nodes, pairs)
