* ============================================================================
* tp_clkgen.spice  non-overlapping phase generator and switch drivers
* ============================================================================
* PMOS logic devices are drawn at L = 0.18 um: at 0.15 um an off device leaks
* about 30 nA at ff and 85 C, which the power-down current cannot afford.

.subckt tp_clkgen vddd vssd clk sw_en hold1 p1 p1b p1e p1eb p2 p2b dlat

* Clock input and request gates
XMN1   ckb      clk      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small input load on the clock line
XMP1   ckb      clk      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x Wn
XMN2   ck       ckb      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three request gates
XMP2   ck       ckb      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Wn
XMN3   swb      sw_en    vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static enable
XMP3   swb      sw_en    vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x Wn
XMN4   t1       ck       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ t1 low while clk or hold1 high
XMN5   t1       hold1    vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XMP4   t1m      ck       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4x unit
XMP5   t1       hold1    t1m      vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4x unit
XMN6   t1b      t1       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement of t1
XMP6   t1b      t1       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x Wn
XMN7   r1       t1       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ phase-1 request
XMN8   r1       swb      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XMP7   r1m      t1       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4x unit
XMP8   r1       swb      r1m      vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4x unit
XMN9   r2       t1b      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ phase-2 request
XMN10  r2       swb      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XMP9   r2m      t1b      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4x unit
XMP10  r2       swb      r2m      vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4x unit

* Phase 1 gate, early phase 1 and its lag
* p1 is e1 OR its delayed copy, so it rises with p1e and falls after it.
XMN11  e1b      r1       e1m      vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase 1 waits for phase 2 off
XMN12  e1m      p2off    vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMP11  e1b      r1       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMP12  e1b      p2off    vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMN13  e1       e1b      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fans out to p1e driver, lag line and NOR
XMP13  e1       e1b      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Wn
XMN14  d1a      e1       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.37 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lag line, L sets the p1e lead
XMP14  d1a      e1       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.37 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x Wn
XMN15  d1b      d1a      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.37 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lag line, L sets the p1e lead
XMP15  d1b      d1a      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.37 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x Wn
XMN16  q1b      e1       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p1 rises with e1, falls with the lag line
XMN17  q1b      d1b      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down
XMP16  q1m      e1       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, 4x unit
XMP17  q1b      d1b      q1m      vddd sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, 4x unit

* p1e and p1eb drivers
XMN18  x1e      e1       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper to the p1e driver
XMP18  x1e      e1       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Wn
XMN19  p1e      x1e      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 60 fF of summing-node switch inputs
XMP19  p1e      x1e      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x Wn
XMN20  p1eb     p1e      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 30 fF
XMP20  p1eb     p1e      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x Wn

* p1 and p1b drivers
XMN21  y1a      q1b      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper, fanout 4
XMP21  y1a      q1b      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Wn
XMN22  y1b      y1a      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper, fanout 4
XMP22  y1b      y1a      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x Wn
XMN23  p1       y1b      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 300 fF of phase-1 switch inputs
XMP23  p1       y1b      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x Wn
XMN24  p1b      p1       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 fF, lags p1 by one stage
XMP24  p1b      p1       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x Wn

* Phase 1 off, delayed for the non-overlap
* Taken from p1b, the last phase-1 output to settle, so a heavier load
* delays phase 2 instead of eating into the non-overlap.
XMN25  o1a      p1b      vssd     vssd sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L sets the non-overlap, 0.6 ns at ff_cold
XMP25  o1a      p1b      vddd     vddd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x Wn
XMN26  p1off    o1a      vssd     vssd sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L sets the non-overlap, 0.6 ns at ff_cold
XMP26  p1off    o1a      vddd     vddd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x Wn

* Phase 2 gate and drivers
XMN27  f2b      r2       f2m      vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase 2 waits for phase 1 off
XMN28  f2m      p1off    vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMP27  f2b      r2       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMP28  f2b      p1off    vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMN29  f2       f2b      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper, fanout 3
XMP29  f2       f2b      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Wn
XMN30  y2b      f2       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper, fanout 4
XMP30  y2b      f2       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x Wn
XMN31  p2       y2b      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 300 fF of phase-2 switch inputs
XMP31  p2       y2b      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2x Wn
XMN32  p2b      p2       vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 fF, lags p2 by one stage
XMP32  p2b      p2       vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x Wn

* Phase 2 off, delayed for the non-overlap
* Taken from p2b for the same reason.
XMN33  o2a      p2b      vssd     vssd sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L sets the non-overlap, 0.6 ns at ff_cold
XMP33  o2a      p2b      vddd     vddd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x Wn
XMN34  p2off    o2a      vssd     vssd sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L sets the non-overlap, 0.6 ns at ff_cold
XMP34  p2off    o2a      vddd     vddd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x Wn

* Decision latch clock
XMN35  dla      clk      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own input stage, keeps the phase path unloaded
XMP35  dla      clk      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Wn
XMN36  dlat     dla      vssd     vssd sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 50 fF of latch clock inputs
XMP36  dlat     dla      vddd     vddd sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x Wn

* Wire loads
Cw1   ckb    vssd 1f $ wire
Cw2   ck     vssd 2f $ wire
Cw3   swb    vssd 1f $ wire
Cw4   t1     vssd 1f $ wire
Cw5   t1b    vssd 1f $ wire
Cw6   r1     vssd 1f $ wire
Cw7   r2     vssd 1f $ wire
Cw8   e1b    vssd 1f $ wire
Cw9   e1     vssd 2f $ wire
Cw10  d1a    vssd 1f $ wire
Cw11  d1b    vssd 1f $ wire
Cw12  q1b    vssd 1f $ wire
Cw13  x1e    vssd 1f $ wire
Cw14  y1a    vssd 1f $ wire
Cw15  y1b    vssd 2f $ wire
Cw16  o1a    vssd 1f $ wire
Cw17  p1off  vssd 1f $ wire
Cw18  f2b    vssd 1f $ wire
Cw19  f2     vssd 1f $ wire
Cw20  y2b    vssd 2f $ wire
Cw21  o2a    vssd 1f $ wire
Cw22  p2off  vssd 1f $ wire
Cw23  p1     vssd 5f $ wire
Cw24  p1b    vssd 5f $ wire
Cw25  p1e    vssd 3f $ wire
Cw26  p1eb   vssd 3f $ wire
Cw27  p2     vssd 5f $ wire
Cw28  p2b    vssd 5f $ wire
Cw29  dla    vssd 1f $ wire
Cw30  dlat   vssd 3f $ wire
.ends tp_clkgen
