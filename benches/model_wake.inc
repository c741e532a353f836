* ==============================================================================
* model_wake.inc  supply current of the core block after power-down
* ==============================================================================
* Follows model_block.inc with hold2 = 0. The phases and the precharge close
* at 2 ns with the bias still down, and bias_pd falls at trel. Prints t_wake
* and tau_wake (s).

.csparam trelv = {trel}
.csparam tendv = {tend}

.control
set failed = 0
save i(vdda)
tran 0.1n $&tendv 0 0.1n
let isup = -i(vdda)
let trel = trelv
let tend = tendv
.include meas/wakeup.inc
if $failed > 0
  quit 1
end
.endc
