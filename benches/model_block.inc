* ==============================================================================
* model_block.inc  tp_core and tp_bias with their capacitor network
* ==============================================================================
* Four unit capacitors from each summing node to a drive source, Cf across
* the amplifier and the next stage's 300 fF. The including deck sets lowmode,
* tstep (the drive's step times), wake (1 holds bias_pd high until trel) and
* tend, and holds each CMFB sense capacitor at its phase-1 charge vcm - vbcm
* (a source in series with a noiseless 1 Gohm from the sense net to each
* output, 60 us with the sense capacitors), because it alone knows the net's
* name in the extracted core.

* ---- Supplies, references, bias ----------------------------------------------------
vdda     vdda    0  {vdd}
vssa     vssa    0  0
vvcm_s   vcm_s   0  0.9
rvcm     vcm_s   vcm   20
iref     vdda    iref  {20u*iref_scale}
vlowp    lowp    0  {lowmode*vdd}
vpd      bias_pd 0  pwl(0 {wake*vdd} {trel} {wake*vdd} {trel+0.2n} 0)
xbias    vdda vssa iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi tp_bias

* ---- Phase 2 held ----------------------------------------------------------------------
vp1      p1      0  0
vp1b     p1b     0  {vdd}
vp2      p2      0  {vdd}
vp2b     p2b     0  0
vpre     pre     0  0
vpreb    preb    0  {vdd}

* ---- Core with Tian probes between its output stages and outputs -------------------------
xcore    vdda vssa sump sumn outp outn drvp drvn vbn vbcn vbcp vbp vbn2 vbcm vcm
+        p1 p1b p2 p2b pre preb vdda tp_core
vtp      outp    drvp   dc 0 ac 0
vtn      outn    drvn   dc 0 ac 0
itp      0       drvp   dc 0 ac 0
itn      0       drvn   dc 0 ac 0

* ---- Capacitor network and load ---------------------------------------------------------
* The drive sources step the unit capacitors' bottom plates by +-0.1 V a side,
* so each step of the differential drive by 0.4 V is a 1.6 V output step.
vdrvp    drvsp   0  dc 0.9 ac 0 pwl(0 0.9 5n 0.9 5.2n 1.0 {tstep} 1.0 {tstep+0.2n} 0.8 {2*tstep} 0.8 {2*tstep+0.2n} 1.0)
vdrvn    drvsn   0  dc 0.9 pwl(0 0.9 5n 0.9 5.2n 0.8 {tstep} 0.8 {tstep+0.2n} 1.0 {2*tstep} 1.0 {2*tstep+0.2n} 0.8)
rdrvp    drvsp   bpx    20
rdrvn    drvsn   bnx    20
xcup0    sump    bpx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup1    sump    bpx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup2    sump    bpx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup3    sump    bpx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun0    sumn    bnx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun1    sumn    bnx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun2    sumn    bnx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun3    sumn    bnx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfp     sump    outp   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfn     sumn    outn   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xclp     outp    vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcln     outn    vssa   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ---- DC servo ------------------------------------------------------------------------------
* Each summing node is held at vcmi plus half the output difference through
* 1 Gohm, which closes the differential loop at DC only and leaves the summing
* nodes' common mode at vcmi. A resistive DC path from the outputs would let
* the .op find the state with both outputs at 0 V and the input pair cut off.
* With about 1.2 pF on each summing node the servo acts below 130 Hz.
esrvp    srvp    vcmi   value = { 0.5*v(outp,outn) }
esrvn    srvn    vcmi   value = { -0.5*v(outp,outn) }
rsrvp    srvp    sump   1G noisy=0
rsrvn    srvn    sumn   1G noisy=0
