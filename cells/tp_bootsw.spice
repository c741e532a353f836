* ============================================================================
* tp_bootsw.spice  bootstrapped NMOS switch, two-step close
* ============================================================================
* PMOS logic devices are drawn at L = 0.18 um: at 0.15 um an off device leaks
* about 30 nA at ff and 85 C, which the power-down current cannot afford.
* The gate first rises to about vdd through xtg while the bottom plate is held
* at vss, and the bottom plate moves to in only when the delayed enable d rises.
* d falls with on, so at turn-off the bottom plate drops first, then wg and the
* gate are pulled down. While the bottom plate drops, xbin still conducts and
* draws about 25 fC from in; keep in on the low-impedance side.

.subckt tp_bootsw vdd vss in out on

* ---- switch ----------------------------------------------------------------
xmain  out  gate in   vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; 245 ohm at 1.3 V, ss_hot

* ---- bootstrap capacitor -----------------------------------------------------
xcb    top  bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                          ; 200 fF, Vgs 0.84 vdd
xtc    top  gate vdd  top  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; recharge while gate low
xbn    bot  db   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   ; holds bot through step 1

* ---- gate from the top plate -----------------------------------------------
xtg    gate xg   top  top  sky130_fd_pr__pfet_01v8 w=3    l=0.18 ad=0.87  as=0.87  pd=6.58  ps=6.58   ; charges the gate side in ~0.1 ns
xxp    xg   gate top  top  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
xxn1   xg   on   bot  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; starts step 1
xxn2   xg   gate bot  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; holds xg at bot while boosted

* ---- turn-on kick ------------------------------------------------------------
* The falling xg is coupled onto gate through xtg while the pull-down still
* holds it, and gate dipped 19 mV below vss. The rising edge of on cancels it.
xck    on   gate sky130_fd_pr__cap_mim_m3_1 w=1    l=1                            ; dip 19 mV to under 4 mV at ff_hot

* ---- gate pull-down, cascoded -----------------------------------------------
* A released cascode source left floating stays near vss while the gate above
* it is boosted (2.05 V across xgc at ss, 1.9 V, -40 C), so xgu holds it at
* vdd exactly while gdn is low. At turn-on xgu and xgc also lift the gate
* towards vdd - Vt beside xtg.
xgc    gate vdd  ng   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; gate below 0.4 V within 0.5 ns of on falling
xgd    ng   gdn  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xgu    ng   gdn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; ng at vdd while released, so xgc sees gate - vdd

* ---- bottom plate to in ----------------------------------------------------
xbin   bot  wg   in   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; slow boost edge, small turn-off current from in
xw     wg   qg   top  top  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; wg keeps up with top
xqp    qg   wg   top  top  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak, lost to xq1
xq1    qg   d    bot  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; starts step 2
xq2    qg   wg   bot  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xwc    wg   vdd  nw   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; overpowers xw at turn-off
xwd    nw   wpd  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xwu    nw   wpd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; same for xwc under the boosted wg

* ---- control logic ---------------------------------------------------------
xi1p   onb  on   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xi1n   onb  on   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xi2p   late onb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xi2n   late onb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* gdn = nor(on, late): releases with on, asserts after the bottom plate has dropped
xg1p   gm   on   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xg2p   gdn  late gm   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xg1n   gdn  on   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xg2n   gdn  late vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* boost delay, two stacked inverters into MIM loads
* The rail-gated devices sit at the output side, so no switching gate couples
* its edge straight onto n1 or n2.
xd1p   s1p  late vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1q   n1   vss  s1p  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1n   s1n  late vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xd1m   n1   vdd  s1n  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xc1    n1   vss  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xd2p   s2p  n1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2q   n2   vss  s2p  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; boost 0.6 ns (ff) to 1.3 ns (ss) after on
xd2n   s2n  n1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2m   n2   vdd  s2n  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xc2    n2   vss  sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* db = nand(on, delayed on), d = not db
xa1p   db   on   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xa2p   db   n2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
xa1n   db   n2   na   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xa2n   na   on   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xi3p   d    db   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xi3n   d    db   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* wpd = nor(d, dd): releases wg with d, pulls it down once bot is at vss
xe1p   dbb  d    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xe1n   dbb  d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xe2p   dd   dbb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xe2n   dd   dbb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xf1p   fm   d    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xf2p   wpd  dd   fm   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xf1n   wpd  d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xf2n   wpd  dd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---- wire ------------------------------------------------------------------
cw1    top  vss  2f
cw2    gate vss  2f
cw3    bot  vss  2f
cw4    onb  vss  1f
cw5    late vss  1f
cw6    gdn  vss  1f
cw7    db   vss  1f
cw8    d    vss  1f
cw9    dbb  vss  1f
cw10   dd   vss  1f
cw11   wpd  vss  1f

.ends tp_bootsw
