Towpath-MDAC loop gain in held phase 2, low-power mode
* ============================================================================
* loop_low.sp  loop gains, A0 and phase margins, low-power mode
* ============================================================================
* The held phase 2 is first reached by a clocked transient. Both loops are then
* closed at DC by noiseless 1 Gohm paths in series with the voltages that the
* transient left on each Cf, each CMFB sense capacitor and the bootstrap
* capacitor of every phase-2 switch, and the loops are broken at drvp/drvn by
* Tian probes for .ac. The deck stops with an error if the operating point's
* outputs move more than 1 mV from the transient, or a closed switch's Vgs
* more than 20 mV.

.include ../cells/tp_cmfb.spice
.include ../cells/tp_core.spice
.include ../cells/tp_sc.spice

* ---- supplies, references and inputs -----------------------------------------
Vdda   vdda   0      {vdd}
Vssa   vssa   0      0
Vrefp  refps  0      1.3
Rrefp  refps  refp   20
Vrefn  refns  0      0.5
Rrefn  refns  refn   20
Vvcm   vcms   0      0.9
Rvcm   vcms   vcm    20
Vinp   inps   0      0.9
Rinp   inps   inp    50
Vinn   inns   0      0.9
Rinn   inns   inn    50
Iref   0      iref   {20u*iref_scale}
Vlowp  lowp   0      {vdd}
Vpd    bias_pd 0     0

* ---- phases ----------------------------------------------------------------
* Every switch is open for the first 5 ns, so each bootstrap capacitor starts
* charged. Phase 1 then runs with the CMFB precharged, then without it. The DC
* values are the held phase 2, which .op uses.
Vp1    p1s    0  pwl(0 0 5n 0 5.2n {vdd} 350.4n {vdd} 350.6n 0)
Rp1    p1s    p1     50
Vp1b   p1bs   0  pwl(0 {vdd} 5n {vdd} 5.2n 0 350.4n 0 350.6n {vdd})
Rp1b   p1bs   p1b    50
Vp1e   p1es   0  pwl(0 0 5n 0 5.2n {vdd} 350n {vdd} 350.2n 0)
Rp1e   p1es   p1e    50
Vp1eb  p1ebs  0  pwl(0 {vdd} 5n {vdd} 5.2n 0 350n 0 350.2n {vdd})
Rp1eb  p1ebs  p1eb   50
Vp2    p2s    0  dc {vdd} pwl(0 0 351.1n 0 351.3n {vdd})
Rp2    p2s    p2     50
Vp2b   p2bs   0  dc 0 pwl(0 {vdd} 351.1n {vdd} 351.3n 0)
Rp2b   p2bs   p2b    50
Vpre   pres   0  pwl(0 0 5n 0 5.2n {vdd} 100n {vdd} 100.2n 0)
Rpre   pres   pre    50
Vpreb  prebs  0  pwl(0 {vdd} 5n {vdd} 5.2n 0 100n 0 100.2n {vdd})
Rpreb  prebs  preb   50

* ---- stage -------------------------------------------------------------------
xbias  vdda vssa iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi tp_bias
xcore  vdda vssa sump sumn outp outn drvp drvn vbn vbcn vbcp vbp vbn2 vbcm vcm
+      p1 p1b p2 p2b pre preb tp_core

* ---- Tian probes -------------------------------------------------------------
Vtp    outp   drvp   dc 0 ac 0
Vtn    outn   drvn   dc 0 ac 0
Itp    0      drvp   dc 0 ac 0
Itn    0      drvn   dc 0 ac 0

* ---- next stage load ---------------------------------------------------------
xclp   outp   vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcln   outn   vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ---- capacitor network -------------------------------------------------------
* Unit 0 takes the decision and units 1-3 stay at vcm, so k = +1 gives -0.8 V
* and k = -1 gives +0.8 V at zero input. The latches stay transparent.
xsc    vdda vssa inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb
+      p2 p2b dlat dec_up0 dec_up1 dec_up2 dec_up3 dec_dn0 dec_dn1 dec_dn2 dec_dn3 tp_sc
Vdlat  dlat    0     0
Vkup   kup     0     0
Vkdn   kdn     0     0
Bup0   dec_up0 0     v = {vdd}*v(kup)
Vup1   dec_up1 0     0
Vup2   dec_up2 0     0
Vup3   dec_up3 0     0
Bdn0   dec_dn0 0     v = {vdd}*v(kdn)
Vdn1   dec_dn1 0     0
Vdn2   dec_dn2 0     0
Vdn3   dec_dn3 0     0

