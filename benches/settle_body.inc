* ==============================================================================
* settle_body.inc  1.6 V output steps in a held phase 2
* ==============================================================================
* The including deck sets per, lowmode and tfin (where the final value is
* read). After wake-up one conversion samples a -0.2 V differential input at
* nwake per and clk then stays low, so phase 2 is held. Each unit off the
* references sits on vcm, and the output is -0.8 V - 0.8 V k:
*   phase 2   unit 0 refp, unit 1 refn          k =  0   -0.8 V
*   te1       unit 0 refp to refn               k = -2   +0.8 V
*   te2       units 0 and 1 back onto vcm       k =  0   -0.8 V
*   te3       units 0 and 1 from vcm to refn    k = -2   +0.8 V
*   te4       unit 0 refn to refp               k =  0   -0.8 V
* Each step is timed from the gate drive of the switch that closes (seld0,
* selc0, seld0, selu0), where the step reaches the capacitors: a conversion
* has its decisions at the switches before phase 2 rises, while this bench
* changes them in a held phase 2 and would otherwise count the latch and its
* input delay. tmax is the largest time step. The including deck holds the
* stage's blocks (stage.inc).

* KLU halves the run time of these transients; it is kept out of .noise decks.
.option klu
.param nwake = {5+lowmode}

* ---- Supplies, clock and power-down ----------------------------------------------
.include supplies.inc

.param nclk = {nwake+1}
.include clock.inc

* ---- Input of -0.2 V, decisions stepped ------------------------------------------------
.param te0 = {(nwake+0.5)*per+0.5n}
.param te1 = {(nwake+0.5)*per+tfin}
.param te2 = {te1+tfin+10n}
.param te3 = {te2+tfin+10n}
.param te4 = {te3+tfin+10n}
vinp_s inp_s 0 0.8
vinn_s inn_s 0 1.0
rinp inp_s inp 50
rinn inn_s inn 50
vup0_s up0_s 0 pwl(0 0 {te0} 0 {te0+200p} {vdd} {te1} {vdd} {te1+200p} 0 {te4} 0 {te4+200p} {vdd})
vdn0_s dn0_s 0 pwl(0 0 {te1} 0 {te1+200p} {vdd} {te2} {vdd} {te2+200p} 0 {te3} 0 {te3+200p} {vdd}
+ {te4} {vdd} {te4+200p} 0)
vdn1_s dn1_s 0 pwl(0 0 {te0} 0 {te0+200p} {vdd} {te2} {vdd} {te2+200p} 0 {te3} 0 {te3+200p} {vdd})
rup0 up0_s up0 50
rdn0 dn0_s dn0 50
rdn1 dn1_s dn1 50
rup1 0 up1 50
rup2 0 up2 50
rup3 0 up3 50
rdn2 0 dn2 50
rdn3 0 dn3 50

* ---- Stage and the next stage's sampling capacitors --------------------------------
.include dut.inc

.csparam tstop = {te4+tfin+5n}
.csparam vhalf = {vdd/2}
.csparam tfinv = {tfin}
.csparam tmaxv = {tmax}
.csparam te1v = {te1}
.csparam te2v = {te2}
.csparam te3v = {te3}
.csparam te4v = {te4}

.control
save v(outp) v(outn) v(xdut.xsc.seld0) v(xdut.xsc.selu0) v(xdut.xsc.selc0)
tran 0.1n $&tstop 0 $&tmaxv

* Each edge is the first rise of its select after the decision input moves.
unlet tedge_1
unlet tedge_2
unlet tedge_3
unlet tedge_4
meas tran tedge_1 when v(xdut.xsc.seld0)=$&vhalf rise=1 from=$&te1v
meas tran tedge_2 when v(xdut.xsc.selc0)=$&vhalf rise=1 from=$&te2v
meas tran tedge_3 when v(xdut.xsc.seld0)=$&vhalf rise=1 from=$&te3v
meas tran tedge_4 when v(xdut.xsc.selu0)=$&vhalf rise=1 from=$&te4v
let tedge = vector(4)
let tedge[0] = tedge_1
let tedge[1] = tedge_2
let tedge[2] = tedge_3
let tedge[3] = tedge_4
compose target values 0.8 (-0.8) 0.8 (-0.8)
let tfinal = tfinv
let vd = v(outp) - v(outn)
.endc
.include meas/settle.inc

* ---- Step back onto vcm ----------------------------------------------------------
.control
if settle_ok
  let t_vcm_ns = 1e9 * settle_times[1]
  echo "t_vcm_ns = $&t_vcm_ns"
end
.endc
