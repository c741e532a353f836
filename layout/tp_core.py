# ==============================================================================
# tp_core.py  klayout.db drawing of the amplifier core
# ==============================================================================
import math
import sys
from pathlib import Path

import klayout.db as db

# ---- Device sizes ------------------------------------------------------------
# Sizes come from the cells' SPICE files, so a resized cell is drawn as it
# stands. MOS sizes are (w, l, nf), w the total width. Each MIM array is drawn
# as units of equal area, their count given here.
CELLS = Path(__file__).resolve().parent.parent / "cells"


def instances(cell):
    """Devices of a cell's file: name -> (nets, model, parameters)."""
    found = {}
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].startswith("x") and "=" in words[-1]:
            nets = [word for word in words[1:] if "=" not in word]
            values = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            found[words[0]] = (nets[:-1], nets[-1], values)
    return found


def mos(cell, name):
    values = instances(cell)[name][2]
    return values["w"], values["l"], int(values.get("nf", 1))


def mim_units(cell, name, units):
    values = instances(cell)[name][2]
    return values["w"], values["l"], units


OTA1_PAIR    = mos("tp_ota1", "xinp")
OTA1_TAIL    = mos("tp_ota1", "xtf")
OTA1_TAIL_CM = mos("tp_ota1", "xtc")
OTA1_NCASC   = mos("tp_ota1", "xcnp")
OTA1_PCASC   = mos("tp_ota1", "xcpp")
OTA1_LOAD    = mos("tp_ota1", "xlp")

OTA2_DRIVE   = mos("tp_ota2", "xdp")
OTA2_SINK    = mos("tp_ota2", "xlp")
OTA2_CC      = mim_units("tp_ota2", "xccp", 4)
OTA2_RC      = instances("tp_ota2")["xrcp"][2]["l"]

CMFB_CS      = mim_units("tp_cmfb", "xcsp", 4)
CMFB_CR      = mim_units("tp_cmfb", "xcrp", 1)
CMFB_SW_N    = mos("tp_cmfb", "xs2apn")
CMFB_SW_P    = mos("tp_cmfb", "xs2app")
CMFB_S1_N    = mos("tp_cmfb", "xs1bpn")
CMFB_S1_P    = mos("tp_cmfb", "xs1bpp")
CMFB_PRE_N   = mos("tp_cmfb", "xprsn")
CMFB_PRE_P   = mos("tp_cmfb", "xprsp")
CMFB_SENSE   = mos("tp_cmfb", "xms")
CMFB_CASC    = mos("tp_cmfb", "xmc")
CMFB_DIODE   = mos("tp_cmfb", "xmd")

CORE_TIE     = mos("tp_core", "xwkp")
CORE_WAKE_SW = mos("tp_core", "xwe")
CORE_REPLICA = mos("tp_core", "xwr")
CORE_DIODE   = mos("tp_core", "xwd")
CORE_RESET   = mos("tp_core", "xwo")
CORE_SINK    = mos("tp_core", "xwip")

# Bootstrapped switch: name, type, "drain gate source body", w, l, nf, and
# capacitors as top plate, bottom plate, w, l
BOOT = instances("tp_bootsw")
BOOT_MOS = [(name, model.split("__")[1][0], " ".join(nets), *mos("tp_bootsw", name))
            for name, (nets, model, _) in BOOT.items() if "fet" in model]
BOOT_CAPS = [(*nets, values["w"], values["l"]) for nets, model, values in BOOT.values() if "cap_mim" in model]

# ---- Layers ------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON = (93, 44), (94, 20), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, RPM, POLYRES = (89, 44), (86, 20), (66, 13)
LABEL_M2 = (69, 5)

# ---- Pitches -----------------------------------------------------------------
SD = 0.36          # source/drain column between gates
BAR = 0.5          # met1 bar pitch
SLOT = 0.6         # met2 riser pitch
TRACK = 0.8        # met3 track pitch
GAP = 2.0          # between items of a row, over the n-well spacing

CLOCKS = {"p1", "p1b", "p2", "p2b", "pre", "preb", "sw_en", "on"}
QUIET = {"sense", "vtcm"}
PAIRS = {"sump": "sumn", "inp_g": "inn_g", "n1p": "n1n", "n2p": "n2n", "o1p": "o1n", "mp": "mn",
         "drvp": "drvn", "outp": "outn", "ap": "an", "bp": "bn"}
