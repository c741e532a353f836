* bootsw_unit: tp_bootsw on-resistance, terminal-pair stress and droop
* ============================================================================
* bootsw_unit.sp  tp_bootsw resistance, overstress and droop testbench
* ============================================================================

.include ../cells/tp_bootsw.spice

* ---- supplies and drive ----------------------------------------------------
vdd    vdd  0  {vdd}
vss    vss  0  0
von    onr  0  pulse(0 {vdd} 20n 200p 200p 119.8n 150n)
ron    onr  on 50

* cases of 150 ns: (in, out before close) = (0.5, 1.3) (1.3, 0.5) (0.9, 0.5) (0.9, 1.3)
vin    in   0  pwl(0 0.5  145n 0.5  146n 1.3  295n 1.3  296n 0.9  595n 0.9)
vpre   pre  0  pwl(0 1.3  145n 1.3  146n 0.5  295n 0.5  445n 0.5  446n 1.3  595n 1.3)
spre   pre  out prec 0 swpre
vprec  prec 0  pulse(1 0 19.5n 100p 100p 130.3n 150n)
.model swpre sw vt=0.5 vh=0.05 ron=100 roff=1e12

* ---- switch and load -------------------------------------------------------
x1     vdd  vss  in  out  on  tp_bootsw
xcl    out  vss  sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
iload  out  vss  pwl(0 0  60n 0  61n 100u  134n 100u  135n 0
+                    210n 0 211n 100u 284n 100u 285n 0
+                    360n 0 361n 100u 434n 100u 435n 0
+                    510n 0 511n 100u 584n 100u 585n 0)

.tran 20p 600n

.control
tran 20p 600n
let vdrop = v(in)-v(out)
let vgate = v(x1.gate)-v(in)
let vd05 = -1
let vd13 = -1
let vd09 = -1
let g0a = -1
let g0b = -1
let g1a = -1
let g1b = -1
let step1 = -1
let tboost = -1
let qoff = 0
meas tran vd05 avg vdrop from=100n to=134n
meas tran vd13 avg vdrop from=250n to=284n
meas tran vd09 avg vdrop from=400n to=434n
meas tran g0a find vgate at=25n
meas tran g0b find vgate at=125n
meas tran g1a find vgate at=175n
meas tran g1b find vgate at=275n
meas tran step1 find v(x1.gate) when v(x1.bot)=0.05 rise=1
meas tran tboost when v(x1.bot)=0.25 rise=2
meas tran qoff integ i(vin) from=289n to=293n
if vd05 <= 0 | vd13 <= 0 | vd09 <= 0 | g0a <= 0 | g0b <= 0 | g1a <= 0 | g1b <= 0 | step1 <= 0 | tboost <= 0
  echo measure failed
  quit 1
end
let r05 = vd05/100u
let r13 = vd13/100u
let r09 = vd09/100u
let droop = 1000*max(abs(g0a-g0b), abs(g1a-g1b))
let boost = g1a
let delay = 1e9*(tboost-170.1n)
let vmain = max(vecmax(abs(v(x1.gate)-v(in))), vecmax(abs(v(x1.gate)-v(out))))
echo r_on_0p5_ohm = $&r05
echo r_on_0p9_ohm = $&r09
echo r_on_1p3_ohm = $&r13
echo v_gs_boost = $&boost
echo v_step1 = $&step1
echo boost_delay_ns = $&delay
let qoff = 1e15*qoff
echo q_in_off_fc = $&qoff
echo droop_mv_100ns = $&droop
echo v_main_gate_max = $&vmain
let vsup = v(vdd)[0]
.endc

* ---- terminal pairs of every device ---------------------------------------
.save all
.include boot_unit_pairs.inc
.include meas/stress.inc

.control
let over = boot_pair_max_v - vsup
echo v_pair_max = $&boot_pair_max_v
echo v_over_vdd = $&over
echo v_bulk_pair_max = $&boot_body_max_v
.endc
.end
