Towpath-MDAC integrated output noise in held phase 2, both modes
* ==============================================================================
* noise.sp  held phase-2 output noise and phase-1 sampled noise
* ==============================================================================
* ngspice has no periodic noise analysis, so vn is an estimate from .noise of
* the held phase 2 at k = 0. The sampled term vs is the integrated noise of
* v(sump,sumn) in the held phase 1, frozen when the early phase 1 opens and
* scaled by C_X/Cf. Keep the default solver, because KLU breaks .noise.
.param vdd        = 1.8
.param iref_scale = 1
.param lowmode    = 0
.param tpre       = 20n
.param ncyc       = 6
.param tcyc       = 50n
.param tp1        = {40n + ncyc*tcyc}
.csparam ncycv    = {ncyc}
.include held.inc

* ---- Decisions -------------------------------------------------------------------
Vkup   kup     0      0
Vkdn   kdn     0      0

* ---- Capacitance probes -------------------------------------------------------------
* A differential test current into the summing nodes gives C_X, and one into a
* copy of Cf gives Cf at the same corner. Only the .ac of the held phase 1
* reads them.
Isp    0       sump   dc 0 ac 1
Isn    sumn    0      dc 0 ac 1
xcfr   cfr     vssa   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
Icfr   0       cfr    dc 0 ac 1
Rcfr   cfr     0      1G noisy=0

* ---- Temperature readout ----------------------------------------------------------
Btk    tk      0      v = temper
Rtk    tk      0      1k noisy=0

.control
set failed = 0

* ---- Noise groups ------------------------------------------------------------------
set nf = msky130_fd_pr__nfet_01v8
set pf = msky130_fd_pr__pfet_01v8
set noise_groups = ( pair loads cascodes tail output rc cmfb switches )
set noise_devs = ( pair onoise_total.m.xcore.xota1.xinp.$nf pair onoise_total.m.xcore.xota1.xinn.$nf
+ loads onoise_total.m.xcore.xota1.xlp.$pf loads onoise_total.m.xcore.xota1.xln.$pf
+ cascodes onoise_total.m.xcore.xota1.xcnp.$nf cascodes onoise_total.m.xcore.xota1.xcnn.$nf
+ cascodes onoise_total.m.xcore.xota1.xcpp.$pf cascodes onoise_total.m.xcore.xota1.xcpn.$pf
+ tail onoise_total.m.xcore.xota1.xtf.$nf tail onoise_total.m.xcore.xota1.xtc.$nf
+ output onoise_total.m.xcore.xota2.xdp.$pf output onoise_total.m.xcore.xota2.xdn.$pf
+ output onoise_total.m.xcore.xota2.xlp.$nf output onoise_total.m.xcore.xota2.xln.$nf
+ rc onoise_total_r.xcore.xota2.xrcp.x0.rhead rc onoise_total_r.xcore.xota2.xrcp.x0.rbody
+ rc onoise_total_r.xcore.xota2.xrcn.x0.rhead rc onoise_total_r.xcore.xota2.xrcn.x0.rbody
+ cmfb onoise_total.m.xcore.xcmfb.xms.$pf cmfb onoise_total.m.xcore.xcmfb.xmc.$pf cmfb onoise_total.m.xcore.xcmfb.xmd.$nf )
foreach nzsw xs2apn xs2bpn xs2ann xs2bnn xs1bpn xs1bnn xprsn
  set noise_devs = ( $noise_devs cmfb onoise_total.m.xcore.xcmfb.{$nzsw}.$nf )
end
foreach nzsw xs2app xs2bpp xs2anp xs2bnp xs1bpp xs1bnp xprsp
  set noise_devs = ( $noise_devs cmfb onoise_total.m.xcore.xcmfb.{$nzsw}.$pf )
