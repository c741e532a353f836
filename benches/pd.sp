pd  Towpath-MDAC power-down supply current
* ==============================================================================
* pd.sp  supply current with pd high and the clock stopped
* ==============================================================================
.param iref_scale = 1
.param vdd = 1.8
.include stage.inc
* KLU halves the run time of these transients; it is kept out of .noise decks.
.option klu
.include supplies.inc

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

.include dut.inc

.csparam vsupv = {vdd}

* ---- Current over the last 100 ns of 2 us ---------------------------------------------
.control
save i(vdda) i(vddd)
tran 1n 2u 0 10n
let isup = -i(vdda) - i(vddd)
let vsup = vsupv
let tp0 = 1.9u
let tp1 = 2u
.endc
.include meas/power.inc
.control
let i_ua = 1000 * p_mw / vsup
echo "i_ua = $&i_ua"
.endc
.end
