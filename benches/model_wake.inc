* ==============================================================================
* model_wake.inc  supply current of the core block after power-down
* ==============================================================================
* Follows model_block.inc with wake = 1, so the .op is the power-down state
* and bias_pd falls at trel, with phase 2 held. The sense capacitors are held
* at the charge that the awake core deck found (vcm - vbcm), because vbcm
* itself is down in power-down. Prints t_wake and tau_wake (s).

.csparam trelv = {trel}
.csparam tendv = {tend}
.csparam tmaxv = {tend/3000}

.control
set failed = 0
save i(vdda)
tran $&tmaxv $&tendv 0 $&tmaxv
let isup = -i(vdda)
let trel = trelv
let tend = tendv
.include meas/wakeup.inc
if $failed > 0
  quit 1
end
.endc
