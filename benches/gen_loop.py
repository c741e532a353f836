#!/usr/bin/env python3
# ==============================================================================
# gen_loop.py  types out the loop_full and loop_low decks
# ==============================================================================
"""Writes loop_full.sp and loop_low.sp from loop.tpl, into the folder given
(default: beside this script). The decks are generated: edit the template or
this script, not them."""
import sys
from pathlib import Path
MODES = {
    "full": dict(title="full mode", low="0", t_pre="35n", t_p1="70n", t_stop="150n", lowword="full"),
    "low":  dict(title="low-power mode", low="{vdd}", t_pre="100n", t_p1="350n", t_stop="600n", lowword="low"),
}
def ns(x): return float(x.rstrip("n"))
HERE = Path(__file__).resolve().parent
TEMPLATE = (HERE / "loop.tpl").read_text()
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
for mode, m in MODES.items():
    p1 = ns(m["t_p1"])
    d = dict(m)
    d.update(mode=mode,
             t_p1e=f"{p1:g}n", t_p1e2=f"{p1+0.2:g}n",
             t_p1f=f"{p1+0.4:g}n", t_p1f2=f"{p1+0.6:g}n",
             t_p2=f"{p1+1.1:g}n", t_p22=f"{p1+1.3:g}n",
             t_pre2=f"{ns(m['t_pre'])+0.2:g}n",
             t_end=m["t_stop"])
    sw = [f"xsc.xcm{s}{i}" for i in range(4) for s in "pn"]
    holds, saves, zero, rec, fix, gsrec = [], [], [], [], [], []
    for j, x in enumerate(sw):
        h = j + 5
        holds.append(f"Rhb{j}   {x}.top {'':<3}hb{j}  1G noisy=0\nVhb{j}   hb{j}          {x}.bot 0")
        saves.append(f"+ v({x}.top) v({x}.bot) v({x}.gate)")
        zero.append(f"  alter vhb{j} dc = 0")
        rec.append(f"  let hold = v({x}.top)[n] - v({x}.bot)[n]\n  set hv{h} = \"$&hold\"\n  alter vhb{j} dc = $&hold")
        fix.append(f"  let hold = $hv{h} + $hv{h} - (v({x}.top) - v({x}.bot))\n  alter vhb{j} dc = $&hold")
        gsrec.append(f"  let tr = v({x}.gate)[n] - v(vcm)[n]\n  set trg{j} = \"$&tr\"")
    h1 = [("vhfp", "v(sump) - v(outp)", 1), ("vhfn", "v(sumn) - v(outn)", 2),
          ("vhsp", "v(outp) - v(xcore.xcmfb.sense)", 3), ("vhsn", "v(outn) - v(xcore.xcmfb.sense)", 4)]
    hl = [(f"vhb{j}", f"v({x}.top) - v({x}.bot)", j + 5) for j, x in enumerate(sw)]
    sec = []
    for src, expr, h in h1:
        sec.append(f"  let src = $hv{h} + $hv{h} - ({expr})\n  alter {src} dc = $&src")
    for src, expr, h in hl:
        sec.append(f"  let cap = {expr}\n  set cp{h} = \"$&cap\"\n  set sp{h} = $hv{h}\n"
                   f"  let src = $hv{h} + $hv{h} - cap\n  set sc{h} = \"$&src\"\n  alter {src} dc = $&src")
    sec.append("  repeat 3\n    op")
    for src, expr, h in hl:
        sec.append(f"    let cap = {expr}\n    let dsrc = $sc{h} - $sp{h}\n    let dcap = cap - $cp{h}\n"
                   f"    let slope = 1\n    if abs(dsrc) > 1u\n      let slope = dcap/dsrc\n    end\n"
                   f"    if slope < 0.01\n      let slope = 0.01\n    end\n"
                   f"    let src = $sc{h} + ($hv{h} - cap)/slope\n"
                   f"    set sp{h} = $sc{h}\n    set cp{h} = \"$&cap\"\n    set sc{h} = \"$&src\"\n    alter {src} dc = $&src")
    sec.append("  end\n  op")
    nsl = []
    for x in sw:
        nsl.append(f"+ v({x}.top)={{0.9+0.84*vdd}} v({x}.gate)={{0.9+0.84*vdd}} v({x}.wg)={{0.9+0.84*vdd}}"
                  f" v({x}.bot)=0.9 v({x}.xg)=0.9 v({x}.qg)=0.9")
    chk = ["  let dgs = 0"]
    for j, x in enumerate(sw):
        if j >= 2:
            chk.append(f"  let dgs = max(dgs, abs(v({x}.gate) - v(vcm) - $trg{j}))")
    chk.append("  if abs(kk) < 0.5")
    for j, x in enumerate(sw[:2]):
        chk.append(f"    let dgs = max(dgs, abs(v({x}.gate) - v(vcm) - $trg{j}))")
    chk.append("  end")
    d.update(holds="\n".join(holds), saves="\n".join(saves), holdzero="\n".join(zero),
             holdrec="\n".join(rec), holdfix="\n".join(fix), gsrec="\n".join(gsrec),
             gscheck="\n".join(chk), nodesets="\n".join(nsl), secant="\n".join(sec))
    out = TEMPLATE
    for k, v in d.items():
        out = out.replace("%" + k + "%", v)
    (OUT / f"loop_{mode}.sp").write_text(out)
