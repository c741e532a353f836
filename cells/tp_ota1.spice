* ============================================================================
* tp_ota1.spice  telescopic NMOS-input first stage, split tail
* ============================================================================

.subckt tp_ota1 vdda vssa inp_g inn_g o1p o1n vbn vtcm vbcn vbcp vbp

* ---- input pair ------------------------------------------------------------
xinp   n1p   inp_g tail  vssa sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=40 ad=13.92 as=14.616 pd=107.6 ps=112.98                  ; gm 5 mS at 280 uA (ss_hot), density and Vgs as the vcmi replica
xinn   n1n   inn_g tail  vssa sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=40 ad=13.92 as=14.616 pd=107.6 ps=112.98

* ---- tail ------------------------------------------------------------------
xtf    tail  vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=224 l=1 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7                      ; fixed 560 uA, 28x the reference diode
xtc    tail  vtcm  vssa  vssa sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9                        ; CMFB 240 uA, 8x the CMFB diode

* ---- NMOS cascodes ---------------------------------------------------------
xcnp   o1p   vbcn  n1p   vssa sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=40 ad=6.96 as=7.308 pd=59.6 ps=62.58                      ; low vdsat, o1p is near 0.55 V at ss_cold
xcnn   o1n   vbcn  n1n   vssa sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=40 ad=6.96 as=7.308 pd=59.6 ps=62.58

* ---- PMOS cascodes ---------------------------------------------------------
xcpp   o1p   vbcp  n2p   vdda sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
xcpn   o1n   vbcp  n2n   vdda sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* ---- PMOS loads ------------------------------------------------------------
xlp    n2p   vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=40 ad=13.92 as=14.616 pd=107.6 ps=112.98                   ; gm/Id 7, keeps load noise below the pair
xln    n2n   vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=40 ad=13.92 as=14.616 pd=107.6 ps=112.98

* ---- wire ------------------------------------------------------------------
cw1    tail  vssa 4f
cw2    n1p   vssa 2f
cw3    n1n   vssa 2f
cw4    o1p   vssa 4f
cw5    o1n   vssa 4f
cw6    n2p   vssa 2f
cw7    n2n   vssa 2f

.ends tp_ota1
