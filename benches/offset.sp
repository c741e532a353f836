offset  Towpath-MDAC input-referred offset, one mismatch sample
* ==============================================================================
* offset.sp  zero input, k = 0, one conversion after wake-up
* ==============================================================================
* The residue of a zero input with every capacitor at vcm is the stage's own
* offset; over 4 it is referred to the input. The first-stage split at the
* end of phase 1 is printed beside it.
.param per = 50n
.param lowmode = 0
.param iref_scale = 1
.param vdd = 1.8
.include stage.inc
* KLU halves the run time of these transients; it is kept out of .noise decks.
.option klu

* ---- Supplies, clock and power-down ----------------------------------------------
.include supplies.inc

.param nclk = 0
.include clock.inc

vinp_s inp_s 0 0.9
vinn_s inn_s 0 0.9
rinp inp_s inp 50
rinn inn_s inn 50
rup0 0 up0 50
rup1 0 up1 50
rup2 0 up2 50
rup3 0 up3 50
rdn0 0 dn0 50
rdn1 0 dn1 50
rdn2 0 dn2 50
rdn3 0 dn3 50

* ---- Stage and the next stage's sampling capacitors --------------------------------
.include dut.inc

.csparam tstop = {6*per+5n}
.csparam vhalf = {vdd/2}

.control
save v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(xdut.xcore.o1p) v(xdut.xcore.o1n)
tran 0.1n $&tstop 0 1n
unlet offset_t1
unlet offset_t2
meas tran offset_t1 when v(xdut.p1)=$&vhalf fall=1
meas tran offset_t2 when v(xdut.p2)=$&vhalf fall=1
let offset_t1 = offset_t1 - 0.2n
let offset_first = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
let offset_res = v(outp) - v(outn)
unlet offset_split
unlet offset_out
meas tran offset_split find offset_first at=$&offset_t1
meas tran offset_out find offset_res at=$&offset_t2
let vos_mv = 1000 * offset_out / 4
let split_mv = 1000 * offset_split
echo "vos_mv = $&vos_mv"
echo "split_mv = $&split_mv"
.endc
.end