* ---- DC holds ----------------------------------------------------------------
* Values are set from the transient before .op. The loads they add during the
* transient are a few nA.
Rhfp   sump          hfp  1G noisy=0
Vhfp   hfp           outp 0
Rhfn   sumn          hfn  1G noisy=0
Vhfn   hfn           outn 0
Rhsp   outp          hsp  1G noisy=0
Vhsp   hsp           xcore.xcmfb.sense 0
Rhsn   outn          hsn  1G noisy=0
Vhsn   hsn           xcore.xcmfb.sense 0
Rhb0   xsc.xcmp0.top    hb0  1G noisy=0
Vhb0   hb0          xsc.xcmp0.bot 0
Rhb1   xsc.xcmn0.top    hb1  1G noisy=0
Vhb1   hb1          xsc.xcmn0.bot 0
Rhb2   xsc.xcmp1.top    hb2  1G noisy=0
Vhb2   hb2          xsc.xcmp1.bot 0
Rhb3   xsc.xcmn1.top    hb3  1G noisy=0
Vhb3   hb3          xsc.xcmn1.bot 0
Rhb4   xsc.xcmp2.top    hb4  1G noisy=0
Vhb4   hb4          xsc.xcmp2.bot 0
Rhb5   xsc.xcmn2.top    hb5  1G noisy=0
Vhb5   hb5          xsc.xcmn2.bot 0
Rhb6   xsc.xcmp3.top    hb6  1G noisy=0
Vhb6   hb6          xsc.xcmp3.bot 0
Rhb7   xsc.xcmn3.top    hb7  1G noisy=0
Vhb7   hb7          xsc.xcmn3.bot 0

