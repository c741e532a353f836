tp_clkgen unit bench: non-overlap, p1e lead, phase-2 delay and width, dlat at 20 MHz
* ============================================================================
* clkgen_unit.sp  tp_clkgen timing at 20 MHz with estimated switch loads
* ============================================================================
.include ../cells/tp_clkgen.spice

* Switch loads
.param cl_p1=300f cl_p1b=150f cl_p1e=60f cl_p1eb=30f cl_p2=300f cl_p2b=150f cl_dlat=50f
.param vlo={0.1*vdd} vmid={0.5*vdd} vhi={0.9*vdd}

* Supplies and sources
Vdd   vddd 0 {vdd}
Vss   vssd 0 0
Vclk  clks 0 PULSE(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
Rclk  clks clk 50
Vsw   sws  0 PWL(0 0 60.5n 0 60.7n {vdd} 395n {vdd} 395.2n 0)
Rsw   sws  sw_en 50
Vhold holds 0 PWL(0 {vdd} 160.5n {vdd} 160.7n 0)
Rhold holds hold1 50

Xclk vddd vssd clk sw_en hold1 p1 p1b p1e p1eb p2 p2b dlat tp_clkgen
C1 p1   0 {cl_p1}
C2 p1b  0 {cl_p1b}
C3 p1e  0 {cl_p1e}
C4 p1eb 0 {cl_p1eb}
C5 p2   0 {cl_p2}
C6 p2b  0 {cl_p2b}
C7 dlat 0 {cl_dlat}

* ---- Initial state --------------------------------------------------------
* The run starts with clk low, sw_en low and hold1 high, so every phase is off
* and every gate's level follows from those three inputs. The operating point
* is seeded with that state: unseeded, gmin stepping fails at four corners, and
* at ff_cold source stepping fails too and ngspice falls back to a transient
* operating point.
.nodeset v(xclk.ckb)={vdd}   v(xclk.ck)=0       v(xclk.swb)={vdd}  v(xclk.t1)=0
.nodeset v(xclk.t1m)={vdd}   v(xclk.t1b)={vdd}  v(xclk.r1)=0       v(xclk.r1m)={vdd}
.nodeset v(xclk.r2)=0        v(xclk.e1b)={vdd}  v(xclk.e1m)=0      v(xclk.e1)=0
.nodeset v(xclk.d1a)={vdd}   v(xclk.d1b)=0      v(xclk.q1b)={vdd}  v(xclk.q1m)={vdd}
.nodeset v(xclk.y1a)=0       v(xclk.y1b)={vdd}  v(p1)=0            v(p1b)={vdd}
.nodeset v(xclk.x1e)={vdd}   v(p1e)=0           v(p1eb)={vdd}      v(xclk.o1a)=0
.nodeset v(xclk.p1off)={vdd} v(xclk.f2b)={vdd}  v(xclk.f2m)=0      v(xclk.f2)=0
.nodeset v(xclk.y2b)={vdd}   v(p2)=0            v(p2b)={vdd}       v(xclk.o2a)=0
.nodeset v(xclk.p2off)={vdd} v(xclk.dla)={vdd}  v(dlat)=0

.tran 5p 420n

* ---- Static states --------------------------------------------------------
* sw_en low with clk low (45 ns) and high (15 ns), hold1 high with clk low (100 ns), pd at 410 ns
.meas tran off_p1   MAX v(p1)  FROM=12n TO=58n
.meas tran off_p1e  MAX v(p1e) FROM=12n TO=58n
.meas tran off_p2   MAX v(p2)  FROM=12n TO=58n
.meas tran off_p1b  MIN v(p1b) FROM=12n TO=58n
.meas tran off_p1eb MIN v(p1eb) FROM=12n TO=58n
.meas tran off_p2b  MIN v(p2b) FROM=12n TO=58n
.meas tran hold_p1  MIN v(p1)  FROM=64n TO=158n
.meas tran hold_p1e MIN v(p1e) FROM=64n TO=158n
.meas tran hold_p2  MAX v(p2)  FROM=64n TO=158n
.meas tran pd_p1    MAX v(p1)  FROM=398n TO=420n
.meas tran pd_p2    MAX v(p2)  FROM=398n TO=420n
.meas tran pd_p1e   MAX v(p1e) FROM=398n TO=420n
.meas tran static_max_off_v PARAM='max(max(max(off_p1, off_p1e), max(off_p2, pd_p1)), max(max(pd_p2, pd_p1e), hold_p2))'
.meas tran static_min_on_v  PARAM='min(min(min(off_p1b, off_p1eb), off_p2b), min(hold_p1, hold_p1e))'
.meas tran static_errors    PARAM='(static_max_off_v > vlo ? 1 : 0) + (static_min_on_v < vhi ? 1 : 0)'

* ---- Edges of the cycle from 285 ns: clk falls at 285, rises at 310 --------
.meas tran tc_f   WHEN v(clk)=vmid  FALL=1 TD=280n
.meas tran tc_r   WHEN v(clk)=vmid  RISE=1 TD=300n
.meas tran tc_r2  WHEN v(clk)=vmid  RISE=1 TD=350n
.meas tran t1e_f  WHEN v(p1e)=vmid  FALL=1 TD=280n
.meas tran t1_f   WHEN v(p1)=vmid   FALL=1 TD=280n
.meas tran t2_r   WHEN v(p2)=vmid   RISE=1 TD=280n
.meas tran t2_f   WHEN v(p2)=vmid   FALL=1 TD=300n

* Phase 1 off: the latest of p1, p1e low and p1b, p1eb high
.meas tran a1_f   WHEN v(p1)=vlo    FALL=1 TD=280n
.meas tran a1e_f  WHEN v(p1e)=vlo   FALL=1 TD=280n
.meas tran a1b_r  WHEN v(p1b)=vhi   RISE=1 TD=280n
.meas tran a1eb_r WHEN v(p1eb)=vhi  RISE=1 TD=280n
* Phase 2 on: the earliest of p2 high and p2b low
.meas tran a2_r   WHEN v(p2)=vlo    RISE=1 TD=280n
.meas tran a2_r90 WHEN v(p2)=vhi    RISE=1 TD=280n
.meas tran a1_f90 WHEN v(p1)=vhi    FALL=1 TD=280n
.meas tran a2b_f  WHEN v(p2b)=vhi   FALL=1 TD=280n
* Phase 2 off
.meas tran b2_f   WHEN v(p2)=vlo    FALL=1 TD=300n
.meas tran b2b_r  WHEN v(p2b)=vhi   RISE=1 TD=300n
* Decision latch closes before phase 2 starts to fall
.meas tran tl_r   WHEN v(dlat)=vmid RISE=1 TD=300n
.meas tran t2_f90 WHEN v(p2)=vhi    FALL=1 TD=300n
* Phase 1 on
.meas tran b1_r   WHEN v(p1)=vlo    RISE=1 TD=300n
.meas tran b1e_r  WHEN v(p1e)=vlo   RISE=1 TD=300n
.meas tran b1b_f  WHEN v(p1b)=vhi   FALL=1 TD=300n
.meas tran b1eb_f WHEN v(p1eb)=vhi  FALL=1 TD=300n

* ---- Figures ---------------------------------------------------------------
.meas tran nonoverlap_fall_ns PARAM='(min(a2_r, a2b_f) - max(max(a1_f, a1e_f), max(a1b_r, a1eb_r))) * 1e9'
.meas tran nonoverlap_rise_ns PARAM='(min(min(b1_r, b1e_r), min(b1b_f, b1eb_f)) - max(b2_f, b2b_r)) * 1e9'
.meas tran nonoverlap_ns      PARAM='min(nonoverlap_fall_ns, nonoverlap_rise_ns)'
.meas tran p1e_lead_ns        PARAM='(t1_f - t1e_f) * 1e9'
.meas tran p2_delay_ns        PARAM='(t2_r - tc_f) * 1e9'
.meas tran p2_fall_ns         PARAM='(t2_f - tc_r) * 1e9'
.meas tran p2_width_ns        PARAM='(t2_f - t2_r) * 1e9'

.meas tran p2_rise_ns         PARAM='(a2_r90 - a2_r) * 1e9'
.meas tran p1_fall_ns         PARAM='(a1_f - a1_f90) * 1e9'
.meas tran dlat_delay_ns      PARAM='(tl_r - tc_r) * 1e9'
.meas tran dlat_margin_ns     PARAM='(t2_f90 - tl_r) * 1e9'
.meas tran period_ns          PARAM='(tc_r2 - tc_r) * 1e9'
.meas tran i_avg              AVG i(Vdd) FROM=310n TO=360n
.meas tran p_uw               PARAM='-i_avg * vdd * 1e6'

.end