end
foreach nzsw xsc.xcmp0 xsc.xcmn0 xsc.xcmp1 xsc.xcmn1 xsc.xcmp2 xsc.xcmn2 xsc.xcmp3 xsc.xcmn3
+ xsc.xsvp xsc.xsvn xsc.xsip0 xsc.xsip1 xsc.xsip2 xsc.xsip3 xsc.xsin0 xsc.xsin1 xsc.xsin2 xsc.xsin3
+ xcore.xsho xcore.xsh1 xcore.xcmfb.xs1ap xcore.xcmfb.xs1an xcore.xcmfb.xprp xcore.xcmfb.xprn
  set noise_devs = ( $noise_devs switches onoise_total.m.{$nzsw}.xmain.$nf )
end

foreach lm 0 1

* ---- Mode --------------------------------------------------------------------------
* reset drops every alter and the save list, so both are set after it.
  let lowm = $lm
  set mode = full
  if lowm > 0.5
    set mode = low
  end
  let tc = 50n + 150n*lowm
  let t1 = 40n + 110n*lowm + ncycv*tc
  let tpr = 20n + 55n*lowm
  let tstop = t1 + 1.3n + 25n + 45n*lowm
  let tstep = 0.5n + 0.5n*lowm
  let tsamp = t1 - 0.5n
  alterparam lowmode = $lm
  alterparam tcyc = $&tc
  alterparam tp1 = $&t1
  alterparam tpre = $&tpr
  alterparam held_r = 1e15
  alterparam held_l = 1n
  alterparam held_bleed = 1G
  alterparam held_start = 0
  reset
  save $held_saves v(vdda) v(tk)

* ---- Clocked transient ---------------------------------------------------------
  tran $&tstep $&tstop
  set held_tran = $curplot
* The save list would keep .noise from storing its vectors.
  delete all
  let at = length(time)*mean(time lt tsamp) - 1
  set at1 = "$&at"
  let at = length(time) - 1
  set at2 = "$&at"
  let vd = v(vdda)[0]
  set vd = "$&vd"

  foreach ph 1 2

* ---- Phase under test ----------------------------------------------------------------
* Phase 1 is taken just before the early phase 1 opens, phase 2 at the end.
    set held_at = $at1
    if $ph = 2
      set held_at = $at2
    end
.include held_start.inc
    if $ph = 1
      alter vp1 dc = $vd
      alter vp1b dc = 0
      alter vp1e dc = $vd
      alter vp1eb dc = 0
      alter vp2 dc = 0
      alter vp2b dc = $vd
      set held_watch = ( $held_p1_watch )
      set held_refs = ( $held_p1_refs )
    else
      alter vp1 dc = 0
      alter vp1b dc = $vd
      alter vp1e dc = 0
      alter vp1eb dc = $vd
      alter vp2 dc = $vd
      alter vp2b dc = 0
      set held_watch = ( $held_p2_watch )
      set held_refs = ( $held_p2_refs )
    end
.include meas/held.inc
    if $held_ok < 0.5
      echo "error: $mode phase $ph: held point not trusted"
      set failed = 1
    end

* ---- Noise ---------------------------------------------------------------------------
    if $ph = 1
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
* The integrated plot is the current one after .noise.
      noise v(outp,outn) vinp dec 20 1k 10G 1000
      let vn = onoise_total
      set onoise_{$mode} = "$&vn"
      set noise_mode = $mode
* The extracted core keeps none of the schematic's device names, so the group
* readout runs on the schematic only. signoff writes xcore.xota1.tail below as
* xcore.xota1_tail when it runs the extracted core, and that tells the views
* apart without asking for a vector that may be missing (an error).
      set nz_tail = xcore.xota1.tail
      strcmp nz_view $nz_tail xcore.xota1_tail
      if $nz_view <> 0
.include meas/noise_groups.inc
      else
        echo "note: $mode: no device groups on the extracted core"
      end
    end
  end
  destroy all
end

* ---- Figures ---------------------------------------------------------------------------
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