* ---- bench aids ---------------------------------------------------------------
* The summing nodes start at vcmi, so the transient need not recharge them from
* 0 V through the bias. At .op one-sided pulls keep the summing nodes, the
* outputs and the first-stage outputs off the state with the input pair cut
* off. None carries current near the held point, so all are open in .ac. The
* phase-2 vcm switches start boosted.
Vinit  init   0      dc 0 pwl(0 1 4n 1 4.2n 0)
Bip    sump   vcmi   i = (v(sump) - v(vcmi))*v(init)*1m
Bin    sumn   vcmi   i = (v(sumn) - v(vcmi))*v(init)*1m
Vaid   aid    0      dc 1 pwl(0 0 1n 0)
Bap    0      sump   i = v(aid)*10m*max(0, v(vcmi) - 0.25 - v(sump))
Ban    0      sumn   i = v(aid)*10m*max(0, v(vcmi) - 0.25 - v(sumn))
Bop    0      outp   i = v(aid)*10m*max(0, 0.35 - v(outp))
Bon    0      outn   i = v(aid)*10m*max(0, 0.35 - v(outn))
B1p    xcore.o1p 0   i = v(aid)*10m*max(0, v(xcore.o1p) - {vdd} + 0.35)
B1n    xcore.o1n 0   i = v(aid)*10m*max(0, v(xcore.o1n) - {vdd} + 0.35)
.nodeset v(outp)=0.9 v(outn)=0.9 v(drvp)=0.9 v(drvn)=0.9 v(sump)=1 v(sumn)=1
+ v(xcore.o1p)=0.8 v(xcore.o1n)=0.8 v(xcore.xota2.mp)=0.9 v(xcore.xota2.mn)=0.9
+ v(xcore.xota1.n1p)=0.4 v(xcore.xota1.n1n)=0.4 v(xcore.xota1.n2p)=1.45 v(xcore.xota1.n2n)=1.45
+ v(xcore.xota1.tail)=0.23 v(xcore.xcmfb.sense)=0.68 v(xcore.vtcm)=0.73
+ v(xsc.xcmp0.top)={0.9+0.84*vdd} v(xsc.xcmp0.gate)={0.9+0.84*vdd} v(xsc.xcmp0.wg)={0.9+0.84*vdd} v(xsc.xcmp0.bot)=0.9 v(xsc.xcmp0.xg)=0.9 v(xsc.xcmp0.qg)=0.9
+ v(xsc.xcmn0.top)={0.9+0.84*vdd} v(xsc.xcmn0.gate)={0.9+0.84*vdd} v(xsc.xcmn0.wg)={0.9+0.84*vdd} v(xsc.xcmn0.bot)=0.9 v(xsc.xcmn0.xg)=0.9 v(xsc.xcmn0.qg)=0.9
+ v(xsc.xcmp1.top)={0.9+0.84*vdd} v(xsc.xcmp1.gate)={0.9+0.84*vdd} v(xsc.xcmp1.wg)={0.9+0.84*vdd} v(xsc.xcmp1.bot)=0.9 v(xsc.xcmp1.xg)=0.9 v(xsc.xcmp1.qg)=0.9
+ v(xsc.xcmn1.top)={0.9+0.84*vdd} v(xsc.xcmn1.gate)={0.9+0.84*vdd} v(xsc.xcmn1.wg)={0.9+0.84*vdd} v(xsc.xcmn1.bot)=0.9 v(xsc.xcmn1.xg)=0.9 v(xsc.xcmn1.qg)=0.9
+ v(xsc.xcmp2.top)={0.9+0.84*vdd} v(xsc.xcmp2.gate)={0.9+0.84*vdd} v(xsc.xcmp2.wg)={0.9+0.84*vdd} v(xsc.xcmp2.bot)=0.9 v(xsc.xcmp2.xg)=0.9 v(xsc.xcmp2.qg)=0.9
+ v(xsc.xcmn2.top)={0.9+0.84*vdd} v(xsc.xcmn2.gate)={0.9+0.84*vdd} v(xsc.xcmn2.wg)={0.9+0.84*vdd} v(xsc.xcmn2.bot)=0.9 v(xsc.xcmn2.xg)=0.9 v(xsc.xcmn2.qg)=0.9
+ v(xsc.xcmp3.top)={0.9+0.84*vdd} v(xsc.xcmp3.gate)={0.9+0.84*vdd} v(xsc.xcmp3.wg)={0.9+0.84*vdd} v(xsc.xcmp3.bot)=0.9 v(xsc.xcmp3.xg)=0.9 v(xsc.xcmp3.qg)=0.9
+ v(xsc.xcmn3.top)={0.9+0.84*vdd} v(xsc.xcmn3.gate)={0.9+0.84*vdd} v(xsc.xcmn3.wg)={0.9+0.84*vdd} v(xsc.xcmn3.bot)=0.9 v(xsc.xcmn3.xg)=0.9 v(xsc.xcmn3.qg)=0.9

.control
save v(outp) v(outn) v(drvp) v(drvn) v(sump) v(sumn) v(xcore.xcmfb.sense) i(vtp) i(vtn)
+ v(vcm) v(vcmi) v(xcore.xota1.tail)
+ v(xsc.xcmp0.top) v(xsc.xcmp0.bot) v(xsc.xcmp0.gate)
+ v(xsc.xcmn0.top) v(xsc.xcmn0.bot) v(xsc.xcmn0.gate)
+ v(xsc.xcmp1.top) v(xsc.xcmp1.bot) v(xsc.xcmp1.gate)
+ v(xsc.xcmn1.top) v(xsc.xcmn1.bot) v(xsc.xcmn1.gate)
+ v(xsc.xcmp2.top) v(xsc.xcmp2.bot) v(xsc.xcmp2.gate)
+ v(xsc.xcmn2.top) v(xsc.xcmn2.bot) v(xsc.xcmn2.gate)
+ v(xsc.xcmp3.top) v(xsc.xcmp3.bot) v(xsc.xcmp3.gate)
+ v(xsc.xcmn3.top) v(xsc.xcmn3.bot) v(xsc.xcmn3.gate)
option gmin=1e-14 itl1=1000
set a0min = 1000
set gemax = 0
set pmdmmin = 1000
set pmcmmin = 1000
set failed = 0

foreach k 1 0 -1

