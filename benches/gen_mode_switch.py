#!/usr/bin/env python3
# ==============================================================================
# gen_mode_switch.py  types out the mode_switch deck
# ==============================================================================
"""Writes benches/mode_switch.sp: the stage taken from full mode to low-power
mode and back, each clock change ordered as the datasheet's usage rule asks."""
import sys
from pathlib import Path

EDGE = 0.2  # ns

# ---- Clock edges (ns) ----------------------------------------------------------
# mode is sampled at the first rising edge after it moves and reaches the bias
# at the second, where ready drops. The clock runs at 5 MHz from the fall after
# the first of those edges on entering low-power mode, and until the second on
# leaving it.
rises, falls = [], []
for k in range(10):              # 20 MHz: wake, then conversions from 250 ns
    rises.append(50.0 * k)
    falls.append(50.0 * k + 25)
for k in range(9):               # 5 MHz: low current from 575 ns
    rises.append(575.0 + 200 * k)
for k in range(8):
    falls.append(675.0 + 200 * k)
for k in range(7):               # 20 MHz once ready has dropped at 2175 ns
    falls.append(2200.0 + 50 * k)
    rises.append(2225.0 + 50 * k)
rises.sort()
falls.sort()
t_mode_up, t_mode_down, t_stop = 425.0, 1875.0, 2535.0

# ---- Conversions taken with ready high --------------------------------------------
starts = [250.0, 300, 350, 400, 450, 1175, 1375, 1575, 1775, 1975, 2325, 2375, 2425, 2475]
patterns = [(0.2, {}, 0.8), (-0.2, {}, -0.8), (0.4, {0: 1}, 0.8), (-0.4, {0: -1}, -0.8)]


def pwl(points):
    text, line, last = [], [], -1.0
    for time, value in points:
        if time <= last:
            continue
        last = time
        line.append(f"{time:.1f}n {value if isinstance(value, str) else format(value, 'g')}")
        if len(line) == 4:
            text.append(" ".join(line))
            line = []
    if line:
        text.append(" ".join(line))
    return "pwl(" + "\n+ ".join(text) + ")"


def steps(changes, start):
    points, level = [(0.0, start)], start
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    return points


clock = sorted([(t, 0) for t in rises] + [(t, 1) for t in falls])
clock_points = [(0.0, 0.0)]
for time, falling in clock:
    before, after = ("{vdd}", 0) if falling else (0, "{vdd}")
    clock_points += [(time, before), (time + EDGE, after)]

inputs, decisions, ideal = [], {(cap, sign): [] for cap in range(4) for sign in (1, -1)}, []
for j, start in enumerate(starts):
    vin, caps, residue = patterns[j % 4]
    previous_fall = max(f for f in falls if f < start)
    inputs.append((previous_fall + 2, vin))
    fall = min(f for f in falls if f > start)
    for (cap, sign), changes in decisions.items():
        changes.append((fall + 0.5, "{vdd}" if caps.get(cap) == sign else 0))
    ideal.append(residue)

inp = steps([(t, round(0.9 + v / 2, 4)) for t, v in inputs], 0.9)
inn = steps([(t, round(0.9 - v / 2, 4)) for t, v in inputs], 0.9)
mode = steps([(t_mode_up, "{vdd}"), (t_mode_down, 0)], 0)

lines = [
    "mode_switch  Towpath-MDAC mode changes with their clock changes",
    "* ==============================================================================",
    "* mode_switch.sp  full to low-power mode and back, written by gen_mode_switch.py",
    "* ==============================================================================",
    "* Generated file: edit gen_mode_switch.py and run it again.",
    ".param iref_scale = 1",
    ".param vdd = 1.8",
    ".include stage.inc",
    ".option klu",
    "",
    ".include supplies.inc",
    "",
    "vclk_s clk_s 0 " + pwl(clock_points),
    "rclk   clk_s clk 50",
    "vpd_s  pd_s  0 pwl(0 {vdd} 75n {vdd} 75.2n 0)",
    "rpd    pd_s  pd 50",
    "vmode_s mode_s 0 " + pwl(mode),
    "rmode  mode_s mode 50",
    "vinp_s inp_s 0 " + pwl(inp),
    "vinn_s inn_s 0 " + pwl(inn),
    "rinp   inp_s inp 50",
    "rinn   inn_s inn 50",
]
for (cap, sign), changes in decisions.items():
    name = f"{'up' if sign > 0 else 'dn'}{cap}"
    lines.append(f"v{name}_s {name}_s 0 " + pwl(steps(changes, 0)))
    lines.append(f"r{name} {name}_s {name} 50")
lines += [
    "",
    ".include dut.inc",
    "",
    ".csparam vhalf = {vdd/2}",
    "",
    ".control",
    "save v(outp) v(outn) v(ready) v(xdut.p2)",
    f"tran 0.1n {t_stop:g}n 0 1n",
    f"let tsample = vector({len(starts)})",
    "let switch_k = 0",
    f"while switch_k < {len(starts)}",
    "  let switch_n = switch_k + 1",
    "  unlet switch_rise",
    "  unlet switch_fall",
    "  unlet switch_ready",
    "  meas tran switch_rise when v(xdut.p2)=$&vhalf rise=$&switch_n",
    "  meas tran switch_fall when v(xdut.p2)=$&vhalf fall=$&switch_n",
    "  let switch_t = switch_rise + 1n",
    "  meas tran switch_ready find v(ready) at=$&switch_t",
    "  if switch_ready < vhalf",
    "    echo \"Error: mode_switch: phase 2 number $&switch_n ran with ready low\"",
    "  end",
    "  let tsample[switch_k] = switch_fall - 0.3n",
    "  let switch_k = switch_k + 1",
    "end",
    "compose ideal values " + " ".join(f"({v:g})" if v < 0 else f"{v:g}" for v in ideal),
    "let vres = v(outp) - v(outn)",
    ".endc",
    ".include meas/residue.inc",
    ".end",
]
Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("mode_switch.sp")).write_text("\n".join(lines) + "\n")
