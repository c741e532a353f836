* ============================================================================
* tp_cmfb.spice  switched-capacitor common-mode feedback
* ============================================================================

.subckt tp_cmfb vdda vssa outp outn vcm vbcm vtcm p1 p1b p2 p2b pre preb vbcp

* ---- sense capacitors ------------------------------------------------------
xcsp   outp  sense sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33                                 ; Cs 60 fF
xcsn   outn  sense sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33

* ---- refresh capacitors ----------------------------------------------------
xcrp   ap    bp    sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59                                 ; Cr 15 fF, Cs/4 keeps the doublet small
xcrn   an    bn    sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59

* ---- phase 1, refresh caps across vcm and vbcm -------------------------------
* The sense-side plates get minimum transmission gates. A bootstrapped switch
* left about 4 fC of channel charge on each plate when phase 1 ended, which the
* refresh balanced with an output common mode 150 mV above vcm. vbcm is
* 0.5 to 1 V, so the NMOS alone keeps 0.3 V of overdrive at every corner.
xs1ap  vdda vssa vcm  ap    p1  tp_bootsw
xs1bpn bp    p1    vbcm  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; 50 ps into the plate
xs1bpp bp    p1b   vbcm  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; cancels the NMOS gate kick
xs1an  vdda vssa vcm  an    p1  tp_bootsw
xs1bnn bn    p1    vbcm  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1bnp bn    p1b   vbcm  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- phase 2, refresh caps across outputs and sense node --------------------
xs2apn ap    p2    outp  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                 ; Cr only, tau < 2 ns at ss_cold
xs2app ap    p2b   outp  vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2bpn bp    p2    sense vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bpp bp    p2b   sense vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2ann an    p2    outn  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2anp an    p2b   outn  vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2bnn bn    p2    sense vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bnp bn    p2b   sense vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- precharge --------------------------------------------------------------
* The outputs themselves are the outer plates of Cs, so the precharge holds
* them at vcm. The output common mode cannot drift while the loop is open.
xprp   vdda vssa vcm  outp  pre tp_bootsw
xprn   vdda vssa vcm  outn  pre tp_bootsw
xprsn  sense pre   vbcm  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; 1 ns into the sense node
xprsp  sense preb  vbcm  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- sense device and mirror into the tail ----------------------------------
* The cascode's gate is the bias's vbcp, which power-down clamps to vdda. The
* sense node floats in power-down, so the sense device alone would leave the
* CMFB part of the tail on.
xms    msd   sense vdda  vdda sky130_fd_pr__pfet_01v8 w=13.8 l=0.5 nf=3 ad=2.668 as=2.668 pd=19.56 ps=19.56                      ; 30 uA at sense = vbcm
xmc    vtcm  vbcp  msd   vdda sky130_fd_pr__pfet_01v8 w=13.8 l=0.35 nf=3 ad=2.668 as=2.668 pd=19.56 ps=19.56                     ; cascode, off in power-down
xmd    vtcm  vtcm  vssa  vssa sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58                                ; 1:8 into the tail's CMFB part

* ---- wire ------------------------------------------------------------------
cw1    sense vssa 3f
cw2    vtcm  vssa 3f
cw7    msd   vssa 2f
cw3    ap    vssa 1f
cw4    an    vssa 1f
cw5    bp    vssa 1f
cw6    bn    vssa 1f

.ends tp_cmfb
