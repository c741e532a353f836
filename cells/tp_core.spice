* ============================================================================
* tp_core.spice  amplifier core, two stages with CMFB and shorts
* ============================================================================

.subckt tp_core vdda vssa sump sumn outp outn drvp drvn vbn vbcn vbcp vbp vbn2
+ vbcm vcm p1 p1b p2 p2b pre preb

* ---- amplifier -------------------------------------------------------------
* sump drives the inn_g side, so outp = -A*(sump - sumn).
xota1  vdda vssa sumn sump o1p o1n vbn vtcm vbcn vbcp vbp tp_ota1
xota2  vdda vssa o1p o1n drvp drvn vbn2 tp_ota2
xcmfb  vdda vssa outp outn vcm vbcm vtcm p1 p1b p2 p2b pre preb vbcp tp_cmfb

* ---- phase-1 shorts ----------------------------------------------------------
xsho   vdda vssa outp outn p1 tp_bootsw
xsh1   vdda vssa o1p  o1n  p1 tp_bootsw

* ---- wire ------------------------------------------------------------------
cw1    o1p   vssa 3f
cw2    o1n   vssa 3f
cw3    vtcm  vssa 2f

.ends tp_core
