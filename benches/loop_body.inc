* ==============================================================================
* loop_body.inc  loop gains of the held phase 2 at -0.8, 0 and +0.8 V
* ==============================================================================
* The including deck sets lowmode, tpre, tp1, tseg and tstep. One transient
* holds phase 2 for tseg at each decision in turn (k = +1, 0, -1), and each
* held point is taken at the end of its segment. Both loops are broken at drvp
* and drvn by Tian probes.

.include held.inc
* No KLU: with it this transient took over 7 minutes at tt, against 40 s
* for the same circuit in the noise deck with the default solver.

* ---- Decisions -------------------------------------------------------------------
Vkup   kup     0  dc 1 pwl(0 1 {tp1+1.3n+tseg} 1 {tp1+1.5n+tseg} 0)
Vkdn   kdn     0  dc 0 pwl(0 0 {tp1+1.3n+2*tseg} 0 {tp1+1.5n+2*tseg} 1)
.csparam tend = {tp1+1.3n+3*tseg}
.csparam tstep = {tstep}

.control
save $held_saves v(vdda) v(drvp) v(drvn) i(vtp) i(vtn) v(kup) v(kdn)
set a0min = 1000
set gemax = -1
set pmdmmin = 1000
set pmcmmin = 1000
set failed = 0

* ---- Clocked transient ---------------------------------------------------------
tran $&tstep $&tend
set held_tran = $curplot
let last = length(time) - 1
let atup = length(time)*mean(v(kup) gt 0.5) - 1
let atzero = length(time)*mean(v(kdn) lt 0.5) - 1
set at_1 = "$&atup"
set at_0 = "$&atzero"
set at_m1 = "$&last"
let vd = v(vdda)[0]
set vd = "$&vd"

foreach k 1 0 -1

* ---- Held operating point --------------------------------------------------------
  set held_watch = ( $held_p2_watch )
  set held_refs = ( $held_p2_refs )
  if $k = 1
    set held_at = $at_1
  end
  if $k = 0
    set held_at = $at_0
  end
  if $k = -1
    set held_at = $at_m1
  end
.include held_start.inc
  alter vp2 dc = $vd
  alter vp2b dc = 0
  let heldkup = {$held_tran}.v(kup)[$held_at]
  let heldkdn = {$held_tran}.v(kdn)[$held_at]
  alter vkup dc = $&heldkup
  alter vkdn dc = $&heldkdn
.include meas/held.inc
  if $held_ok < 0.5
    set failed = 1
  end
  let vod = v(outp) - v(outn)
  let vtail = v(xcore.xota1.tail)
  echo "held k $k: vod $&vod V, tail $&vtail V"

* ---- Loop gains --------------------------------------------------------------------
.include meas/tian.inc
  let loop_swing = 0
  if $k <> 0
    let loop_swing = 1
  end
.include meas/loop.inc
  destroy $pdv $pdi $pcv $pci
end

* ---- Figures ---------------------------------------------------------------------
if $failed > 0
  echo "error: held phase-2 operating point not trusted, no figures"
  quit 1
end
.include meas/loop_print.inc
.endc
