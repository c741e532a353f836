* ============================================================================
* tp_ota1.spice  telescopic NMOS-input first stage, split tail
* ============================================================================

.subckt tp_ota1 vdda vssa inp_g inn_g o1p o1n vbn vtcm vbcn vbcp vbp

* ---- input pair ------------------------------------------------------------
xinp   n1p   inp_g tail  vssa sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=20 ad=6.96 as=7.656 pd=53.8 ps=59.18                        ; gm 3.2 mS at 200 uA, weak inversion for headroom
xinn   n1n   inn_g tail  vssa sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=20 ad=6.96 as=7.656 pd=53.8 ps=59.18

* ---- tail ------------------------------------------------------------------
xtf    tail  vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.1 ps=132.6                        ; fixed 280 uA, 14x the reference diode
xtc    tail  vtcm  vssa  vssa sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74                          ; CMFB 120 uA, 4x the CMFB diode

* ---- NMOS cascodes ---------------------------------------------------------
xcnp   o1p   vbcn  n1p   vssa sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=20 ad=3.48 as=3.828 pd=29.8 ps=32.78                        ; low vdsat, o1p is near 0.55 V at ss_cold
xcnn   o1n   vbcn  n1n   vssa sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=20 ad=3.48 as=3.828 pd=29.8 ps=32.78

* ---- PMOS cascodes ---------------------------------------------------------
xcpp   o1p   vbcp  n2p   vdda sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xcpn   o1n   vbcp  n2n   vdda sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* ---- PMOS loads ------------------------------------------------------------
xlp    n2p   vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=20 ad=6.96 as=7.656 pd=53.8 ps=59.18                         ; gm/Id 7, keeps load noise below the pair
xln    n2n   vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=20 ad=6.96 as=7.656 pd=53.8 ps=59.18

* ---- wire ------------------------------------------------------------------
cw1    tail  vssa 4f
cw2    n1p   vssa 2f
cw3    n1n   vssa 2f
cw4    o1p   vssa 4f
cw5    o1n   vssa 4f
cw6    n2p   vssa 2f
cw7    n2n   vssa 2f

.ends tp_ota1