PAIRS.update({n: p for p, n in PAIRS.items()})

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    square(cell, M1, x, y, 0.32)
    square(cell, M2, x, y, 0.32)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    rect(cell, M2, x - 0.16, y - 0.185, x + 0.16, y + 0.185)
    square(cell, M3, x, y, 0.5)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, M3, x, y, 0.5)
    square(cell, M4, x, y, 0.4)


class Item:
    """A drawn cell with the points where its nets leave upwards on met2."""

    def __init__(self, name=None, cell=None, pins=()):
        self.cell = cell or layout.create_cell(name)
        self.pins = list(pins)
        self.lift = 0.0

    def pin(self, x, y, net):
        self.pins.append((snap(x), snap(y), net))


# ---- Transistor groups -------------------------------------------------------
def array(kind, wf, length, cols, gates):
    return dict(kind=kind, wf=wf, l=length, cols=cols, gates=gates)


def device(kind, d, g, s, w, length, nf=1):
    """One multi-finger transistor, sources at both ends for even nf."""
    cols = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return array(kind, snap(w / nf), length, cols, [g] * nf)


def matched(kind, w, length, nf, a, b, pattern, dummy=None):
    """Two devices (d, g, s) in two-finger units laid out in the given A/B order.

    Units of one device share a source column. A dummy finger at each end has
    its gate and its outer column on the end column's net, so it drops out of
    the netlist as a shorted device."""
    wf = snap(w / nf)
    arrays, cols, gates = [], [], []
    for unit in pattern:
        d, g, s = a if unit == "A" else b
        if cols and cols[-1] != s:
            arrays.append(array(kind, wf, length, cols, gates))
            cols, gates = [], []
        cols += [s, d, s] if not cols else [d, s]
        gates += [g, g]
    arrays.append(array(kind, wf, length, cols, gates))
    if dummy:
        first, last = arrays[0], arrays[-1]
        first["cols"].insert(0, first["cols"][0])
        first["gates"].insert(0, first["cols"][0])
        last["cols"].append(last["cols"][-1])
        last["gates"].append(last["cols"][-1])
    return arrays


def abba(count):
    return "".join("ABBA"[i % 4] for i in range(count))


