* ============================================================================
* tp_core.spice  amplifier core, two stages with CMFB and shorts
* ============================================================================

.subckt tp_core vdda vssa sump sumn outp outn drvp drvn vbn vbcn vbcp vbp vbn2
+ vbcm vcm p1 p1b p2 p2b pre preb sw_en

* ---- amplifier -------------------------------------------------------------
* sump drives the inn_g side, so outp = -A*(sump - sumn).
xota1  vdda vssa sumn sump o1p o1n vbn vtcm vbcn vbcp vbp tp_ota1
xota2  vdda vssa o1p o1n drvp drvn vbn2 tp_ota2
xcmfb  vdda vssa outp outn vcm vbcm vtcm p1 p1b p2 p2b pre preb vbcp tp_cmfb

* ---- wake-up ties ----------------------------------------------------------
* Until sw_en first rises, each output stage is diode-connected and a sink
* that outruns the first-stage load draws o1 down, so o1 and the output sit
* well below vdda when the switches facing them first close. vbcn, the sink's
* gate, is at 0 V in power-down.
xwkp   drvp  sw_en o1p   vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58                          ; output stage diode-connected
xwkn   drvn  sw_en o1n   vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwsp   wsp   sw_en o1p   vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwsn   wsn   sw_en o1n   vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwip   wsp   vbcn  vssa  vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58                          ; about twice the first-stage load at every corner
xwin   wsn   vbcn  vssa  vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- phase-1 shorts ----------------------------------------------------------
xsho   vdda vssa outp outn p1 tp_bootsw
xsh1   vdda vssa o1p  o1n  p1 tp_bootsw

* ---- wire ------------------------------------------------------------------
cw1    o1p   vssa 3f
cw2    o1n   vssa 3f
cw3    vtcm  vssa 2f

.ends tp_core