* ---- clocked transient -----------------------------------------------------
  let kk = $k
  let up = 0
  let dn = 0
  if kk > 0.5
    let up = 1
  end
  if kk < -0.5
    let dn = 1
  end
  alter vkup dc = $&up
  alter vkdn dc = $&dn
  alter vhfp dc = 0
  alter vhfn dc = 0
  alter vhsp dc = 0
  alter vhsn dc = 0
  alter vhb0 dc = 0
  alter vhb1 dc = 0
  alter vhb2 dc = 0
  alter vhb3 dc = 0
  alter vhb4 dc = 0
  alter vhb5 dc = 0
  alter vhb6 dc = 0
  alter vhb7 dc = 0
  tran 0.3n 600n
  let n = length(time) - 1
  let hold = v(sump)[n] - v(outp)[n]
  set hv1 = "$&hold"
  alter vhfp dc = $&hold
  let hold = v(sumn)[n] - v(outn)[n]
  set hv2 = "$&hold"
  alter vhfn dc = $&hold
  let hold = v(outp)[n] - v(xcore.xcmfb.sense)[n]
  set hv3 = "$&hold"
  alter vhsp dc = $&hold
  let hold = v(outn)[n] - v(xcore.xcmfb.sense)[n]
  set hv4 = "$&hold"
  alter vhsn dc = $&hold
  let hold = v(xsc.xcmp0.top)[n] - v(xsc.xcmp0.bot)[n]
  set hv5 = "$&hold"
  alter vhb0 dc = $&hold
  let hold = v(xsc.xcmn0.top)[n] - v(xsc.xcmn0.bot)[n]
  set hv6 = "$&hold"
  alter vhb1 dc = $&hold
  let hold = v(xsc.xcmp1.top)[n] - v(xsc.xcmp1.bot)[n]
  set hv7 = "$&hold"
  alter vhb2 dc = $&hold
  let hold = v(xsc.xcmn1.top)[n] - v(xsc.xcmn1.bot)[n]
  set hv8 = "$&hold"
  alter vhb3 dc = $&hold
  let hold = v(xsc.xcmp2.top)[n] - v(xsc.xcmp2.bot)[n]
  set hv9 = "$&hold"
  alter vhb4 dc = $&hold
  let hold = v(xsc.xcmn2.top)[n] - v(xsc.xcmn2.bot)[n]
  set hv10 = "$&hold"
  alter vhb5 dc = $&hold
  let hold = v(xsc.xcmp3.top)[n] - v(xsc.xcmp3.bot)[n]
  set hv11 = "$&hold"
  alter vhb6 dc = $&hold
  let hold = v(xsc.xcmn3.top)[n] - v(xsc.xcmn3.bot)[n]
  set hv12 = "$&hold"
  alter vhb7 dc = $&hold
  let tr = v(outp)[n]
  set trp = "$&tr"
  let tr = v(outn)[n]
  set trn = "$&tr"
  let tr = v(xsc.xcmp0.gate)[n] - v(vcm)[n]
  set trg0 = "$&tr"
  let tr = v(xsc.xcmn0.gate)[n] - v(vcm)[n]
  set trg1 = "$&tr"
  let tr = v(xsc.xcmp1.gate)[n] - v(vcm)[n]
  set trg2 = "$&tr"
  let tr = v(xsc.xcmn1.gate)[n] - v(vcm)[n]
  set trg3 = "$&tr"
  let tr = v(xsc.xcmp2.gate)[n] - v(vcm)[n]
  set trg4 = "$&tr"
  let tr = v(xsc.xcmn2.gate)[n] - v(vcm)[n]
  set trg5 = "$&tr"
  let tr = v(xsc.xcmp3.gate)[n] - v(vcm)[n]
  set trg6 = "$&tr"
  let tr = v(xsc.xcmn3.gate)[n] - v(vcm)[n]
  set trg7 = "$&tr"

