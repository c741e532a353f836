# ==============================================================================
# cell_reader.py  subcircuits of cells/, read for the bench generators
# ==============================================================================
"""One reader of the cells' SPICE files for gen_boot_pairs.py and
gen_held_nodes.py. Continuation lines are joined and comments after ';'
dropped."""
import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def subcircuits():
    """name -> (ports, elements), each element (name, nets, model, params),
    with instance parameters split off; r, c and l keep their first two
    words as nets and no model."""
    found = {}
    for path in sorted(CELLS.glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
            elements = []
            for line in body.split("\n"):
                words = line.split(";")[0].split()
                if not words or words[0][0] in "*.":
                    continue
                plain = [word for word in words if "=" not in word]
                params = len(plain) < len(words)
                kind = words[0][0].lower()
                if kind == "x":
                    elements.append((words[0], plain[1:-1], plain[-1], params))
                elif kind in "rcl":
                    elements.append((words[0], plain[1:3], None, params))
            found[name.lower()] = (ports.split(), elements)
    return found
