Towpath-MDAC integrated output noise in held phase 2, both modes
* ============================================================================
* noise.sp  held phase-2 output noise and phase-1 sampled noise
* ============================================================================
* Each mode is first run as a clocked transient. The held phase-1 and held
* phase-2 operating points are then taken as in loop_full.sp: noiseless 1 Gohm
* paths in series with the voltages the transient left on each Cf, each CMFB
* sense capacitor and the bootstrap capacitor of every phase-1 and phase-2
* switch, corrected once from a first .op. The deck stops with an error if an
* operating point's outputs or summing nodes move more than 1 mV from the
* transient, or a closed switch's Vgs more than 20 mV.
*
* ngspice has no periodic noise analysis, so vn is an estimate from .noise of
* the held phase 2. The sampled term vs is the integrated noise of v(sump,sumn)
* in the held phase 1, frozen when the early phase 1 opens and scaled by C_X/Cf.
* Keep the default solver, because KLU breaks .noise.

.include ../cells/tp_cmfb.spice
.include ../cells/tp_core.spice
.include ../cells/tp_sc.spice

* ---- mode and phase timing ---------------------------------------------------
.param lowmode = 0
.param tp1     = 70n
.param tpre    = 35n

* ---- supplies, references and inputs -----------------------------------------
Vdda   vdda   0      {vdd}
Vssa   vssa   0      0
Vrefp  refps  0      1.3
Rrefp  refps  refp   20
Vrefn  refns  0      0.5
Rrefn  refns  refn   20
Vvcm   vcms   0      0.9
Rvcm   vcms   vcm    20
* .noise needs an AC value on its input source (Vinp). Only onoise is read.
Vinp   inps   0      dc 0.9 ac 0
Rinp   inps   inp    50
Vinn   inns   0      0.9
Rinn   inns   inn    50
Iref   0      iref   {20u*iref_scale}
Vlowp  lowp   0      {lowmode*vdd}
Vpd    bias_pd 0     0

* ---- phases ----------------------------------------------------------------
* Every switch is open for the first 5 ns, so each bootstrap capacitor starts
* charged. Phase 1 then runs with the CMFB precharged, then without it, and
* phase 2 is held. The DC values are altered to the held phase under test.
Vp1    p1s    0  dc 0 pwl(0 0 5n 0 5.2n {vdd} {tp1+0.4n} {vdd} {tp1+0.6n} 0)
Rp1    p1s    p1     50
Vp1b   p1bs   0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tp1+0.4n} 0 {tp1+0.6n} {vdd})
Rp1b   p1bs   p1b    50
Vp1e   p1es   0  dc 0 pwl(0 0 5n 0 5.2n {vdd} {tp1} {vdd} {tp1+0.2n} 0)
Rp1e   p1es   p1e    50
Vp1eb  p1ebs  0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tp1} 0 {tp1+0.2n} {vdd})
Rp1eb  p1ebs  p1eb   50
Vp2    p2s    0  dc {vdd} pwl(0 0 {tp1+1.1n} 0 {tp1+1.3n} {vdd})
Rp2    p2s    p2     50
Vp2b   p2bs   0  dc 0 pwl(0 {vdd} {tp1+1.1n} {vdd} {tp1+1.3n} 0)
Rp2b   p2bs   p2b    50
Vpre   pres   0  dc 0 pwl(0 0 5n 0 5.2n {vdd} {tpre} {vdd} {tpre+0.2n} 0)
Rpre   pres   pre    50
Vpreb  prebs  0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 {tpre} 0 {tpre+0.2n} {vdd})
Rpreb  prebs  preb   50

* ---- stage -------------------------------------------------------------------
xbias  vdda vssa iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi tp_bias
xcore  vdda vssa sump sumn outp outn outp outn vbn vbcn vbcp vbp vbn2 vbcm vcm
+      p1 p1b p2 p2b pre preb tp_core

* ---- next stage load ---------------------------------------------------------
xclp   outp   vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcln   outn   vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ---- capacitor network -------------------------------------------------------
* Zero input with every unit at vcm (k = 0) holds the output at 0 V.
xsc    vdda vssa inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb
+      p2 p2b dlat dec_up0 dec_up1 dec_up2 dec_up3 dec_dn0 dec_dn1 dec_dn2 dec_dn3 tp_sc
Vdlat  dlat    0     0
Vup0   dec_up0 0     0
Vup1   dec_up1 0     0
Vup2   dec_up2 0     0
Vup3   dec_up3 0     0
Vdn0   dec_dn0 0     0
Vdn1   dec_dn1 0     0
Vdn2   dec_dn2 0     0
Vdn3   dec_dn3 0     0

