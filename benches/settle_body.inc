* ==============================================================================
* settle_body.inc  1.6 V output steps in a held phase 2
* ==============================================================================
* The including deck sets per, lowmode and tfin (where the final value is
* read). After wake-up one conversion samples a zero input at nwake per and
* clk then stays low, so phase 2 is held. Unit capacitor 0 sits at refp (k = +1,
* output -0.8 V), moves to refn through its own switch at te1 (k = -1, +0.8 V)
* and back at te2. Each step is timed from the reference switches' gate drive
* (seld0, then selu0), where the step reaches the capacitors: a conversion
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

* ---- Zero input, one capacitor stepped -------------------------------------------------
.param te0 = {(nwake+0.5)*per+0.5n}
.param te1 = {(nwake+0.5)*per+tfin}
.param te2 = {te1+tfin+10n}
vinp_s inp_s 0 0.9
vinn_s inn_s 0 0.9
rinp inp_s inp 50
rinn inn_s inn 50
vup0_s up0_s 0 pwl(0 0 {te0} 0 {te0+200p} {vdd} {te1} {vdd} {te1+200p} 0 {te2} 0 {te2+200p} {vdd})
vdn0_s dn0_s 0 pwl(0 0 {te1} 0 {te1+200p} {vdd} {te2} {vdd} {te2+200p} 0)
rup0 up0_s up0 50
rdn0 dn0_s dn0 50
rup1 0 up1 50
rup2 0 up2 50
rup3 0 up3 50
rdn1 0 dn1 50
rdn2 0 dn2 50
rdn3 0 dn3 50

* ---- Stage and the next stage's sampling capacitors --------------------------------
.include dut.inc

.csparam tstop = {te2+tfin+5n}
.csparam vhalf = {vdd/2}
.csparam tfinv = {tfin}
.csparam tmaxv = {tmax}

.control
save v(outp) v(outn) v(xdut.xsc.seld0) v(xdut.xsc.selu0)
tran 0.1n $&tstop 0 $&tmaxv

unlet tedge_a
unlet tedge_b
meas tran tedge_a when v(xdut.xsc.seld0)=$&vhalf rise=1
meas tran tedge_b when v(xdut.xsc.selu0)=$&vhalf rise=2
let tedge = vector(2)
let tedge[0] = tedge_a
let tedge[1] = tedge_b
compose target values 0.8 (-0.8)
let tfinal = tfinv
let vd = v(outp) - v(outn)
.endc
.include meas/settle.inc