* ---- held operating point ----------------------------------------------------
* Leakage through a 1 Gohm path moves its capacitor by up to 0.2 V at ff_hot,
* and grows steeply with the capacitor voltage. Each source is therefore moved
* by secant steps until its capacitor holds the transient's voltage.
  op
  let cap = v(sump) - v(outp)
  set cp1 = "$&cap"
  set sp1 = $hv1
  let src = $hv1 + $hv1 - cap
  set sc1 = "$&src"
  alter vhfp dc = $&src
  let cap = v(sumn) - v(outn)
  set cp2 = "$&cap"
  set sp2 = $hv2
  let src = $hv2 + $hv2 - cap
  set sc2 = "$&src"
  alter vhfn dc = $&src
  let cap = v(outp) - v(xcore.xcmfb.sense)
  set cp3 = "$&cap"
  set sp3 = $hv3
  let src = $hv3 + $hv3 - cap
  set sc3 = "$&src"
  alter vhsp dc = $&src
  let cap = v(outn) - v(xcore.xcmfb.sense)
  set cp4 = "$&cap"
  set sp4 = $hv4
  let src = $hv4 + $hv4 - cap
  set sc4 = "$&src"
  alter vhsn dc = $&src
  let cap = v(xsc.xcmp0.top) - v(xsc.xcmp0.bot)
  set cp5 = "$&cap"
  set sp5 = $hv5
  let src = $hv5 + $hv5 - cap
  set sc5 = "$&src"
  alter vhb0 dc = $&src
  let cap = v(xsc.xcmn0.top) - v(xsc.xcmn0.bot)
  set cp6 = "$&cap"
  set sp6 = $hv6
  let src = $hv6 + $hv6 - cap
  set sc6 = "$&src"
  alter vhb1 dc = $&src
  let cap = v(xsc.xcmp1.top) - v(xsc.xcmp1.bot)
  set cp7 = "$&cap"
  set sp7 = $hv7
  let src = $hv7 + $hv7 - cap
  set sc7 = "$&src"
  alter vhb2 dc = $&src
  let cap = v(xsc.xcmn1.top) - v(xsc.xcmn1.bot)
  set cp8 = "$&cap"
  set sp8 = $hv8
  let src = $hv8 + $hv8 - cap
  set sc8 = "$&src"
  alter vhb3 dc = $&src
  let cap = v(xsc.xcmp2.top) - v(xsc.xcmp2.bot)
  set cp9 = "$&cap"
  set sp9 = $hv9
  let src = $hv9 + $hv9 - cap
  set sc9 = "$&src"
  alter vhb4 dc = $&src
  let cap = v(xsc.xcmn2.top) - v(xsc.xcmn2.bot)
  set cp10 = "$&cap"
  set sp10 = $hv10
  let src = $hv10 + $hv10 - cap
  set sc10 = "$&src"
  alter vhb5 dc = $&src
  let cap = v(xsc.xcmp3.top) - v(xsc.xcmp3.bot)
  set cp11 = "$&cap"
  set sp11 = $hv11
  let src = $hv11 + $hv11 - cap
  set sc11 = "$&src"
  alter vhb6 dc = $&src
  let cap = v(xsc.xcmn3.top) - v(xsc.xcmn3.bot)
  set cp12 = "$&cap"
  set sp12 = $hv12
  let src = $hv12 + $hv12 - cap
  set sc12 = "$&src"
  alter vhb7 dc = $&src
  repeat 3
    op
    let cap = v(sump) - v(outp)
    let dsrc = $sc1 - $sp1
    let dcap = cap - $cp1
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc1 + ($hv1 - cap)/slope
    set sp1 = $sc1
    set cp1 = "$&cap"
    set sc1 = "$&src"
    alter vhfp dc = $&src
    let cap = v(sumn) - v(outn)
    let dsrc = $sc2 - $sp2
    let dcap = cap - $cp2
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc2 + ($hv2 - cap)/slope
    set sp2 = $sc2
    set cp2 = "$&cap"
    set sc2 = "$&src"
    alter vhfn dc = $&src
    let cap = v(outp) - v(xcore.xcmfb.sense)
    let dsrc = $sc3 - $sp3
    let dcap = cap - $cp3
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc3 + ($hv3 - cap)/slope
    set sp3 = $sc3
    set cp3 = "$&cap"
    set sc3 = "$&src"
    alter vhsp dc = $&src
    let cap = v(outn) - v(xcore.xcmfb.sense)
    let dsrc = $sc4 - $sp4
    let dcap = cap - $cp4
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc4 + ($hv4 - cap)/slope
    set sp4 = $sc4
    set cp4 = "$&cap"
    set sc4 = "$&src"
    alter vhsn dc = $&src
    let cap = v(xsc.xcmp0.top) - v(xsc.xcmp0.bot)
    let dsrc = $sc5 - $sp5
    let dcap = cap - $cp5
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc5 + ($hv5 - cap)/slope
    set sp5 = $sc5
    set cp5 = "$&cap"
    set sc5 = "$&src"
    alter vhb0 dc = $&src
    let cap = v(xsc.xcmn0.top) - v(xsc.xcmn0.bot)
    let dsrc = $sc6 - $sp6
    let dcap = cap - $cp6
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc6 + ($hv6 - cap)/slope
    set sp6 = $sc6
    set cp6 = "$&cap"
    set sc6 = "$&src"
    alter vhb1 dc = $&src
    let cap = v(xsc.xcmp1.top) - v(xsc.xcmp1.bot)
    let dsrc = $sc7 - $sp7
    let dcap = cap - $cp7
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc7 + ($hv7 - cap)/slope
    set sp7 = $sc7
    set cp7 = "$&cap"
    set sc7 = "$&src"
    alter vhb2 dc = $&src
    let cap = v(xsc.xcmn1.top) - v(xsc.xcmn1.bot)
    let dsrc = $sc8 - $sp8
    let dcap = cap - $cp8
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc8 + ($hv8 - cap)/slope
    set sp8 = $sc8
    set cp8 = "$&cap"
    set sc8 = "$&src"
    alter vhb3 dc = $&src
    let cap = v(xsc.xcmp2.top) - v(xsc.xcmp2.bot)
    let dsrc = $sc9 - $sp9
    let dcap = cap - $cp9
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc9 + ($hv9 - cap)/slope
    set sp9 = $sc9
    set cp9 = "$&cap"
    set sc9 = "$&src"
    alter vhb4 dc = $&src
    let cap = v(xsc.xcmn2.top) - v(xsc.xcmn2.bot)
    let dsrc = $sc10 - $sp10
    let dcap = cap - $cp10
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc10 + ($hv10 - cap)/slope
    set sp10 = $sc10
    set cp10 = "$&cap"
    set sc10 = "$&src"
    alter vhb5 dc = $&src
    let cap = v(xsc.xcmp3.top) - v(xsc.xcmp3.bot)
    let dsrc = $sc11 - $sp11
    let dcap = cap - $cp11
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc11 + ($hv11 - cap)/slope
    set sp11 = $sc11
    set cp11 = "$&cap"
    set sc11 = "$&src"
    alter vhb6 dc = $&src
    let cap = v(xsc.xcmn3.top) - v(xsc.xcmn3.bot)
    let dsrc = $sc12 - $sp12
    let dcap = cap - $cp12
    let slope = 1
    if abs(dsrc) > 1u
      let slope = dcap/dsrc
    end
    if slope < 0.01
      let slope = 0.01
    end
    let src = $sc12 + ($hv12 - cap)/slope
    set sp12 = $sc12
    set cp12 = "$&cap"
    set sc12 = "$&src"
    alter vhb7 dc = $&src
  end
  op
  let dout = max(abs(v(outp) - $trp), abs(v(outn) - $trn))
  let kk = $k
  let dgs = 0
  let dgs = max(dgs, abs(v(xsc.xcmp1.gate) - v(vcm) - $trg2))
  let dgs = max(dgs, abs(v(xsc.xcmn1.gate) - v(vcm) - $trg3))
  let dgs = max(dgs, abs(v(xsc.xcmp2.gate) - v(vcm) - $trg4))
  let dgs = max(dgs, abs(v(xsc.xcmn2.gate) - v(vcm) - $trg5))
  let dgs = max(dgs, abs(v(xsc.xcmp3.gate) - v(vcm) - $trg6))
  let dgs = max(dgs, abs(v(xsc.xcmn3.gate) - v(vcm) - $trg7))
  if abs(kk) < 0.5
    let dgs = max(dgs, abs(v(xsc.xcmp0.gate) - v(vcm) - $trg0))
    let dgs = max(dgs, abs(v(xsc.xcmn0.gate) - v(vcm) - $trg1))
  end
  let vod = v(outp) - v(outn)
  let vsum = (v(sump) + v(sumn))/2
  let vtail = v(xcore.xota1.tail)
  echo "held k $k vod $&vod V sum $&vsum V tail $&vtail V op-tran $&dout V vgs $&dgs V"
  if dout > 1m
    echo "error: operating point output is $&dout V from the transient (k $k)"
    set failed = 1
  end
  if dgs > 20m
    echo "error: closed switch vgs is $&dgs V from the transient (k $k)"
    set failed = 1
  end

