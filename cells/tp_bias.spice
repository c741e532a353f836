* ============================================================================
* tp_bias.spice  ratioed cascode bias, mode and power-down
* ============================================================================
* Every branch is driven from iref through mirrors and no loop is self-biased,
* so the block needs no start-up circuit.

.subckt tp_bias vdda vssa iref lowp bias_pd vbn vbcn vbcp vbp vbn2 vbcm vcmi

* ---- control inverters -----------------------------------------------------
xipdp  pdb   bias_pd vdda  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipdn  pdb   bias_pd vssa  vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xilop  lowb  lowp  vdda  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilon  lowb  lowp  vssa  vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- reference -------------------------------------------------------------
xref   iref  pdb   vbn   vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                                 ; pass, 20 mV drop at 20 uA
xdump  iref  bias_pd vssa  vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                               ; power-down: iref to vssa
xd1    vbn   vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                                  ; tail density, 2.5 uA/um
xd1x   vbnx  vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16                            ; low mode: three more fingers
xsd1   vbn   lowp  vbnx  vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- vbp: stage-1 load gate ------------------------------------------------
* The replica carries its own cascode, so its drain sits where the load's does.
xm2    vbp   vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74                            ; 40 uA
xd2c   vbp   vbcp  w2    vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74                           ; cascode density
xd2    w2    vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14                       ; load density

* ---- vbn2: output load gate ------------------------------------------------
xm3    w3    vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78                              ; 15 uA, wakes the larger output loads in time
xm3c   vbn2  vbcp  w3    vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd3    vbn2  vbn2  vssa  vssa sky130_fd_pr__nfet_01v8 w=2.25 l=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08                           ; output load density

* ---- vbcn: NMOS cascode gate -----------------------------------------------
* The bottom device sits in triode and sets the input-pair drain. Three of its
* four fingers leave in low mode, so that drain stays put at a quarter current.
xm4    w4    vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38                              ; 10 uA
xm4c   vbcn  vbcp  w4    vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcn   vbcn  vbcn  ycn   vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98                             ; cascode density
xycn   ycn   vbcn  vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                           ; ycn near 0.42 V
xycx   ycx   vbcn  vssa  vssa sky130_fd_pr__nfet_01v8 w=1.26 l=7.5 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsycn  ycn   lowb  ycx   vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- vcmi: input replica over tail replica ---------------------------------
xm5    w5    vbp   vdda  vdda sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9                        ; 80 uA, recharges the summing nodes
xm5c   vcmi  vbcp  w5    vdda sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xdin   vcmi  vcmi  xt    vssa sky130_fd_pr__nfet_01v8 w=19.2 l=0.25 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9                       ; input-pair density
xyt    xt    vcmi  vssa  vssa sky130_fd_pr__nfet_01v8 w=4.4 l=2.4 nf=8 ad=0.638 as=0.7975 pd=6.72 ps=8.4                         ; xt near 0.2 V, as the tail node
xytx   xtx   vcmi  vssa  vssa sky130_fd_pr__nfet_01v8 w=13.2 l=2.4 nf=24 ad=1.914 as=2.073 pd=20.16 ps=21.84
xsyt   xt    lowb  xtx   vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdi   vcmi  vssa sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                  ; 0.5 pF, absorbs the phase-1 charge

* ---- vbcp: PMOS cascode gate -----------------------------------------------
xm6    vbcp  vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74                            ; 40 uA
xdcp   vbcp  vbcp  ycp   vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74                           ; cascode density
xycp   ycp   vbcp  vdda  vdda sky130_fd_pr__pfet_01v8 w=4 l=4.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                                  ; vdda - ycp near 0.35 V
xycpx  ycpx  vbcp  vdda  vdda sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xsycp  ycp   lowp  ycpx  vdda sky130_fd_pr__pfet_01v8 w=32 l=0.18 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---- vbcm: CMFB sense replica ----------------------------------------------
* The tail's fixed part runs under its ratio at its low drain voltage (0.115 V
* at ff_cold in full mode), and its CMFB part makes up the rest, so the sense
* node settles under the replica's own level. At the sense fingers' share
* (40 uA) that put the output common mode 30 to 60 mV under vcm at tt. The
* replica therefore runs over its share, and more in full mode, where the tail
* sits lowest. It cannot take more: a low-power wake starts its precharge in
* full mode with the sense node held at vbcm and the loop open, and 14 uA
* here drove the outputs up until residue_low clipped at ss_hot.
xm7    vbcm  vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74                           ; 45 uA, 11 uA in low mode
xm7f   m7f   vbn   vssa  vssa sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=6.78 ps=6.78                                ; 7 uA more in full mode
xs7f   vbcm  lowb  m7f   vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                  ; off in low mode
xdcm   vbcm  vbcm  vdda  vdda sky130_fd_pr__pfet_01v8 w=18.4 l=0.5 nf=4 ad=2.668 as=4.002 pd=19.56 ps=29.34                      ; four sense fingers
xcdm   vbcm  vssa sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                  ; 0.5 pF

* ---- power-down clamps -----------------------------------------------------
* vbcm has no clamp and floats up its diode. Clamped to vdda, it was lifted
* above vdda at release, across the open CMFB switches that pass it.
xcl1   vbn   bias_pd vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl2   vbn2  bias_pd vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl3   vbcn  bias_pd vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl4   vcmi  bias_pd vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl5   vbp   pdb   vdda  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl6   vbcp  pdb   vdda  vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wire ------------------------------------------------------------------
cw1    vbn   vssa 5f
cw2    vbp   vssa 5f
cw3    vbn2  vssa 5f
cw4    vbcn  vssa 5f
cw5    vbcp  vssa 5f
cw6    ycn   vssa 1f
cw7    xt    vssa 1f
cw8    ycp   vssa 1f

.ends tp_bias