* ---- capacitance probes -----------------------------------------------------
* A differential test current into the summing nodes gives C_X, and one into a
* copy of Cf gives Cf at the same corner. Only the .ac of the held phase 1
* reads them.
Isp    0      sump   dc 0 ac 1
Isn    sumn   0      dc 0 ac 1
xcfr   cfr    vssa   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
Icfr   0      cfr    dc 0 ac 1
Rcfr   cfr    0      1G noisy=0

* ---- temperature readout -------------------------------------------------------
Btk    tk     0      v = temper
Rtk    tk     0      1k noisy=0

* ---- DC holds ----------------------------------------------------------------
* Values are set from the transient before each .op. Rq1-Rq8 hold the phase-2
* vcm switches, Rq9-Rq24 the phase-1 switches. At 85 C the boosted gate leaks
* about 0.3 nA through its pull-down, which a 1 Gohm hold cannot carry, so the
* bootstrap holds drop to 100 kohm after the transient. They are noiseless and
* sit across a bootstrap capacitor, so .ac and .noise do not see them.
Rhfp   sump          hfp  1G noisy=0
Vhfp   hfp           outp 0
Rhfn   sumn          hfn  1G noisy=0
Vhfn   hfn           outn 0
Rhsp   outp          hsp  1G noisy=0
Vhsp   hsp           xcore.xcmfb.sense 0
Rhsn   outn          hsn  1G noisy=0
Vhsn   hsn           xcore.xcmfb.sense 0
Rq1    xsc.xcmp0.top           q1   1G noisy=0
Vq1    q1   xsc.xcmp0.bot           0
Rq2    xsc.xcmn0.top           q2   1G noisy=0
Vq2    q2   xsc.xcmn0.bot           0
Rq3    xsc.xcmp1.top           q3   1G noisy=0
Vq3    q3   xsc.xcmp1.bot           0
Rq4    xsc.xcmn1.top           q4   1G noisy=0
Vq4    q4   xsc.xcmn1.bot           0
Rq5    xsc.xcmp2.top           q5   1G noisy=0
Vq5    q5   xsc.xcmp2.bot           0
Rq6    xsc.xcmn2.top           q6   1G noisy=0
Vq6    q6   xsc.xcmn2.bot           0
Rq7    xsc.xcmp3.top           q7   1G noisy=0
Vq7    q7   xsc.xcmp3.bot           0
Rq8    xsc.xcmn3.top           q8   1G noisy=0
Vq8    q8   xsc.xcmn3.bot           0
Rq9    xsc.xsvp.top            q9   1G noisy=0
Vq9    q9   xsc.xsvp.bot            0
Rq10   xsc.xsvn.top            q10  1G noisy=0
Vq10   q10  xsc.xsvn.bot            0
Rq11   xsc.xsip0.top           q11  1G noisy=0
Vq11   q11  xsc.xsip0.bot           0
Rq12   xsc.xsip1.top           q12  1G noisy=0
Vq12   q12  xsc.xsip1.bot           0
Rq13   xsc.xsip2.top           q13  1G noisy=0
Vq13   q13  xsc.xsip2.bot           0
Rq14   xsc.xsip3.top           q14  1G noisy=0
Vq14   q14  xsc.xsip3.bot           0
Rq15   xsc.xsin0.top           q15  1G noisy=0
Vq15   q15  xsc.xsin0.bot           0
Rq16   xsc.xsin1.top           q16  1G noisy=0
Vq16   q16  xsc.xsin1.bot           0
Rq17   xsc.xsin2.top           q17  1G noisy=0
Vq17   q17  xsc.xsin2.bot           0
Rq18   xsc.xsin3.top           q18  1G noisy=0
Vq18   q18  xsc.xsin3.bot           0
Rq19   xcore.xsho.top          q19  1G noisy=0
Vq19   q19  xcore.xsho.bot          0
Rq20   xcore.xsh1.top          q20  1G noisy=0
Vq20   q20  xcore.xsh1.bot          0
Rq21   xcore.xcmfb.xs1ap.top   q21  1G noisy=0
Vq21   q21  xcore.xcmfb.xs1ap.bot   0
Rq22   xcore.xcmfb.xs1bp.top   q22  1G noisy=0
Vq22   q22  xcore.xcmfb.xs1bp.bot   0
Rq23   xcore.xcmfb.xs1an.top   q23  1G noisy=0
Vq23   q23  xcore.xcmfb.xs1an.bot   0
Rq24   xcore.xcmfb.xs1bn.top   q24  1G noisy=0
Vq24   q24  xcore.xcmfb.xs1bn.bot   0

