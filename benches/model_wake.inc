* ==============================================================================
* model_wake.inc  supply current of the core block after power-down
* ==============================================================================
* Follows model_block.inc with wake = 1, so the .op is the power-down state
* and bias_pd falls at trel. The including deck holds the outputs, the sense
* net and the summing nodes as the wake count's phase 1 does. Prints t_wake
* and tau_wake (s).

.csparam trelv = {trel}
.csparam tendv = {tend}
.csparam tmaxv = {tend/1000}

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
