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
* Until sw_late rises, each output stage is diode-connected and o1 is sunk
* at twice the first-stage load current, mirrored from a load replica on vbp,
* so o1 and the output stay well below vdda while the loads wake ahead of the
* input pair. vbp is at vdda in power-down, so the sinks are off there.
xwkp   drvp  sw_late o1p   vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58                        ; output stage diode-connected
xwkn   drvn  sw_late o1n   vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwe    we    sw_late vdda  vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwr    wg    vbp     we    vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14                    ; a tenth of a load, 40 uA in full mode
xwd    wg    wg      vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwo    wg    sw_late vssa  vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwip   o1p   wg      vssa  vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16                      ; 20x the replica, twice the load
xwin   o1n   wg      vssa  vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- tie release -----------------------------------------------------------
* sw_late = sw_en and its RC-delayed copy, so the ties hold until the boosted
* precharge switches and xsho have closed (8 ns after sw_en at ss_cold) and
* engage again as soon as sw_en falls. The RC is buffered from sw_en, because
* its charging current pulled the sequencer's output down to 1.4 V.
xdi1p  sw_enb   sw_en    vdda     vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdi1n  sw_enb   sw_en    vssa     vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    ; sinks 0.3 mA of RC current
xdr    sw_enb   sw_slowb vssa          sky130_fd_pr__res_high_po_1p41 l=22                                                  ; 6 kohm, about as tall as the first stage
xdc    sw_slowb vssa     sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                          ; 1 pF, releases 12 ns after sw_en at ss_cold and 6 ns at ff_hot
xdn1p  sw_norm  sw_slowb vdda     vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94            ; stacked pull-up, sw_slowb trips it at 0.4 V (ss_cold) to 0.7 V (ff_hot)
xdn2p  sw_nor   sw_enb   sw_norm  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdn1n  sw_nor   sw_slowb vssa     vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2n  sw_nor   sw_enb   vssa     vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi2p  sw_norb  sw_nor   vdda     vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26            ; squares the slow NOR edge
xdi2n  sw_norb  sw_nor   vssa     vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi3p  sw_late  sw_norb  vdda     vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58                 ; about 40 fF of tie gates
xdi3n  sw_late  sw_norb  vssa     vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- phase-1 shorts ----------------------------------------------------------
xsho   vdda vssa outp outn p1 tp_bootsw
xsh1   vdda vssa o1p  o1n  p1 tp_bootsw

* ---- wire ------------------------------------------------------------------
cw1    o1p   vssa 3f
cw2    o1n   vssa 3f
cw3    vtcm  vssa 2f

.ends tp_core
