* ==============================================================================
* held.inc  held phase-1 and phase-2 circuit, linearised at a transient's state
* ==============================================================================
* The including deck sets lowmode, tpre and tp1 and drives the decision nodes
* kup and kdn. After a transient its .control block includes held_start.inc,
* sets its phase and decision sources, and includes meas/held.inc.
*
* Every net of the stage has a pin (held_nodes.inc): in the transient it
* carries femtoamperes, and for a held .op it holds the net at its transient
* voltage through 1 ohm and 1 GH. So the .op is the transient's state at the
* chosen instant, with the charge on every capacitor and boosted gate kept and
* no leakage error, and from 1 kHz up each pin is over 6 Tohm and noiseless,
* so .ac and .noise see the stage alone. It is a small-signal analysis about a
* point of the transient; meas/held.inc checks that the point took and that
* the transient had settled there.

.include ../cells/tp_cmfb.spice
.include ../cells/tp_core.spice
.include ../cells/tp_sc.spice

* ---- Supplies, references and inputs -----------------------------------------
.include supplies.inc
Vssa   vssa    0      0
* .noise needs an AC value on its input source. Only onoise is read.
Vinp   inps    0      dc 0.9 ac 0
Rinp   inps    inp    50
Vinn   inns    0      0.9
Rinn   inns    inn    50
Vlowp  lowp    0      {lowmode*vdd}
Vpd    bias_pd 0      0

* ---- Phases ------------------------------------------------------------------
* Every switch is open for the first 5 ns, so each bootstrap capacitor starts
* charged. Phase 1 runs with the CMFB precharged until tpre. Then ncyc clock
* cycles of period tcyc refresh the CMFB until its output common mode has
* converged, the last phase 1 ends at tp1 and phase 2 is held. The including
* deck sets ncyc (at least 1) and tcyc and leaves more than ncyc*tcyc between
* tpre and tp1.
*
* The transient's operating point is taken with phase 2 closed (the DC values),
* because the open state leaves many nodes on leakage alone and its .op fails.
* The sources then step to their t = 0 values. A deck alters the DC values to
* the phase it holds. The cycle sources sit in series and are 0 V at DC.
.param tc0   = {tp1 - ncyc*tcyc}
.param tp2w  = {tcyc/2 - 2.2n}
Vp1    p1s     p1c  dc 0     pwl(0 0 5n 0 5.2n {vdd} {tp1+0.4n} {vdd} {tp1+0.6n} 0)
Vp1c   p1c     0    dc 0     pulse(0 {-vdd} {tc0+0.4n} 0.2n 0.2n {tp2w+1.6n} {tcyc} {ncyc})
Rp1    p1s     p1     50
Vp1b   p1bs    p1bc dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tp1+0.4n} 0 {tp1+0.6n} {vdd})
Vp1bc  p1bc    0    dc 0     pulse(0 {vdd} {tc0+0.4n} 0.2n 0.2n {tp2w+1.6n} {tcyc} {ncyc})
Rp1b   p1bs    p1b    50
Vp1e   p1es    p1ec dc 0     pwl(0 0 5n 0 5.2n {vdd} {tp1} {vdd} {tp1+0.2n} 0)
Vp1ec  p1ec    0    dc 0     pulse(0 {-vdd} {tc0} 0.2n 0.2n {tp2w+2n} {tcyc} {ncyc})
Rp1e   p1es    p1e    50
Vp1eb  p1ebs   p1ebc dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tp1} 0 {tp1+0.2n} {vdd})
Vp1ebc p1ebc   0    dc 0     pulse(0 {vdd} {tc0} 0.2n 0.2n {tp2w+2n} {tcyc} {ncyc})
Rp1eb  p1ebs   p1eb   50
Vp2    p2s     p2c  dc {vdd} pwl(0 0 {tp1+1.1n} 0 {tp1+1.3n} {vdd})
Vp2c   p2c     0    dc 0     pulse(0 {vdd} {tc0+1.1n} 0.2n 0.2n {tp2w-0.2n} {tcyc} {ncyc})
Rp2    p2s     p2     50
Vp2b   p2bs    p2bc dc 0     pwl(0 {vdd} {tp1+1.1n} {vdd} {tp1+1.3n} 0)
Vp2bc  p2bc    0    dc 0     pulse(0 {-vdd} {tc0+1.1n} 0.2n 0.2n {tp2w-0.2n} {tcyc} {ncyc})
Rp2b   p2bs    p2b    50
Vpre   pres    0  dc 0     pwl(0 0 5n 0 5.2n {vdd} {tpre} {vdd} {tpre+0.2n} 0)
Rpre   pres    pre    50
Vpreb  prebs   0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tpre} 0 {tpre+0.2n} {vdd})
Rpreb  prebs   preb   50

* ---- Stage -------------------------------------------------------------------
xbias  vdda vssa iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi tp_bias
xcore  vdda vssa sump sumn outp outn drvp drvn vbn vbcn vbcp vbp vbn2 vbcm vcm
+      p1 p1b p2 p2b pre preb vdda tp_core

