* ============================================================================
* tp_sc.spice  unit capacitors, Cf, sampling and reference switches
* ============================================================================
* PMOS logic devices are drawn at L = 0.18 um: at 0.15 um an off device leaks
* about 30 nA at ff and 85 C, which the power-down current cannot afford.

.subckt tp_sc vdda vssa inp inn refp refn vcm vcmi sump sumn outp outn p1 p1b
+ p1e p1eb p2 p2b dlat dec_up0 dec_up1 dec_up2 dec_up3 dec_dn0 dec_dn1 dec_dn2 dec_dn3

* ---- capacitors ------------------------------------------------------------
* Top plates (c0) face the summing nodes, bottom plates the switches.
xcup0    sump    bp0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; Cu 200 fF: the input pair's share of the summing node falls, so F rises
xcup1    sump    bp1     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup2    sump    bp2     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcup3    sump    bp3     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun0    sumn    bn0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun1    sumn    bn1     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun2    sumn    bn2     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcun3    sumn    bn3     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfp     sump    outp    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; Cf = Cu
xcfn     sumn    outn    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---- summing nodes to vcmi, early phase 1 ----------------------------------
xsvp     vdda vssa vcmi sump p1e  tp_bootsw
xsvn     vdda vssa vcmi sumn p1e  tp_bootsw

* ---- input sampling, phase 1 -----------------------------------------------
xsip0    vdda vssa inp  bp0  p1   tp_bootsw
xsip1    vdda vssa inp  bp1  p1   tp_bootsw
xsip2    vdda vssa inp  bp2  p1   tp_bootsw
xsip3    vdda vssa inp  bp3  p1   tp_bootsw
xsin0    vdda vssa inn  bn0  p1   tp_bootsw
xsin1    vdda vssa inn  bn1  p1   tp_bootsw
xsin2    vdda vssa inn  bn2  p1   tp_bootsw
xsin3    vdda vssa inn  bn3  p1   tp_bootsw

* ---- references, phase 2 ---------------------------------------------------
* p side: refp on dec_up, refn on dec_dn, else vcm. n side the opposite.
* The vcm switch boosts its gate 0.6 ns (ff) to 1.3 ns (ss) after selc, and
* until then a plate coming down from refp barely moves, its NMOS source at
* vcm with about 0.7 V of gate drive. A plain transmission gate beside it
* carries the plate most of the way at once; the boosted NMOS finishes it.
* unit 0
xrpp0    bp0     selub0  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58 ; 265 ohm at 1.3 V, ss_hot
xrnp0    bp0     seld0   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58 ; 247 ohm at 0.5 V, ss_hot
xcmp0    vdda vssa vcm  bp0  selc0 tp_bootsw
xcqp0    bp0     selcb0  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58 ; passes the plate from refp
xcrp0    bp0     selc0   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58 ; from refn
xrpn0    bn0     seldb0  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58
xrnn0    bn0     selu0   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xcmn0    vdda vssa vcm  bn0  selc0 tp_bootsw
xcqn0    bn0     selcb0  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xcrn0    bn0     selc0   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
* unit 1
xrpp1    bp1     selub1  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58
xrnp1    bp1     seld1   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xcmp1    vdda vssa vcm  bp1  selc1 tp_bootsw
xcqp1    bp1     selcb1  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xcrp1    bp1     selc1   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xrpn1    bn1     seldb1  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58
xrnn1    bn1     selu1   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xcmn1    vdda vssa vcm  bn1  selc1 tp_bootsw
xcqn1    bn1     selcb1  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xcrn1    bn1     selc1   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
* unit 2
xrpp2    bp2     selub2  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58
xrnp2    bp2     seld2   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xcmp2    vdda vssa vcm  bp2  selc2 tp_bootsw
xcqp2    bp2     selcb2  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xcrp2    bp2     selc2   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xrpn2    bn2     seldb2  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58
xrnn2    bn2     selu2   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xcmn2    vdda vssa vcm  bn2  selc2 tp_bootsw
xcqn2    bn2     selcb2  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xcrn2    bn2     selc2   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
* unit 3
xrpp3    bp3     selub3  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58
xrnp3    bp3     seld3   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xcmp3    vdda vssa vcm  bp3  selc3 tp_bootsw
xcqp3    bp3     selcb3  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xcrp3    bp3     selc3   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xrpn3    bn3     seldb3  refp    vdda  sky130_fd_pr__pfet_01v8 w=26    l=0.15 ad=7.54   as=7.54   pd=52.58  ps=52.58
xrnn3    bn3     selu3   refn    vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xcmn3    vdda vssa vcm  bn3  selc3 tp_bootsw
xcqn3    bn3     selcb3  vcm     vdda  sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xcrn3    bn3     selc3   vcm     vssa  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58