* ---- loop gains ------------------------------------------------------------
  alter vtp acmag = 1
  alter vtn acmag = -1
  ac dec 20 1k 10G
  set pdv = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 1
  alter itn acmag = -1
  ac dec 20 1k 10G
  set pdi = $curplot
  alter itp acmag = 0
  alter itn acmag = 0
  alter vtp acmag = 1
  alter vtn acmag = 1
  ac dec 20 1k 10G
  set pcv = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 1
  alter itn acmag = 1
  ac dec 20 1k 10G
  set pci = $curplot
  alter itp acmag = 0
  alter itn acmag = 0

  let tv = -({$pdv}.v(drvp) - {$pdv}.v(drvn))/({$pdv}.v(outp) - {$pdv}.v(outn))
  let ix = -({$pdi}.i(vtp) - {$pdi}.i(vtn))/2
  let ti = (1 - ix)/ix
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let tv = -({$pcv}.v(drvp) + {$pcv}.v(drvn))/({$pcv}.v(outp) + {$pcv}.v(outn))
  let ix = -({$pci}.i(vtp) + {$pci}.i(vtn))/2
  let ti = (1 - ix)/ix
  let tcm = (tv*ti - 1)/(tv + ti + 2)
  let fb = mag(({$pdv}.v(sump) - {$pdv}.v(sumn))/({$pdv}.v(outp) - {$pdv}.v(outn)))
  let tdmdb = db(tdm)
  let tcmdb = db(tcm)
  let tdmph = 180/pi*cph(tdm)
  let tcmph = 180/pi*cph(tcm)

  let t0 = -1
  let f = -1
  let fudm = -1
  let phdm = 1000
  let fucm = -1
  let phcm = 1000
  meas ac t0 find tdmdb at=10k
  meas ac f find fb at=10meg
  meas ac fudm when tdmdb=0 fall=1
  meas ac phdm find tdmph when tdmdb=0 fall=1
  meas ac fucm when tcmdb=0 fall=1
  meas ac phcm find tcmph when tcmdb=0 fall=1
  if (t0 < 0) | (f < 0) | (fudm < 0) | (fucm < 0) | (phdm > 999) | (phcm > 999)
    echo "error: a loop-gain measure found nothing (k $k)"
    set failed = 1
  end

  let a0 = t0 - db(f)
  let gerr = 100/(1 + exp(ln(10)*t0/20))
  let pmdm = 180 + phdm
  let pmcm = 180 + phcm
  let fum = fudm/1e6
  let fucmm = fucm/1e6
  echo "held k $k T0 $&t0 dB F $&f A0 $&a0 dB fu $&fum MHz pm $&pmdm deg cm fu $&fucmm MHz pm $&pmcm deg"

  let kk = $k
  let best = $a0min
  if a0 < best
    set a0min = "$&a0"
  end
  let best = $gemax
  if abs(kk) > 0.5
    if gerr > best
      set gemax = "$&gerr"
    end
  end
  let best = $pmdmmin
  if pmdm < best
    set pmdmmin = "$&pmdm"
  end
  let best = $pmcmmin
  if pmcm < best
    set pmcmmin = "$&pmcm"
  end
  destroy all
end

* ---- figures ---------------------------------------------------------------
if $failed > 0
  echo "error: held phase-2 operating point not trusted, no figures"
  quit 1
end
echo "a0_db = $a0min"
echo "gain_err_pct = $gemax"
echo "pm_dm_deg = $pmdmmin"
echo "pm_cm_deg = $pmcmmin"
.endc

.end