* ---- Tian probes ---------------------------------------------------------------
* Zero at DC and in .noise. The loop decks set their AC values.
Vtp    outp    drvp   dc 0 ac 0
Vtn    outn    drvn   dc 0 ac 0
Itp    0       drvp   dc 0 ac 0
Itn    0       drvn   dc 0 ac 0

* ---- Next stage load -------------------------------------------------------------
xclp   outp    vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcln   outn    vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ---- Capacitor network ------------------------------------------------------------
* Unit 0 takes the decision and units 1-3 stay at vcm, so at zero input k = +1
* gives -0.8 V, k = 0 gives 0 V and k = -1 gives +0.8 V. The latches stay
* transparent.
xsc    vdda vssa inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb
+      p2 p2b dlat dec_up0 dec_up1 dec_up2 dec_up3 dec_dn0 dec_dn1 dec_dn2 dec_dn3 tp_sc
Vdlat  dlat    0      0
Bup0   dec_up0 0      v = {vdd}*v(kup)
Vup1   dec_up1 0      0
Vup2   dec_up2 0      0
Vup3   dec_up3 0      0
Bdn0   dec_dn0 0      v = {vdd}*v(kdn)
Vdn1   dec_dn1 0      0
Vdn2   dec_dn2 0      0
Vdn3   dec_dn3 0      0

* ---- Bleeds ---------------------------------------------------------------------------
* Each capacitor that only charge holds, and each boosted gate, has 1 Gohm
* across it in the transient, so that the transient's first .op finds every
* floating node. Without them the summing nodes started at tens of volts and
* the clocked transient at tt ended with the stage in a wrong state. A held .op
* sets them to 1e15 ohm (benches/held_start.inc).
.param held_bleed = 1G
Rbl1   sump                    outp                    {held_bleed} noisy=0
Rbl2   sumn                    outn                    {held_bleed} noisy=0
Rbl3   outp                    xcore.xcmfb.sense       {held_bleed} noisy=0
Rbl4   xsc.xcmp0.top           xsc.xcmp0.bot           {held_bleed} noisy=0
Rbl5   xsc.xcmn0.top           xsc.xcmn0.bot           {held_bleed} noisy=0
Rbl6   xsc.xcmp1.top           xsc.xcmp1.bot           {held_bleed} noisy=0
Rbl7   xsc.xcmn1.top           xsc.xcmn1.bot           {held_bleed} noisy=0
Rbl8   xsc.xcmp2.top           xsc.xcmp2.bot           {held_bleed} noisy=0
Rbl9   xsc.xcmn2.top           xsc.xcmn2.bot           {held_bleed} noisy=0
Rbl10  xsc.xcmp3.top           xsc.xcmp3.bot           {held_bleed} noisy=0
Rbl11  xsc.xcmn3.top           xsc.xcmn3.bot           {held_bleed} noisy=0
Rbl12  xsc.xsvp.top            xsc.xsvp.bot            {held_bleed} noisy=0
Rbl13  xsc.xsvn.top            xsc.xsvn.bot            {held_bleed} noisy=0
Rbl14  xsc.xsip0.top           xsc.xsip0.bot           {held_bleed} noisy=0
Rbl15  xsc.xsip1.top           xsc.xsip1.bot           {held_bleed} noisy=0
Rbl16  xsc.xsip2.top           xsc.xsip2.bot           {held_bleed} noisy=0
Rbl17  xsc.xsip3.top           xsc.xsip3.bot           {held_bleed} noisy=0
Rbl18  xsc.xsin0.top           xsc.xsin0.bot           {held_bleed} noisy=0
Rbl19  xsc.xsin1.top           xsc.xsin1.bot           {held_bleed} noisy=0
Rbl20  xsc.xsin2.top           xsc.xsin2.bot           {held_bleed} noisy=0
Rbl21  xsc.xsin3.top           xsc.xsin3.bot           {held_bleed} noisy=0
Rbl22  xcore.xsho.top          xcore.xsho.bot          {held_bleed} noisy=0
Rbl23  xcore.xsh1.top          xcore.xsh1.bot          {held_bleed} noisy=0
Rbl24  xcore.xcmfb.xs1ap.top   xcore.xcmfb.xs1ap.bot   {held_bleed} noisy=0
Rbl26  xcore.xcmfb.xs1an.top   xcore.xcmfb.xs1an.bot   {held_bleed} noisy=0
Rbl28  xsc.xcmp0.gate          xsc.xcmp0.bot           {held_bleed} noisy=0
Rbl29  xsc.xcmn0.gate          xsc.xcmn0.bot           {held_bleed} noisy=0
Rbl30  xsc.xcmp1.gate          xsc.xcmp1.bot           {held_bleed} noisy=0
Rbl31  xsc.xcmn1.gate          xsc.xcmn1.bot           {held_bleed} noisy=0
Rbl32  xsc.xcmp2.gate          xsc.xcmp2.bot           {held_bleed} noisy=0
Rbl33  xsc.xcmn2.gate          xsc.xcmn2.bot           {held_bleed} noisy=0
Rbl34  xsc.xcmp3.gate          xsc.xcmp3.bot           {held_bleed} noisy=0
Rbl35  xsc.xcmn3.gate          xsc.xcmn3.bot           {held_bleed} noisy=0
Rbl36  xsc.xsvp.gate           xsc.xsvp.bot            {held_bleed} noisy=0
Rbl37  xsc.xsvn.gate           xsc.xsvn.bot            {held_bleed} noisy=0
Rbl38  xsc.xsip0.gate          xsc.xsip0.bot           {held_bleed} noisy=0
Rbl39  xsc.xsip1.gate          xsc.xsip1.bot           {held_bleed} noisy=0
Rbl40  xsc.xsip2.gate          xsc.xsip2.bot           {held_bleed} noisy=0
Rbl41  xsc.xsip3.gate          xsc.xsip3.bot           {held_bleed} noisy=0
Rbl42  xsc.xsin0.gate          xsc.xsin0.bot           {held_bleed} noisy=0
Rbl43  xsc.xsin1.gate          xsc.xsin1.bot           {held_bleed} noisy=0
Rbl44  xsc.xsin2.gate          xsc.xsin2.bot           {held_bleed} noisy=0
Rbl45  xsc.xsin3.gate          xsc.xsin3.bot           {held_bleed} noisy=0
Rbl46  xcore.xsho.gate         xcore.xsho.bot          {held_bleed} noisy=0
Rbl47  xcore.xsh1.gate         xcore.xsh1.bot          {held_bleed} noisy=0
Rbl48  xcore.xcmfb.xs1ap.gate  xcore.xcmfb.xs1ap.bot   {held_bleed} noisy=0
Rbl50  xcore.xcmfb.xs1an.gate  xcore.xcmfb.xs1an.bot   {held_bleed} noisy=0