def bars(places, taken, fixed=None):
    """Met1 bars for the nets at places [(x, net)], packed onto as few levels
    as their spans allow. Each bar takes its riser at one of its own contacts
    that is clear of every riser already taken, or at the x given in fixed;
    met2 crosses the devices."""
    fixed = fixed or {}
    nets = {}
    for x, net in places:
        nets.setdefault(net, []).append(x)
    spans = {}
    for net, xs in nets.items():
        if net in fixed:
            riser = fixed[net]
            spans[net] = (min(xs + [riser]) - 0.16, max(xs + [riser]) + 0.16, riser)
            continue
        near = sorted(xs) + sorted((x + k * 0.05 * sign for x in xs for k in range(1, 80) for sign in (1, -1)),
                                   key=lambda c: min(abs(c - x) for x in xs))
        riser = snap(next(c for c in near if all(abs(c - t) >= SLOT for t in taken)))
        taken.append(riser)
        spans[net] = (min(xs + [riser]) - 0.16, max(xs + [riser]) + 0.16, riser)
    ends, level = [], {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi, _ = spans[net]
        k = next((k for k, end in enumerate(ends) if end + 0.3 <= lo), len(ends))
        ends[k:k + 1] = [hi]
        level[net] = k
    return spans, level, len(ends)


def group(name, kind, body, rows, join=False):
    """Rows of transistor arrays in one guard ring.

    S/D columns run down on li1 to met1 bars, one a net, and gates run up to
    bars above the row. Each bar rises on met2 from one of its contacts.

    With join, kind and body are given for each row (an array's own body key
    starts a well of its own), and every bar of a net takes the riser of its
    first bar, so the net is wired inside the group and leaves it once, from
    its top bar. NMOS rows then get a p-tap strip below, PMOS wells an n-tap
    strip at each end, and no ring is drawn."""
    item = Item(name)
    cell = item.cell
    kinds = kind if join else [kind] * len(rows)
    bodies = body if join else [body] * len(rows)
    taken, y, right, joined = [], 0.0, 0.0, {}
    for kind, body, row in zip(kinds, bodies, rows):
        y_start = y
        # columns and gate contacts, along x
        x, cols, spots, runs = 0.0, [], [], []
        for k, a in enumerate(row):
            # a PMOS on another body starts a well of its own, 1.27 um from the last
            if k and a.get("body", body) != row[k - 1].get("body", body):
                x += 3.2
            pitch = a["l"] + SD
            nf = len(a["gates"])
            a["x"] = x
            a["x1"] = x + SD + nf * pitch
            cols += [(x + SD / 2 + j * pitch, net) for j, net in enumerate(a["cols"])]
            i = 0
            while i < nf:
                j = i
                while j + 1 < nf and a["gates"][j + 1] == a["gates"][i]:
                    j += 1
                gx0 = x + SD + i * pitch
                gx1 = x + SD + j * pitch + a["l"]
                mid = (gx0 + gx1) / 2
                runs.append((a, gx0, gx1, mid))
                some = [mid] if gx1 - gx0 < 2.5 else [gx0 + 0.2 + k * 2.0 for k in range(int((gx1 - gx0 - 0.4) / 2.0) + 1)]
                spots += [(cx, a["gates"][i]) for cx in some]
                i = j + 1
            x = a["x1"] + 0.45
        x_end = x - 0.45
        right = max(right, x_end)

        # bar levels
        fixed = {net: places[0][0] for net, places in joined.items()}
        low, low_level, nb = bars(cols, taken, fixed)
        if join:
            fixed.update((net, riser) for net, (_, _, riser) in low.items())
        high, high_level, nt = bars(spots, taken, fixed)
        low_y = {net: y + 0.25 + (nb - 1 - k) * BAR for net, k in low_level.items()}
        wmax = max(a["wf"] for a in row)
        y0 = y + nb * BAR + 0.35
        gate_y = y0 + wmax + 0.3 + 0.35 + 0.45
        high_y = {net: gate_y + k * BAR for net, k in high_level.items()}

        # diffusion, S/D contacts and gates
        for a in row:
            rect(cell, DIFF, a["x"], y0, a["x1"], y0 + a["wf"])
            count = max(1, int((a["wf"] - 0.12 + 0.17) / 0.34))
            c0 = y0 + a["wf"] / 2 - (count * 0.34 - 0.17) / 2
            li_top = c0 + (count - 1) * 0.34 + 0.17 + 0.08
            pitch = a["l"] + SD
            for j, net in enumerate(a["cols"]):
                cx = a["x"] + SD / 2 + j * pitch
                for n in range(count):
                    rect(cell, LICON, cx - 0.085, c0 + n * 0.34, cx + 0.085, c0 + n * 0.34 + 0.17)
                rect(cell, LI, cx - 0.085, low_y[net] - 0.085, cx + 0.085, li_top)
                square(cell, MCON, cx, low_y[net], 0.17)
            yt = y0 + a["wf"] + 0.3
            for i in range(len(a["gates"])):
                gx = a["x"] + SD + i * pitch
                rect(cell, POLY, gx, y0 - 0.13, gx + a["l"], yt + 0.35)
            rect(cell, NPC, a["x"], yt - 0.01, a["x1"], yt + 0.36)
        for a, gx0, gx1, mid in runs:
            yt = y0 + a["wf"] + 0.3
            half = max((gx1 - gx0) / 2, 0.135)
            rect(cell, POLY, mid - half, yt, mid + half, yt + 0.35)
        for cx, net in spots:
            a = next(a for a in row if a["x"] <= cx <= a["x1"])
            yt = y0 + a["wf"] + 0.3
            square(cell, LICON, cx, yt + 0.175, 0.17)
            rect(cell, LI, cx - 0.085, yt + 0.01, cx + 0.085, high_y[net] + 0.085)
            square(cell, MCON, cx, high_y[net], 0.17)
        segments = []
        for a in row:
            if segments and segments[-1][0] == a.get("body", body) and segments[-1][2] + 0.45 == a["x"]:
                segments[-1][2:] = [a["x1"], max(segments[-1][3], a["wf"])]
            else:
                segments.append([a.get("body", body), a["x"], a["x1"], a["wf"]])
        for _, x1, x2, _ in segments:
            rect(cell, NSDM if kind == "n" else PSDM, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + wmax + 0.125)

        # bars and their risers
        for spans, bar_y in ((low, low_y), (high, high_y)):
            for net, (lo, hi, riser) in spans.items():
                rect(cell, M1, lo, bar_y[net] - 0.16, hi, bar_y[net] + 0.16)
                via1(cell, riser, bar_y[net])
                if join:
                    joined.setdefault(net, []).append((riser, bar_y[net]))
                else:
                    item.pin(riser, bar_y[net], net)
        y = gate_y + nt * BAR + 0.2
        if join and kind == "n":
            # a p-tap strip under the row, so the PMOS row can follow closely
            x_body, yc = joined[body][0][0], y_start - 0.695
            x1, x2 = snap(min(taken + [0.0]) - 0.6), x_end + 0.6
            rect(cell, TAP, x1, yc - 0.205, x2, yc + 0.205)
            rect(cell, LI, x1 + 0.06, yc - 0.145, x2 - 0.06, yc + 0.145)
            rect(cell, PSDM, x1 - 0.125, yc - 0.33, x2 + 0.125, yc + 0.33)
            for k in range(int((x2 - x1 - 1.2) / 0.5) + 1):
                square(cell, LICON, x1 + 0.6 + k * 0.5, yc, 0.17)
            square(cell, MCON, x_body, yc, 0.17)
            via1(cell, x_body, yc)
            joined[body].append((x_body, yc))
            y += 0.3
        elif join:
            # Each well covers its diffusion and an n-tap strip at each end
            # only, because a well on the boosted top plate loads it with
            # 0.12 fF/um2. The strips are tied across the diffusion band on
            # met1, which is clear of bars there.
            for well, x1, x2, w in segments:
                x_body, y_band = joined[well][0][0], snap(y0 + w / 2)
                count = max(1, int((w - 0.12 + 0.17) / 0.34))
                c0 = y0 + w / 2 - (count * 0.34 - 0.17) / 2
                for tx, edge in ((x1 - 0.655, x1 - 0.125), (x2 + 0.655, x2 + 0.125)):
                    rect(cell, TAP, tx - 0.205, y0, tx + 0.205, y0 + w)
                    rect(cell, NSDM, edge, y0 - 0.125, tx + (0.33 if tx > edge else -0.33), y0 + w + 0.125)
                    for n in range(count):
                        rect(cell, LICON, tx - 0.085, c0 + n * 0.34, tx + 0.085, c0 + n * 0.34 + 0.17)
                    rect(cell, LI, tx - 0.125, c0 - 0.08, tx + 0.125, c0 + (count - 1) * 0.34 + 0.25)
                    square(cell, MCON, tx, y_band, 0.17)
                    rect(cell, M1, min(tx, x_body) - 0.16, y_band - 0.16, max(tx, x_body) + 0.16, y_band + 0.16)
                via1(cell, x_body, y_band)
                joined[well].append((x_body, y_band))
                rect(cell, NWELL, x1 - 1.16, y0 - 0.3, x2 + 1.16, y0 + w + 0.3)
            y += 2.3
    if join:
        for net, places in joined.items():
            x, y_top = places[0][0], max(py for _, py in places)
            rect(cell, M2, x - 0.16, min(py for _, py in places), x + 0.16, y_top)
            item.pin(x, y_top, net)
        return item
    left = min(taken + [0.0]) - 0.3
    ring(item, kind, body, left - 1.5, -0.9, right + 0.9, y + 0.6, left - 0.9)
    return item


def ring(item, kind, body, x1, y1, x2, y2, pin_x):
    """Tap ring: p+ in the substrate round NMOS, n+ in the well round PMOS."""
    cell = item.cell
    w = 0.41
    for a, b, c, d in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        rect(cell, TAP, a, b, c, d)
        rect(cell, LI, a + 0.06, b + 0.06, c - 0.06, d - 0.06)
        rect(cell, PSDM if kind == "n" else NSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        horizontal = d - b < c - a
        n = int((((c - a) if horizontal else (d - b)) - 1.2) / 0.5) + 1
        for k in range(n):
            px = a + 0.6 + k * 0.5 if horizontal else (a + c) / 2
            py = (b + d) / 2 if horizontal else b + 0.6 + k * 0.5
            square(cell, LICON, px, py, 0.17)
    yc = y2 - w / 2
    square(cell, MCON, pin_x, yc, 0.17)
    via1(cell, pin_x, yc)
    item.pin(pin_x, yc, body)
    if kind == "p":
        rect(cell, NWELL, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


# ---- Passive devices ---------------------------------------------------------
def mim(name, top, bottom, w, length):
    """One MIM unit: met3 bottom plate, met4 top plate over capm."""
    item = Item(name)
    cell = item.cell
    rect(cell, CAPM, 0, 0, w, length)
    rect(cell, M3, -0.2, -0.2, w + 0.2, length + 0.2)
    rect(cell, M4, 0.195, 0.195, w - 0.195, length - 0.195)
    nx = max(1, int((w - 0.8 + 0.2) / 0.4))
    ny = max(1, int((length - 0.8 + 0.2) / 0.4))
    ox = snap((w - (nx - 1) * 0.4) / 2)
    oy = snap((length - (ny - 1) * 0.4) / 2)
    for i in range(nx):
        for j in range(ny):
            square(cell, VIA3, ox + i * 0.4, oy + j * 0.4, 0.2)
    # bottom plate tab up to a via2, top plate up to a met3 landing
    rect(cell, M3, -0.2, length, 0.4, length + 0.8)
    via2(cell, 0.1, length + 0.5)
    item.pin(0.1, length + 0.5, bottom)
    tx = max(w - 0.4, 0.6)
    rect(cell, M4, tx - 0.2, length - 0.6, tx + 0.2, length + 2.2)
    via3(cell, tx, length + 2.0)
    via2(cell, tx, length + 2.0)
    item.pin(tx, length + 2.0, top)
    return item


def mim_array(name, top, bottom, size):
    w, length, units = size
    side = snap(math.sqrt(w * length / units))
    return [mim(f"{name}_{k}", top, bottom, side, side) for k in range(units)]


def res_high_po(name, a, b, length):
    """res_high_po_1p41 with the kit generator's contact heads; end a at the top."""
    item = Item(name)
    cell = item.cell
    half = length / 2
    head = 2.08
    rect(cell, POLY, -0.705, -half - head, 0.705, half + head)
    rect(cell, POLYRES, -0.705, -half, 0.705, half)
    rect(cell, RPM, -0.905, -half - head - 0.2, 0.905, half + head + 0.2)
    rect(cell, PSDM, -0.815, -half - head - 0.11, 0.815, half + head + 0.11)
    rect(cell, NPC, -0.8, -half - head - 0.095, 0.8, half + head + 0.095)
    for sign in (1, -1):
        for cx in (-0.355, 0.355):
            rect(cell, LICON, cx - 0.095, sign * half, cx + 0.095, sign * (half + 2.0))
        rect(cell, LI, -0.705, sign * (half - 0.08), 0.705, sign * (half + head))
        for k in range(6):
            for cx in (-0.54, -0.18, 0.18, 0.54):
                square(cell, MCON, cx, sign * (half + 0.095 + k * 0.36), 0.17)
        rect(cell, M1, -0.655, sign * (half - 0.055), 0.655, sign * (half + head - 0.03))
    via1(cell, 0.3, half + head - 0.4)
    item.pin(0.3, half + head - 0.4, a)
    rect(cell, M1, -1.6, -half - head + 0.03, 0, -half - head + 0.35)
    via1(cell, -1.44, -half - head + 0.19)
    item.pin(-1.44, -half - head + 0.19, b)
    return item


# ---- Rows and channels -------------------------------------------------------
def pack(entries):
    """Channel levels for entries (nets, lo, hi, guarded), left edge first."""
    ends, levels = [], {}
    for nets, lo, hi, guarded in sorted(entries, key=lambda entry: entry[1]):
        need = len(nets) * (1 + guarded) + guarded
        k = 0
        while any(k + i < len(ends) and ends[k + i] + 0.9 > lo for i in range(need)):
            k += 1
        ends += [-1e9] * (k + need - len(ends))
        ends[k:k + need] = [hi] * need
        levels.update((net, k + guarded + i * (1 + guarded)) for i, net in enumerate(nets))
    return levels, len(ends)


def instance(child, nets):
    """A placed block as an item of its parent, its ports renamed."""
    mapping = dict(zip(child.ports, nets.split()))
    return Item(cell=child.cell, pins=[(x, y, mapping[net]) for x, y, net in child.pins])


def block(name, rows, ports):
    """Rows of items, each with a channel of met3 tracks above it, one a net,
    fed by straight met2 risers. A net that spans rows, or a port below the
    top row, climbs a met2 trunk right of every row. Ports leave at the top."""
    top = Item(name)
    top.ports = ports.split()
    cell = top.cell
    found = [[(x, y, net) for item in items for x, y, net in item.pins] for items in rows]
    where = {}
    for r, pins in enumerate(found):
        for _, _, net in pins:
            where.setdefault(net, set()).add(r)
    last = len(rows) - 1
    trunked = [net for net, seen in where.items() if len(seen) > 1 or net in top.ports and last not in seen]

    # rows and their channels
    pins, track, y, width = [], {}, 0.0, 0.0
    for r, items in enumerate(rows):
        x, placed = 0.0, []
        for item in items:
            box = item.cell.dbbox()
            dx, dy = snap(x - box.left), snap(y - box.bottom + item.lift)
            cell.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(dx, dy)))
            placed += [(snap(px + dx), snap(py + dy), net) for px, py, net in item.pins]
            x += box.width() + GAP
        width = max(width, x)
        row_top = max([py for _, py, _ in placed] + [y + item.lift + item.cell.dbbox().height() for item in items])
        counts = {}
        for _, _, net in placed:
            counts[net] = counts.get(net, 0) + 1
        here = [net for net in counts if counts[net] > 1 or net in trunked]
        spans = {net: [px for px, _, n in placed if n == net] for net in here}
        # pairs with an empty level between and round them, clocks on top
        level = 0
        for clocks in (False, True):
            entries, done = [], set()
            for net in (n for n in here if (n in CLOCKS) == clocks and n not in done):
                nets = (net, PAIRS[net]) if PAIRS.get(net) in here else (net,)
                done.update(nets)
                xs = [x for n in nets for x in spans[n]]
                hi = 1e9 if any(n in trunked for n in nets) else max(xs)
                entries.append((nets, min(xs), hi, len(nets) > 1 or net in QUIET))
            levels, count = pack(entries)
            for net, k in levels.items():
                track[r, net] = row_top + 1.8 + (level + k) * TRACK
            level += count + (1 if count and not clocks else 0)
        pins += [(px, py, net, r) for px, py, net in placed]
        y = row_top + 1.8 + level * TRACK + 1.6
    ceiling = y - 1.2
    xs = [p[0] for p in pins]
    assert len(xs) == len(set(xs)), f"{name}: two risers share an x"
    trunk_x, slot = {}, 0
    for net in trunked:
        trunk_x[net] = width + slot * SLOT
        slot += 2

    # risers, tracks and trunks
    for net in where:
        own = [p for p in pins if p[2] == net]
        levels = []
        for r in sorted(where[net]):
            mine = sorted(p[0] for p in own if p[3] == r)
            if (r, net) not in track:
                continue
            ty = track[r, net]
            levels.append(ty)
            xs = mine + ([trunk_x[net]] if net in trunk_x else [])
            rect(cell, M3, xs[0] - 0.25, ty - 0.25, xs[-1] + 0.25, ty + 0.25)
            for px, py, _, _ in (p for p in own if p[3] == r):
                rect(cell, M2, px - 0.16, py, px + 0.16, ty)
                via2(cell, px, ty)
            if net in trunk_x:
                via2(cell, trunk_x[net], ty)
        if net in trunk_x:
            tx = trunk_x[net]
            rect(cell, M2, tx - 0.16, levels[0], tx + 0.16, ceiling if net in top.ports else levels[-1])
            if net in top.ports:
                top.pin(tx, ceiling, net)
        elif net in top.ports:
            px, py, _, _ = max(own)
            rect(cell, M2, px - 0.16, py, px + 0.16, ceiling)
            top.pin(px, ceiling, net)
    missing = [port for port in top.ports if port not in where]
    for k, port in enumerate(missing):
        px = width + (slot + k) * SLOT
        rect(cell, M2, px - 0.16, ceiling - 1.0, px + 0.16, ceiling)
        top.pin(px, ceiling, port)
    return top


# ---- Bootstrapped switch -----------------------------------------------------
# One joined group: the NMOS row under the PMOS row of the same gates, in
# signal order from the control logic and the delay chain, next to its MIM
# loads, to the switch devices, whose PMOS share a well on the top plate. The
# delay loads are about 2 fF, so the delay nets must stay short too. The other
# items are lifted to the channel, which keeps their risers short.
BOOT_NMOS = ("xi1n xi2n xg1n xg2n xd1n xd1m xd2n xd2m xa1n xa2n xi3n xe1n xe2n xf1n xf2n "
             "xbn xq1 xq2 xbin xwc xwd xgd xgc xxn2 xxn1")
BOOT_PMOS = ("xi1p xi2p xg1p xg2p xd1p xd1q xd2p xd2q xa2p xa1p xi3p xe1p xe2p xf1p xf2p xwu xgu "
             "xqp xw xtc xtg xxp")


def tp_bootsw():
    mos = {name: (nets.split(), w, length, nf) for name, _, nets, w, length, nf in BOOT_MOS}
    caps = {top: (top, bottom, w, length) for top, bottom, w, length in BOOT_CAPS}

    def row(kind, names):
        arrays = [device(kind, *mos[name][0][:3], *mos[name][1:]) for name in names.split()]
        for name, a in zip(names.split(), arrays):
            a["body"] = mos[name][0][3]
        return arrays

    core = group("bootsw_core", ["n", "p"], ["vss", "vdd"], [row("n", BOOT_NMOS), row("p", BOOT_PMOS)], join=True)
    small = {top: mim(f"bootsw_c{top}", *caps[top]) for top in caps}
    main = group("bootsw_main", "n", "vss", [row("n", "xmain")])
    height = core.cell.dbbox().height()
    for item in (small["n1"], small["n2"], small["on"], main, small["top"]):
        item.lift = snap(height - item.cell.dbbox().height())
    order = [small["n1"], small["n2"], core, small["on"], main, small["top"]]
    return block("tp_bootsw", [order], "vdd vss in out on")


# ---- First stage -------------------------------------------------------------
def tp_ota1():
    w, length, nf = OTA1_PAIR
    units = nf // 2
    inp, inn = ("n1p", "inp_g", "tail"), ("n1n", "inn_g", "tail")
    pair = group("ota1_pair", "n", "vssa", [
        matched("n", w, length, nf, inp, inn, abba(units), dummy=True),
        matched("n", w, length, nf, inn, inp, abba(units), dummy=True)])
    tail = group("ota1_tail", "n", "vssa", [[
        device("n", "tail", "vbn", "vssa", *OTA1_TAIL),
        device("n", "tail", "vtcm", "vssa", *OTA1_TAIL_CM)]])
    w, length, nf = OTA1_NCASC
    ncasc = group("ota1_ncasc", "n", "vssa", [matched(
        "n", w, length, nf, ("o1p", "vbcn", "n1p"), ("o1n", "vbcn", "n1n"), abba(nf), dummy=True)])
    w, length, nf = OTA1_PCASC
    pcasc = group("ota1_pcasc", "p", "vdda", [matched(
        "p", w, length, nf, ("o1p", "vbcp", "n2p"), ("o1n", "vbcp", "n2n"), abba(nf), dummy=True)])
    w, length, nf = OTA1_LOAD
    load = group("ota1_load", "p", "vdda", [matched(
        "p", w, length, nf, ("n2p", "vbp", "vdda"), ("n2n", "vbp", "vdda"), abba(nf), dummy=True)])
    return block("tp_ota1", [[tail, pair, ncasc, pcasc, load]],
                 "vdda vssa inp_g inn_g o1p o1n vbn vtcm vbcn vbcp vbp")


# ---- Output stages -----------------------------------------------------------
def tp_ota2():
    items = []
    for side, o1, out, m in (("p", "o1p", "outp", "mp"), ("n", "o1n", "outn", "mn")):
        half = [res_high_po(f"ota2_rc{side}", m, out, OTA2_RC)]
        half += mim_array(f"ota2_cc{side}", o1, m, OTA2_CC)
        half.append(group(f"ota2_sink{side}", "n", "vssa", [[device("n", out, "vbn2", "vssa", *OTA2_SINK)]]))
        half.append(group(f"ota2_drive{side}", "p", "vdda", [[device("p", out, o1, "vdda", *OTA2_DRIVE)]]))
        items += half if side == "p" else half[::-1]
    return block("tp_ota2", [items], "vdda vssa o1p o1n outp outn vbn2")


# ---- Common-mode feedback ----------------------------------------------------
def tp_cmfb(bootsw):
    # The refresh plates sit beside their own switches and the sense node
    # stays in one row, so none of them climbs a trunk.
    def switch(nets):
        return instance(bootsw, "vdda vssa " + nets)

    def gate(name, plate, on, onb, n_size, p_size):
        return [group(name + "n", "n", "vssa", [[device("n", plate, on, "vbcm", *n_size)]]),
                group(name + "p", "p", "vdda", [[device("p", plate, onb, "vbcm", *p_size)]])]

    pairs = [("ap", "outp"), ("bp", "sense"), ("an", "outn"), ("bn", "sense")]
    row = []
    row += gate("cmfb_pre", "sense", "pre", "preb", CMFB_PRE_N, CMFB_PRE_P)
    row += mim_array("cmfb_crp", "ap", "bp", CMFB_CR)
    row += [switch("vcm ap p1")]
    row += gate("cmfb_s1b", "bp", "p1", "p1b", CMFB_S1_N, CMFB_S1_P)
    row += mim_array("cmfb_csp", "outp", "sense", CMFB_CS)
    row += [group("cmfb_s2n", "n", "vssa", [[device("n", a, "p2", b, *CMFB_SW_N) for a, b in pairs]])]
    row += [group("cmfb_s2p", "p", "vdda", [[device("p", a, "p2b", b, *CMFB_SW_P) for a, b in pairs]])]
    row += [group("cmfb_sense", "p", "vdda", [[
        device("p", "msd", "sense", "vdda", *CMFB_SENSE),
        device("p", "vtcm", "vbcp", "msd", *CMFB_CASC)]])]
    row += [group("cmfb_diode", "n", "vssa", [[device("n", "vtcm", "vtcm", "vssa", *CMFB_DIODE)]])]
    row += mim_array("cmfb_csn", "outn", "sense", CMFB_CS)
    row += mim_array("cmfb_crn", "an", "bn", CMFB_CR)
    row += [switch("vcm an p1")]
    row += gate("cmfb_s1n", "bn", "p1", "p1b", CMFB_S1_N, CMFB_S1_P)
    return block("tp_cmfb", [row, [switch("vcm outp pre"), switch("vcm outn pre")]],
                 "vdda vssa outp outn vcm vbcm vtcm p1 p1b p2 p2b pre preb vbcp")


# ---- Core --------------------------------------------------------------------
def tp_core():
    bootsw = tp_bootsw()
    ota1 = tp_ota1()
    ota2 = tp_ota2()
    cmfb = tp_cmfb(bootsw)
    wake = group("core_wake", "p", "vdda", [[
        device("p", "drvp", "sw_late", "o1p", *CORE_TIE),
        device("p", "we", "sw_late", "vdda", *CORE_WAKE_SW),
        device("p", "wg", "vbp", "we", *CORE_REPLICA),
        device("p", "drvn", "sw_late", "o1n", *CORE_TIE)]])
    sink = group("core_sink", "n", "vssa", [[
        device("n", "o1p", "wg", "vssa", *CORE_SINK),
        device("n", "wg", "wg", "vssa", *CORE_DIODE),
        device("n", "wg", "sw_late", "vssa", *CORE_RESET),
        device("n", "o1n", "wg", "vssa", *CORE_SINK)]])

    # tie release
    parts = instances("tp_core")
    gates = [("sw_enb", "sw_en", "xdi1"), ("sw_nor", "sw_enb", "xdn2"),
             ("sw_norb", "sw_nor", "xdi2"), ("sw_late", "sw_norb", "xdi3")]
    release_n = group("core_release_n", "n", "vssa", [
        [device("n", d, g, "vssa", *mos("tp_core", name + "n")) for d, g, name in gates]
        + [device("n", "sw_nor", "sw_slowb", "vssa", *mos("tp_core", "xdn1n"))]])
    release_p = group("core_release_p", "p", "vdda", [
        [device("p", d, g, "vdda", *mos("tp_core", name + "p")) for d, g, name in gates if name != "xdn2"]
        + [device("p", "sw_norm", "sw_slowb", "vdda", *mos("tp_core", "xdn1p")),
           device("p", "sw_nor", "sw_enb", "sw_norm", *mos("tp_core", "xdn2p"))]])
    release = [release_n, release_p,
               res_high_po("core_release_r", *parts["xdr"][0][:2], parts["xdr"][2]["l"]),
               mim("core_release_c", *parts["xdc"][0], parts["xdc"][2]["w"], parts["xdc"][2]["l"])]

    # The first stage has the top row to itself but for the tie release at its
    # right end, so the summing nodes leave straight up and run beside no clock
    # or output track. The output stages take a row of their own below it,
    # which keeps the core near square.
    items = [[
        instance(cmfb, "vdda vssa outp outn vcm vbcm vtcm p1 p1b p2 p2b pre preb vbcp"),
        instance(bootsw, "vdda vssa outp outn p1"),
    ], [
        instance(ota2, "vdda vssa o1p o1n drvp drvn vbn2"),
        wake,
        sink,
    ], [
        instance(bootsw, "vdda vssa o1p o1n p1"),
        instance(ota1, "vdda vssa sumn sump o1p o1n vbn vtcm vbcn vbcp vbp"),
        *release,
    ]]
    return block("tp_core", items, "vdda vssa sump sumn outp outn drvp drvn vbn vbcn vbcp vbp vbn2 "
                 "vbcm vcm p1 p1b p2 p2b pre preb sw_en")


# ---- Main --------------------------------------------------------------------
# A second argument draws one sub-block alone, to check it by itself.
TOPS = {
    "tp_core":   tp_core,
    "tp_bootsw": tp_bootsw,
    "tp_ota1":   tp_ota1,
    "tp_ota2":   tp_ota2,
    "tp_cmfb":   lambda: tp_cmfb(tp_bootsw()),
}

if __name__ == "__main__":
    top = TOPS[sys.argv[2] if len(sys.argv) > 2 else "tp_core"]()
    for x, y, net in top.pins:
        top.cell.shapes(layout.layer(*LABEL_M2)).insert(db.DText(net, db.DTrans(x, y - 0.2)))
    top.cell.write(sys.argv[1])