* ---- bench aids ---------------------------------------------------------------
* The summing nodes start at vcmi, so the transient need not recharge them from
* 0 V through the bias. At .op a one-sided pull-up keeps the summing nodes off
* the state with the input pair cut off. It carries no current above
* vcmi - 0.15 V, so it is open at both held points and in .ac and .noise.
Vinit  init   0      dc 0 pwl(0 1 4n 1 4.2n 0)
Bip    sump   vcmi   i = (v(sump) - v(vcmi))*v(init)*1m
Bin    sumn   vcmi   i = (v(sumn) - v(vcmi))*v(init)*1m
Vaid   aid    0      dc 1 pwl(0 0 1n 0)
Bap    0      sump   i = v(aid)*1m*max(0, v(vcmi) - 0.15 - v(sump))
Ban    0      sumn   i = v(aid)*1m*max(0, v(vcmi) - 0.15 - v(sumn))
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=1 v(sumn)=1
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
set boot2 = ( xsc.xcmp0 xsc.xcmn0 xsc.xcmp1 xsc.xcmn1
+ xsc.xcmp2 xsc.xcmn2 xsc.xcmp3 xsc.xcmn3 )
set boot1 = ( xsc.xsvp xsc.xsvn xsc.xsip0 xsc.xsip1 xsc.xsip2 xsc.xsip3
+ xsc.xsin0 xsc.xsin1 xsc.xsin2 xsc.xsin3 xcore.xsho xcore.xsh1
+ xcore.xcmfb.xs1ap xcore.xcmfb.xs1bp xcore.xcmfb.xs1an xcore.xcmfb.xs1bn )
set failed = 0

foreach lm 0 1

* ---- mode ------------------------------------------------------------------
* reset drops every alter and the save list, so both are set after it.
  let lowm = $lm
  set mode = full
  if lowm > 0.5
    set mode = low
  end
  let t1 = 70n + 280n*lowm
  let tpr = 35n + 65n*lowm
  let tstop = 150n + 450n*lowm
  let tsamp = t1 - 0.5n
  set tsamp = "$&tsamp"
  alterparam lowmode = $lm
  alterparam tp1 = $&t1
  alterparam tpre = $&tpr
  reset
  option gmin=1e-14 itl1=1000
  save v(vdda) v(vcmi) v(outp) v(outn) v(sump) v(sumn) v(xcore.xcmfb.sense) v(xcore.xota1.tail)
  foreach sw $boot2 $boot1
    save v({$sw}.top) v({$sw}.bot) v({$sw}.gate)
  end

* ---- clocked transient -----------------------------------------------------
  tran 0.3n $&tstop
  set tp = $curplot
  delete all
  let below = time lt $tsamp
  let at = floor(length(time)*mean(below) + 0.5) - 1
  set at1 = "$&at"
  let at = length(time) - 1
  set at2 = "$&at"
  let vd = v(vdda)[0]
  set vd = "$&vd"

  foreach ph 1 2

* ---- phase under test --------------------------------------------------------
* Phase 1 is sampled just before the early phase 1 opens, phase 2 at the end.
    if $ph < 1.5
      alter vp1 dc = $vd
      alter vp1b dc = 0
      alter vp1e dc = $vd
      alter vp1eb dc = 0
      alter vp2 dc = 0
      alter vp2b dc = $vd
      set at = $at1
      set closed = ( $boot1 )
    else
      alter vp1 dc = 0
      alter vp1b dc = $vd
      alter vp1e dc = 0
      alter vp1eb dc = $vd
      alter vp2 dc = $vd
      alter vp2b dc = 0
      set at = $at2
      set closed = ( $boot2 )
    end