* ---- Start of the transient ---------------------------------------------------------
* The summing nodes start at vcmi, so the transient need not charge them from
* 0 V through the bias. One-sided pulls keep the transient's first operating
* point off the state with the input pair cut off. A held .op sets held_start
* to 1, which turns them off (benches/held_start.inc).
.param held_start = 0
Vinit  init    0      dc 0 pwl(0 1 4n 1 4.2n 0)
Bip    sump    vcmi   i = (v(sump) - v(vcmi))*v(init)*1m
Bin    sumn    vcmi   i = (v(sumn) - v(vcmi))*v(init)*1m
Vaid   aid     0      dc {1 - held_start} pwl(0 0 1n 0)
Bap    0       sump   i = v(aid)*10m*max(0, v(vcmi) - 0.25 - v(sump))
Ban    0       sumn   i = v(aid)*10m*max(0, v(vcmi) - 0.25 - v(sumn))
Bop    0       outp   i = v(aid)*10m*max(0, 0.35 - v(outp))
Bon    0       outn   i = v(aid)*10m*max(0, 0.35 - v(outn))
B1p    xcore.o1p 0    i = v(aid)*10m*max(0, v(xcore.o1p) - {vdd} + 0.35)
B1n    xcore.o1n 0    i = v(aid)*10m*max(0, v(xcore.o1n) - {vdd} + 0.35)
* Btp and Btn lift the summing nodes only while the tail node is below 0.1 V,
* which no working point reaches (0.12 V and more over the corners), and only
* in the transient's first .op, which could otherwise end in the state with the
* input pair cut off.
Btp    0       sump   i = v(aid)*10m*max(0, 0.1 - v(xcore.xota1.tail))
Btn    0       sumn   i = v(aid)*10m*max(0, 0.1 - v(xcore.xota1.tail))
.option gmin=1e-14 itl1=1000

* ---- Pins and start pulls ----------------------------------------------------------------
.include held_nodes.inc

* ---- Checks of a held point --------------------------------------------------------------
* Every pinned net and each watched difference are compared with the
* transient, and the watched differences are checked for drift before the
* point (meas/held.inc).
.control
* The drift check looks back 5 ns from the held point.
set held_window = 5e-9
set held_p2_watch = ( outp outn sump sumn )
set held_p2_refs  = ( vssa vssa vssa vssa )

* At the end of phase 1 the transient's vcmi is still settling, so phase 1
* compares the output difference and each summing node against vcmi.
set held_p1_watch = ( outp sump sumn )
set held_p1_refs  = ( outn vcmi vcmi )

set held_saves = ( v(outp) v(outn) v(sump) v(sumn) v(vcm) v(vcmi) v(vbcm) v(inp) v(inn)
+ v(vssa) v(xcore.o1p) v(xcore.o1n) v(xcore.vtcm) v(xcore.xcmfb.sense) v(xcore.xota1.tail) )
foreach held_node $held_nodes
  set held_saves = ( $held_saves v($held_node) )
end
.endc
