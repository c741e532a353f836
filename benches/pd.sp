pd  Towpath-MDAC power-down supply current
* ==============================================================================
* pd.sp  supply current with pd high and the clock stopped
* ==============================================================================
* The bench reference comes from its own supply, so it is not counted.
.param iref_scale = 1
.param vdd = 1.8
.include stage.inc
* KLU halves the run time of these transients; it is kept out of .noise decks.
.option klu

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

* ---- Clock stopped low, pd high ------------------------------------------------------
rclk     0       clk   50
vpd_s    pd_s    0  {vdd}
rpd      pd_s    pd    50
rmode    0       mode  50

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

.csparam vsupv = {vdd}

.control
save i(vdda) i(vddd)
tran 1n 2u 0 10n
let isup = -i(vdda) - i(vddd)
let vsup = vsupv
unlet pd_avg
meas tran pd_avg avg isup from=1.9u to=2u
let i_ua = 1e6 * pd_avg
echo "i_ua = $&i_ua"
.endc
.end