* ---- held operating point ----------------------------------------------------
* Leakage through each 1 Gohm path moves its capacitor by up to tens of mV, so
* the sources are corrected once by the error of a first .op.
    let hold = {$tp}.v(sump)[$at] - {$tp}.v(outp)[$at]
    alter vhfp dc = $&hold
    let hold = {$tp}.v(sumn)[$at] - {$tp}.v(outn)[$at]
    alter vhfn dc = $&hold
    let hold = {$tp}.v(outp)[$at] - {$tp}.v(xcore.xcmfb.sense)[$at]
    alter vhsp dc = $&hold
    let hold = {$tp}.v(outn)[$at] - {$tp}.v(xcore.xcmfb.sense)[$at]
    alter vhsn dc = $&hold
    let q = 0
    foreach sw $boot2 $boot1
      let q = q + 1
      let hold = {$tp}.v({$sw}.top)[$at] - {$tp}.v({$sw}.bot)[$at]
      alter vq$&q dc = $&hold
      alter rq$&q resistance = 100k
    end
    op
    let hold = 2*({$tp}.v(sump)[$at] - {$tp}.v(outp)[$at]) - (v(sump) - v(outp))
    alter vhfp dc = $&hold
    let hold = 2*({$tp}.v(sumn)[$at] - {$tp}.v(outn)[$at]) - (v(sumn) - v(outn))
    alter vhfn dc = $&hold
    let hold = 2*({$tp}.v(outp)[$at] - {$tp}.v(xcore.xcmfb.sense)[$at]) - (v(outp) - v(xcore.xcmfb.sense))
    alter vhsp dc = $&hold
    let hold = 2*({$tp}.v(outn)[$at] - {$tp}.v(xcore.xcmfb.sense)[$at]) - (v(outn) - v(xcore.xcmfb.sense))
    alter vhsn dc = $&hold
    let q = 0
    foreach sw $boot2 $boot1
      let q = q + 1
      let hold = 2*({$tp}.v({$sw}.top)[$at] - {$tp}.v({$sw}.bot)[$at]) - (v({$sw}.top) - v({$sw}.bot))
      alter vq$&q dc = $&hold
    end
    op

* ---- trust check -------------------------------------------------------------
* At the end of phase 1 the transient's vcmi is still settling (36 mV high at
* tt, 85 C), so phase 1 compares the output difference and each summing node
* against vcmi rather than the absolute levels.
    unlet dout
    if $ph < 1.5
      let dout = abs(v(outp) - v(outn) - ({$tp}.v(outp)[$at] - {$tp}.v(outn)[$at]))
      foreach node sump sumn
        let dout = max(dout, abs(v($node) - v(vcmi) - ({$tp}.v($node)[$at] - {$tp}.v(vcmi)[$at])))
      end
    else
      let dout = abs(v(outp) - {$tp}.v(outp)[$at])
      foreach node outn sump sumn
        let dout = max(dout, abs(v($node) - {$tp}.v($node)[$at]))
      end
    end
    let dgs = 0
    foreach sw $closed
      let dgs = max(dgs, abs(v({$sw}.gate) - v({$sw}.bot) - ({$tp}.v({$sw}.gate)[$at] - {$tp}.v({$sw}.bot)[$at])))
    end
    let vod = v(outp) - v(outn)
    let vsum = (v(sump) + v(sumn))/2
    let vtail = v(xcore.xota1.tail)
    echo "held $mode phase $ph: vod $&vod V sum $&vsum V tail $&vtail V op-tran $&dout V vgs $&dgs V"

* A missing operating point leaves dout undefined, which fails here too.
    let trusted = 0
    if dout < 1m
      if dgs < 20m
        let trusted = 1
      end
    end
    if trusted < 0.5
      echo "error: held point is $&dout V (nodes) and $&dgs V (switch vgs) from the transient ($mode, phase $ph)"
      set failed = 1
    end

* ---- noise -------------------------------------------------------------------
    if $ph < 1.5
      let tkel = v(tk) + 273.15
      set tkel = "$&tkel"
      ac lin 1 10meg 10meg
      let cx = imag(2/(v(sump) - v(sumn)))/(2*pi*10meg)
      let cfr = imag(1/v(cfr))/(2*pi*10meg)
      set cx_{$mode} = "$&cx"
      set cf = "$&cfr"
      let vktc = 1e6*sqrt(2*boltz*$tkel*cx)/cfr
      echo "$mode: C_X $&cx F, Cf $&cfr F, sqrt(2kT C_X)/Cf $&vktc uV for comparison"
      noise v(sump,sumn) vinp dec 20 1k 10G
      let vsum = onoise_total
      set sumnoise_{$mode} = "$&vsum"
    else
      noise v(outp,outn) vinp dec 20 1k 10G
      let vn = onoise_total
      set onoise_{$mode} = "$&vn"
    end
  end
  destroy all
end

* ---- figures ---------------------------------------------------------------
if $failed > 0
  echo "error: held operating point not trusted, no figures"
  quit 1
end
echo "vn is an estimate from .noise of the held phase 2 (no periodic noise analysis)"
setplot new
set noise_modes = ( full low )
let cf = $cf
let onoise_full = $onoise_full
let sumnoise_full = $sumnoise_full
let cx_full = $cx_full
let onoise_low = $onoise_low
let sumnoise_low = $sumnoise_low
let cx_low = $cx_low
.endc
.include meas/noise.inc

.end