* ---- decision latches and select logic -------------------------------------
* Latches are transparent while clk is low and hold from its rising edge (dlat)
* until clk falls again. Each decision reaches its latch through four slow
* inverters (0.46 ns at ff_cold to 0.82 ns at ss_hot), longer than the clock's
* path to the latch, so what the latch holds was driven at least 0.3 ns (ff)
* to 0.5 ns (ss) before clk rose, and a decision reset on the rising edge never reaches
* the plates before phase 2 falls. A decision changed in a held phase 2 still
* does. A decision valid 0.5 ns after clk falls is at the selects 0.6 to 1 ns
* later, ahead of phase 2 (1.78 ns after clk falls at ff_cold).
* Each select also needs p1b, which keeps phase 2 switches open in phase 1;
* dec_dn is ignored when dec_up is also set, so refp and refn never meet.
* latch clock
xdlp     dlatb   dlat    vdda    vdda  sky130_fd_pr__pfet_01v8 w=1.68  l=0.18 ad=0.4872 as=0.4872 pd=3.94   ps=3.94 ; drives 32 latch gates
xdln     dlatb   dlat    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* unit 0
xeu00p   up0a    dec_up0 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26 ; holds the decision past the latch closing
xeu00n   up0a    dec_up0 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu01p   up0b    up0a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu01n   up0b    up0a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu02p   up0c    up0b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu02n   up0c    up0b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu03p   up0d    up0c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu03n   up0d    up0c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu0ti   lu0x    dlatb     up0d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 ; transparent while clk low
xlu0tj   lu0x    dlat      up0d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu0ap   uqb0    lu0x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu0an   uqb0    lu0x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu0bp   uq0     uqb0    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu0bn   uq0     uqb0    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu0fi   lu0x    dlat      uq0     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu0fj   lu0x    dlatb     uq0     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed00p   dn0a    dec_dn0 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed00n   dn0a    dec_dn0 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed01p   dn0b    dn0a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed01n   dn0b    dn0a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed02p   dn0c    dn0b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed02n   dn0c    dn0b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed03p   dn0d    dn0c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed03n   dn0d    dn0c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld0ti   ld0x    dlatb     dn0d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld0tj   ld0x    dlat      dn0d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld0ap   dqb0    ld0x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld0an   dqb0    ld0x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld0bp   dq0     dqb0    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld0bn   dq0     dqb0    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld0fi   ld0x    dlat      dq0     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld0fj   ld0x    dlatb     dq0     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xgu0p0   nu0     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu0p1   nu0     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu0p2   nu0     uq0     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu0n0   nu0     p2      gu0s0   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu0n1   gu0s0   p1b     gu0s1   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu0n2   gu0s1   uq0     vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbu0p    selu0   nu0     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58 ; 8 um NMOS gate
xbu0n    selu0   nu0     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcu0p    selub0  selu0   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58 ; 26 um PMOS gate
xcu0n    selub0  selu0   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgd0p0   nd0     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd0p1   nd0     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd0p2   nd0     dq0     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd0p3   nd0     uqb0    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd0n0   nd0     p2      gd0s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd0n1   gd0s0   p1b     gd0s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd0n2   gd0s1   dq0     gd0s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd0n3   gd0s2   uqb0    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbd0p    seld0   nd0     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbd0n    seld0   nd0     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcd0p    seldb0  seld0   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcd0n    seldb0  seld0   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgc0p0   nc0     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc0p1   nc0     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc0p2   nc0     uqb0    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc0p3   nc0     dqb0    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc0n0   nc0     p2      gc0s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc0n1   gc0s0   p1b     gc0s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc0n2   gc0s1   uqb0    gc0s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc0n3   gc0s2   dqb0    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbc0p    selc0   nc0     vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58 ; two switches and the 8 um NMOS gates
xbc0n    selc0   nc0     vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xcc0p    selcb0  selc0   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58 ; 12 um PMOS gates
xcc0n    selcb0  selc0   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* unit 1
xeu10p   up1a    dec_up1 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu10n   up1a    dec_up1 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu11p   up1b    up1a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu11n   up1b    up1a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu12p   up1c    up1b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu12n   up1c    up1b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu13p   up1d    up1c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu13n   up1d    up1c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1ti   lu1x    dlatb     up1d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1tj   lu1x    dlat      up1d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1ap   uqb1    lu1x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu1an   uqb1    lu1x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1bp   uq1     uqb1    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu1bn   uq1     uqb1    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1fi   lu1x    dlat      uq1     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu1fj   lu1x    dlatb     uq1     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed10p   dn1a    dec_dn1 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed10n   dn1a    dec_dn1 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed11p   dn1b    dn1a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed11n   dn1b    dn1a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed12p   dn1c    dn1b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed12n   dn1c    dn1b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed13p   dn1d    dn1c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed13n   dn1d    dn1c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld1ti   ld1x    dlatb     dn1d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld1tj   ld1x    dlat      dn1d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld1ap   dqb1    ld1x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld1an   dqb1    ld1x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld1bp   dq1     dqb1    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld1bn   dq1     dqb1    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld1fi   ld1x    dlat      dq1     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld1fj   ld1x    dlatb     dq1     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xgu1p0   nu1     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu1p1   nu1     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu1p2   nu1     uq1     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu1n0   nu1     p2      gu1s0   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu1n1   gu1s0   p1b     gu1s1   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu1n2   gu1s1   uq1     vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbu1p    selu1   nu1     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbu1n    selu1   nu1     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcu1p    selub1  selu1   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcu1n    selub1  selu1   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgd1p0   nd1     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd1p1   nd1     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd1p2   nd1     dq1     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd1p3   nd1     uqb1    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd1n0   nd1     p2      gd1s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd1n1   gd1s0   p1b     gd1s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd1n2   gd1s1   dq1     gd1s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd1n3   gd1s2   uqb1    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbd1p    seld1   nd1     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbd1n    seld1   nd1     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcd1p    seldb1  seld1   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcd1n    seldb1  seld1   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgc1p0   nc1     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc1p1   nc1     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc1p2   nc1     uqb1    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc1p3   nc1     dqb1    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc1n0   nc1     p2      gc1s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc1n1   gc1s0   p1b     gc1s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc1n2   gc1s1   uqb1    gc1s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc1n3   gc1s2   dqb1    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbc1p    selc1   nc1     vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xbc1n    selc1   nc1     vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xcc1p    selcb1  selc1   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcc1n    selcb1  selc1   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* unit 2
xeu20p   up2a    dec_up2 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu20n   up2a    dec_up2 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu21p   up2b    up2a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu21n   up2b    up2a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu22p   up2c    up2b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu22n   up2c    up2b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu23p   up2d    up2c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu23n   up2d    up2c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2ti   lu2x    dlatb     up2d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2tj   lu2x    dlat      up2d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2ap   uqb2    lu2x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu2an   uqb2    lu2x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2bp   uq2     uqb2    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu2bn   uq2     uqb2    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2fi   lu2x    dlat      uq2     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu2fj   lu2x    dlatb     uq2     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed20p   dn2a    dec_dn2 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed20n   dn2a    dec_dn2 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed21p   dn2b    dn2a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed21n   dn2b    dn2a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed22p   dn2c    dn2b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed22n   dn2c    dn2b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed23p   dn2d    dn2c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed23n   dn2d    dn2c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld2ti   ld2x    dlatb     dn2d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld2tj   ld2x    dlat      dn2d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld2ap   dqb2    ld2x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld2an   dqb2    ld2x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld2bp   dq2     dqb2    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld2bn   dq2     dqb2    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld2fi   ld2x    dlat      dq2     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld2fj   ld2x    dlatb     dq2     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xgu2p0   nu2     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu2p1   nu2     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu2p2   nu2     uq2     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu2n0   nu2     p2      gu2s0   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu2n1   gu2s0   p1b     gu2s1   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu2n2   gu2s1   uq2     vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbu2p    selu2   nu2     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbu2n    selu2   nu2     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcu2p    selub2  selu2   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcu2n    selub2  selu2   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgd2p0   nd2     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd2p1   nd2     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd2p2   nd2     dq2     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd2p3   nd2     uqb2    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd2n0   nd2     p2      gd2s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd2n1   gd2s0   p1b     gd2s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd2n2   gd2s1   dq2     gd2s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd2n3   gd2s2   uqb2    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbd2p    seld2   nd2     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbd2n    seld2   nd2     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcd2p    seldb2  seld2   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcd2n    seldb2  seld2   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgc2p0   nc2     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc2p1   nc2     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc2p2   nc2     uqb2    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc2p3   nc2     dqb2    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc2n0   nc2     p2      gc2s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc2n1   gc2s0   p1b     gc2s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc2n2   gc2s1   uqb2    gc2s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc2n3   gc2s2   dqb2    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbc2p    selc2   nc2     vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xbc2n    selc2   nc2     vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xcc2p    selcb2  selc2   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcc2n    selcb2  selc2   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* unit 3
xeu30p   up3a    dec_up3 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu30n   up3a    dec_up3 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu31p   up3b    up3a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu31n   up3b    up3a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu32p   up3c    up3b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu32n   up3c    up3b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xeu33p   up3d    up3c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xeu33n   up3d    up3c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3ti   lu3x    dlatb     up3d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3tj   lu3x    dlat      up3d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3ap   uqb3    lu3x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu3an   uqb3    lu3x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3bp   uq3     uqb3    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlu3bn   uq3     uqb3    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3fi   lu3x    dlat      uq3     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlu3fj   lu3x    dlatb     uq3     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed30p   dn3a    dec_dn3 vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed30n   dn3a    dec_dn3 vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed31p   dn3b    dn3a    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed31n   dn3b    dn3a    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed32p   dn3c    dn3b    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed32n   dn3c    dn3b    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xed33p   dn3d    dn3c    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xed33n   dn3d    dn3c    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld3ti   ld3x    dlatb     dn3d     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld3tj   ld3x    dlat      dn3d     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld3ap   dqb3    ld3x    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld3an   dqb3    ld3x    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld3bp   dq3     dqb3    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xld3bn   dq3     dqb3    vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld3fi   ld3x    dlat      dq3     vssa  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xld3fj   ld3x    dlatb     dq3     vdda  sky130_fd_pr__pfet_01v8 w=0.42  l=0.18 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xgu3p0   nu3     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu3p1   nu3     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu3p2   nu3     uq3     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu3n0   nu3     p2      gu3s0   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu3n1   gu3s0   p1b     gu3s1   vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgu3n2   gu3s1   uq3     vssa    vssa  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbu3p    selu3   nu3     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbu3n    selu3   nu3     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcu3p    selub3  selu3   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcu3n    selub3  selu3   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgd3p0   nd3     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd3p1   nd3     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd3p2   nd3     dq3     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd3p3   nd3     uqb3    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgd3n0   nd3     p2      gd3s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd3n1   gd3s0   p1b     gd3s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd3n2   gd3s1   dq3     gd3s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgd3n3   gd3s2   uqb3    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbd3p    seld3   nd3     vdda    vdda  sky130_fd_pr__pfet_01v8 w=2     l=0.18 ad=0.58   as=0.58   pd=4.58   ps=4.58
xbd3n    seld3   nd3     vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcd3p    seldb3  seld3   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcd3n    seldb3  seld3   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xgc3p0   nc3     p2      vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc3p1   nc3     p1b     vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc3p2   nc3     uqb3    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc3p3   nc3     dqb3    vdda    vdda  sky130_fd_pr__pfet_01v8 w=0.84  l=0.18 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xgc3n0   nc3     p2      gc3s0   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc3n1   gc3s0   p1b     gc3s1   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc3n2   gc3s1   uqb3    gc3s2   vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xgc3n3   gc3s2   dqb3    vssa    vssa  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xbc3p    selc3   nc3     vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xbc3n    selc3   nc3     vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xcc3p    selcb3  selc3   vdda    vdda  sky130_fd_pr__pfet_01v8 w=4     l=0.18 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcc3n    selcb3  selc3   vssa    vssa  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- wire -------------------------------------------------------------------
cw1      sump    vssa 4f
cw2      sumn    vssa 4f
cw3      bp0     vssa 3f
cw4      bn0     vssa 3f
cw5      bp1     vssa 3f
cw6      bn1     vssa 3f
cw7      bp2     vssa 3f
cw8      bn2     vssa 3f
cw9      bp3     vssa 3f
cw10     bn3     vssa 3f
cw11     selu0   vssa 2f
cw12     selub0  vssa 2f
cw13     seld0   vssa 2f
cw14     seldb0  vssa 2f
cw15     selc0   vssa 2f
cw16     selu1   vssa 2f
cw17     selub1  vssa 2f
cw18     seld1   vssa 2f
cw19     seldb1  vssa 2f
cw20     selc1   vssa 2f
cw21     selu2   vssa 2f
cw22     selub2  vssa 2f
cw23     seld2   vssa 2f
cw24     seldb2  vssa 2f
cw25     selc2   vssa 2f
cw26     selu3   vssa 2f
cw27     selub3  vssa 2f
cw28     seld3   vssa 2f
cw29     seldb3  vssa 2f
cw30     selc3   vssa 2f
cw31     selcb0  vssa 2f
cw32     selcb1  vssa 2f
cw33     selcb2  vssa 2f
cw34     selcb3  vssa 2f

.ends tp_sc
