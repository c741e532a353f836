wake  Towpath-MDAC wake-up from zero bias, full mode
* ==============================================================================
* wake.sp  power-down release to ready, first conversion checked
* ==============================================================================
* Every node starts at 0 V. The supplies ramp with pd high and the clock
* stopped; pd is held 20 us, the clock restarts two periods before pd falls,
* and four equal conversions (input +0.2 V, k = 0) follow ready.
.param per = 50n
.param trel = 20u
.param iref_scale = 1
.param vdd = 1.8
.include stage.inc
* KLU halves the run time of these transients; it is kept out of .noise decks.
.option klu

* ---- Supplies ramped from zero ----------------------------------------------------
vdda     vdda    0  pwl(0 0 200n {vdd})
vddd     vddd    0  pwl(0 0 200n {vdd})
vrefsup  refsup  0  pwl(0 0 200n {vdd})
vrefp_s  refp_s  0  pwl(0 0 200n 1.3)
vrefn_s  refn_s  0  pwl(0 0 200n 0.5)
vvcm_s   vcm_s   0  pwl(0 0 200n 0.9)
rrefp    refp_s  refp  20
rrefn    refn_s  refn  20
rvcm     vcm_s   vcm   20
iref     refsup  iref  pwl(0 0 200n {20u*iref_scale})

* ---- Clock restarted two periods before release ------------------------------------
vclk_s   clk_s   0  pulse(0 {vdd} {trel-2.5*per} 200p 200p {per/2-200p} {per})
rclk     clk_s   clk   50
vpd_s    pd_s    0  pwl(0 0 200n {vdd} {trel} {vdd} {trel+200p} 0)
rpd      pd_s    pd    50

* ---- Input +0.2 V -------------------------------------------------------------------
vinp_s inp_s 0 pwl(0 0 200n 1.0)
vinn_s inn_s 0 pwl(0 0 200n 0.8)
.include wake_stage.inc

.control
save v(outp) v(outn) v(ready) v(pd) v(xdut.p2)
tran 0.1n $&tstop 0 2n uic
.endc
.include wake_readout.inc
.end
