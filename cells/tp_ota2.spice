* ============================================================================
* tp_ota2.spice  PMOS common-source output stages, Miller Rc-Cc
* ============================================================================

.subckt tp_ota2 vdda vssa o1p o1n outp outn vbn2

* ---- output stages ---------------------------------------------------------
xdp    outp  o1p   vdda  vdda sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54                      ; 600 uA at 2.5 uA/um, keeps o1p up at ss_cold
xdn    outn  o1n   vdda  vdda sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xlp    outp  vbn2  vssa  vssa sky130_fd_pr__nfet_01v8 w=90 l=2 nf=60 ad=13.05 as=13.485 pd=107.4 ps=110.98                    ; 600 uA, outruns the first-stage current that Cc carries in slew; l = 2 halves its gm and its noise
xln    outn  vbn2  vssa  vssa sky130_fd_pr__nfet_01v8 w=90 l=2 nf=60 ad=13.05 as=13.485 pd=107.4 ps=110.98

* ---- Miller compensation ---------------------------------------------------
xccp   o1p   mp  sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7                                                                    ; Cc 1.55 pF, sets the noise bandwidth; Cu 200 fF raised F, so less Cc meets noise
xccn   o1n   mn  sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7
xrcp   mp    outp vssa sky130_fd_pr__res_high_po_1p41 l=0.51                                                                   ; Rc near 1/gm2; a larger Rc lifts the noise above the loop bandwidth
xrcn   mn    outn vssa sky130_fd_pr__res_high_po_1p41 l=0.51

* ---- wire ------------------------------------------------------------------
cw1    outp  vssa 5f
cw2    outn  vssa 5f
cw3    mp    vssa 2f
cw4    mn    vssa 2f

.ends tp_ota2
