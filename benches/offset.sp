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

* ---- Supplies and references ---------------------------------------------------
vdda     vdda    0  {vdd}
vddd     vddd    0  {vdd}
vrefsup  refsup  0  {vdd}
vrefp_s  refp_s  0  1.3
vrefn_s  refn_s  0  0.5
vvcm_s   vcm_s   0  0.9
rrefp    refp_s  refp  20
rrefn    refn_s  refn  20
rvcm     vcm_s   vcm   20
iref     refsup  iref  {20u*iref_scale}

* ---- Clock, power-down, mode ---------------------------------------------------
vclk_s   clk_s   0  pulse(0 {vdd} 0 200p 200p {per/2-200p} {per})
rclk     clk_s   clk   50
vpd_s    pd_s    0  pwl(0 {vdd} {1.5*per} {vdd} {1.5*per+200p} 0)
rpd      pd_s    pd    50
vmode_s  mode_s  0  {lowmode*vdd}
rmode    mode_s  mode  50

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

xdut vdda 0 vddd 0 inp inn refp refn vcm iref clk pd mode
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 outp outn ready towpath_mdac
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.csparam tstop = {6*per+5n}
.csparam vhalf = {vdd/2}

.control
save v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(xdut.xcore.o1p) v(xdut.xcore.o1n)
tran 0.1n $&tstop 0 0.2n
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
