* ==============================================================================
* model_core.inc  loop gain, noise and slew of the core in phase 2
* ==============================================================================
* Follows model_block.inc with wake = 0. Prints fb, a0_db, fu_hz, pm_deg,
* pm_cm_deg, vn_rms (V), sr_up and sr_dn (V/s).

.csparam tstop = {3*tstep}
.csparam tstepv = {tstep}
.csparam tmaxv = {tstep/1000}

.control
set failed = 0
op
let core_vod = v(outp) - v(outn)
if abs(core_vod) > 1m
  echo "error: model_core: $&core_vod V across the outputs at the held point"
  set failed = 1
end

* ---- Loop gain ---------------------------------------------------------------------
set a0min = 1000
set gemax = -1
set pmdmmin = 1000
set pmcmmin = 1000
.include meas/tian.inc
let loop_swing = 0
.include meas/loop.inc
echo "fb = $&loop_f"
echo "a0_db = $&loop_a0"
echo "fu_hz = $&loop_fudm"
echo "pm_deg = $&loop_pmdm"
echo "pm_cm_deg = $&loop_pmcm"
destroy $pdv $pdi $pcv $pci

* ---- Output noise of the held phase 2, an estimate ----------------------------------
noise v(outp,outn) vdrvp dec 20 1k 10G
let vn_rms = onoise_total
echo "vn_rms = $&vn_rms"
destroy

* ---- Slew of 1.6 V steps -----------------------------------------------------------
save v(outp) v(outn)
tran $&tmaxv $&tstop 0 $&tmaxv
let vd = v(outp) - v(outn)
let tedge = vector(2)
let tedge[0] = tstepv
let tedge[1] = 2*tstepv
compose target values 0.8 (-0.8)
.include meas/slew.inc

if $failed > 0
  quit 1
end
.endc
