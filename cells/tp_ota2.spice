* ============================================================================
* tp_ota2.spice  PMOS common-source output stages, Miller Rc-Cc
* ============================================================================

.subckt tp_ota2 vdda vssa o1p o1n outp outn vbn2

* ---- output stages ---------------------------------------------------------
xdp    outp  o1p   vdda  vdda sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2                       ; 400 uA at 2.5 uA/um, keeps o1p up at ss_cold
xdn    outn  o1n   vdda  vdda sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xlp    outp  vbn2  vssa  vssa sky130_fd_pr__nfet_01v8 w=60 l=2 nf=40 ad=8.7 as=9.135 pd=71.6 ps=75.18                          ; 400 uA, l = 2 halves its gm and its noise
xln    outn  vbn2  vssa  vssa sky130_fd_pr__nfet_01v8 w=60 l=2 nf=40 ad=8.7 as=9.135 pd=71.6 ps=75.18

* ---- Miller compensation ---------------------------------------------------
xccp   o1p   mp  sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2                                                                      ; Cc 1.5 pF, sets the noise bandwidth
xccn   o1n   mn  sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xrcp   mp    outp vssa sky130_fd_pr__res_high_po_1p41 l=0.51                                                                   ; Rc near 1/gm2; a larger Rc lifts the noise above the loop bandwidth
xrcn   mn    outn vssa sky130_fd_pr__res_high_po_1p41 l=0.51

* ---- wire ------------------------------------------------------------------
cw1    outp  vssa 5f
cw2    outn  vssa 5f
cw3    mp    vssa 2f
cw4    mn    vssa 2f

.ends tp_ota2
