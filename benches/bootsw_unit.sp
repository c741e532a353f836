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
let vgt = 0
let vgb = 0
* terminal pairs of every device
let p = vecmax(abs(v(x1.gate)-v(in)))
if p > vgt
 let vgt = p
 echo worst xmain_gs $&p
end
let p = vecmax(abs(v(x1.gate)-v(out)))
if p > vgt
 let vgt = p
 echo worst xmain_gd $&p
end
let p = vecmax(abs(v(out)-v(in)))
if p > vgt
 let vgt = p
 echo worst xmain_ds $&p
end
let p = vecmax(abs(v(x1.gate)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xmain_gb $&p
end
let p = vecmax(abs(v(out)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xmain_db $&p
end
let p = vecmax(abs(v(in)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xmain_sb $&p
end
let p = vecmax(abs(v(x1.gate)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xtc_gs $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xtc_gd $&p
end
let p = vecmax(abs(v(x1.top)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xtc_ds $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xtc_gb $&p
end
let p = vecmax(abs(v(x1.top)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xtc_db $&p
end
let p = vecmax(abs(v(vdd)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xtc_sb $&p
end
let p = vecmax(abs(v(x1.db)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xbn_gs $&p
end
let p = vecmax(abs(v(x1.db)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xbn_gd $&p
end
let p = vecmax(abs(v(x1.bot)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xbn_ds $&p
end
let p = vecmax(abs(v(x1.db)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xbn_gb $&p
end
let p = vecmax(abs(v(x1.bot)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xbn_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xbn_sb $&p
end
let p = vecmax(abs(v(x1.xg)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xtg_gs $&p
end
let p = vecmax(abs(v(x1.xg)-v(x1.gate)))
if p > vgt
 let vgt = p
 echo worst xtg_gd $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xtg_ds $&p
end
let p = vecmax(abs(v(x1.xg)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xtg_gb $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xtg_db $&p
end
let p = vecmax(abs(v(x1.top)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xtg_sb $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xxp_gs $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.xg)))
if p > vgt
 let vgt = p
 echo worst xxp_gd $&p
end
let p = vecmax(abs(v(x1.xg)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xxp_ds $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xxp_gb $&p
end
let p = vecmax(abs(v(x1.xg)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xxp_db $&p
end
let p = vecmax(abs(v(x1.top)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xxp_sb $&p
end
let p = vecmax(abs(v(on)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xxn1_gs $&p
end
let p = vecmax(abs(v(on)-v(x1.xg)))
if p > vgt
 let vgt = p
 echo worst xxn1_gd $&p
end
let p = vecmax(abs(v(x1.xg)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xxn1_ds $&p
end
let p = vecmax(abs(v(on)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xxn1_gb $&p
end
let p = vecmax(abs(v(x1.xg)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xxn1_db $&p
end
let p = vecmax(abs(v(x1.bot)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xxn1_sb $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xxn2_gs $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.xg)))
if p > vgt
 let vgt = p
 echo worst xxn2_gd $&p
end
let p = vecmax(abs(v(x1.xg)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xxn2_ds $&p
end
let p = vecmax(abs(v(x1.gate)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xxn2_gb $&p
end
let p = vecmax(abs(v(x1.xg)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xxn2_db $&p
end
let p = vecmax(abs(v(x1.bot)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xxn2_sb $&p
end
let p = vecmax(abs(v(vdd)-v(x1.ng)))
if p > vgt
 let vgt = p
 echo worst xgc_gs $&p
end
let p = vecmax(abs(v(vdd)-v(x1.gate)))
if p > vgt
 let vgt = p
 echo worst xgc_gd $&p
end
let p = vecmax(abs(v(x1.gate)-v(x1.ng)))
if p > vgt
 let vgt = p
 echo worst xgc_ds $&p
end
let p = vecmax(abs(v(vdd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xgc_gb $&p
end
let p = vecmax(abs(v(x1.gate)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xgc_db $&p
end
let p = vecmax(abs(v(x1.ng)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xgc_sb $&p
end
let p = vecmax(abs(v(x1.gdn)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xgd_gs $&p
end
let p = vecmax(abs(v(x1.gdn)-v(x1.ng)))
if p > vgt
 let vgt = p
 echo worst xgd_gd $&p
end
let p = vecmax(abs(v(x1.ng)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xgd_ds $&p
end
let p = vecmax(abs(v(x1.gdn)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xgd_gb $&p
end
let p = vecmax(abs(v(x1.ng)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xgd_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xgd_sb $&p
end
let p = vecmax(abs(v(x1.wg)-v(in)))
if p > vgt
 let vgt = p
 echo worst xbin_gs $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xbin_gd $&p
end
let p = vecmax(abs(v(x1.bot)-v(in)))
if p > vgt
 let vgt = p
 echo worst xbin_ds $&p
end
let p = vecmax(abs(v(x1.wg)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xbin_gb $&p
end
let p = vecmax(abs(v(x1.bot)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xbin_db $&p
end
let p = vecmax(abs(v(in)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xbin_sb $&p
end
let p = vecmax(abs(v(x1.qg)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xw_gs $&p
end
let p = vecmax(abs(v(x1.qg)-v(x1.wg)))
if p > vgt
 let vgt = p
 echo worst xw_gd $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xw_ds $&p
end
let p = vecmax(abs(v(x1.qg)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xw_gb $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xw_db $&p
end
let p = vecmax(abs(v(x1.top)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xw_sb $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xqp_gs $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.qg)))
if p > vgt
 let vgt = p
 echo worst xqp_gd $&p
end
let p = vecmax(abs(v(x1.qg)-v(x1.top)))
if p > vgt
 let vgt = p
 echo worst xqp_ds $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xqp_gb $&p
end
let p = vecmax(abs(v(x1.qg)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xqp_db $&p
end
let p = vecmax(abs(v(x1.top)-v(x1.top)))
if p > vgb
 let vgb = p
 echo worstb xqp_sb $&p
end
let p = vecmax(abs(v(x1.d)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xq1_gs $&p
end
let p = vecmax(abs(v(x1.d)-v(x1.qg)))
if p > vgt
 let vgt = p
 echo worst xq1_gd $&p
end
let p = vecmax(abs(v(x1.qg)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xq1_ds $&p
end
let p = vecmax(abs(v(x1.d)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xq1_gb $&p
end
let p = vecmax(abs(v(x1.qg)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xq1_db $&p
end
let p = vecmax(abs(v(x1.bot)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xq1_sb $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xq2_gs $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.qg)))
if p > vgt
 let vgt = p
 echo worst xq2_gd $&p
end
let p = vecmax(abs(v(x1.qg)-v(x1.bot)))
if p > vgt
 let vgt = p
 echo worst xq2_ds $&p
end
let p = vecmax(abs(v(x1.wg)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xq2_gb $&p
end
let p = vecmax(abs(v(x1.qg)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xq2_db $&p
end
let p = vecmax(abs(v(x1.bot)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xq2_sb $&p
end
let p = vecmax(abs(v(vdd)-v(x1.nw)))
if p > vgt
 let vgt = p
 echo worst xwc_gs $&p
end
let p = vecmax(abs(v(vdd)-v(x1.wg)))
if p > vgt
 let vgt = p
 echo worst xwc_gd $&p
end
let p = vecmax(abs(v(x1.wg)-v(x1.nw)))
if p > vgt
 let vgt = p
 echo worst xwc_ds $&p
end
let p = vecmax(abs(v(vdd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xwc_gb $&p
end
let p = vecmax(abs(v(x1.wg)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xwc_db $&p
end
let p = vecmax(abs(v(x1.nw)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xwc_sb $&p
end
let p = vecmax(abs(v(x1.wpd)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xwd_gs $&p
end
let p = vecmax(abs(v(x1.wpd)-v(x1.nw)))
if p > vgt
 let vgt = p
 echo worst xwd_gd $&p
end
let p = vecmax(abs(v(x1.nw)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xwd_ds $&p
end
let p = vecmax(abs(v(x1.wpd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xwd_gb $&p
end
let p = vecmax(abs(v(x1.nw)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xwd_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xwd_sb $&p
end
let p = vecmax(abs(v(on)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xi1p_gs $&p
end
let p = vecmax(abs(v(on)-v(x1.onb)))
if p > vgt
 let vgt = p
 echo worst xi1p_gd $&p
end
let p = vecmax(abs(v(x1.onb)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xi1p_ds $&p
end
let p = vecmax(abs(v(on)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi1p_gb $&p
end
let p = vecmax(abs(v(x1.onb)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi1p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi1p_sb $&p
end
let p = vecmax(abs(v(on)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xi1n_gs $&p
end
let p = vecmax(abs(v(on)-v(x1.onb)))
if p > vgt
 let vgt = p
 echo worst xi1n_gd $&p
end
let p = vecmax(abs(v(x1.onb)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xi1n_ds $&p
end
let p = vecmax(abs(v(on)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi1n_gb $&p
end
let p = vecmax(abs(v(x1.onb)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi1n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi1n_sb $&p
end
let p = vecmax(abs(v(x1.onb)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xi2p_gs $&p
end
let p = vecmax(abs(v(x1.onb)-v(x1.late)))
if p > vgt
 let vgt = p
 echo worst xi2p_gd $&p
end
let p = vecmax(abs(v(x1.late)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xi2p_ds $&p
end
let p = vecmax(abs(v(x1.onb)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi2p_gb $&p
end
let p = vecmax(abs(v(x1.late)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi2p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi2p_sb $&p
end
let p = vecmax(abs(v(x1.onb)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xi2n_gs $&p
end
let p = vecmax(abs(v(x1.onb)-v(x1.late)))
if p > vgt
 let vgt = p
 echo worst xi2n_gd $&p
end
let p = vecmax(abs(v(x1.late)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xi2n_ds $&p
end
let p = vecmax(abs(v(x1.onb)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi2n_gb $&p
end
let p = vecmax(abs(v(x1.late)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi2n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi2n_sb $&p
end
let p = vecmax(abs(v(on)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xg1p_gs $&p
end
let p = vecmax(abs(v(on)-v(x1.gm)))
if p > vgt
 let vgt = p
 echo worst xg1p_gd $&p
end
let p = vecmax(abs(v(x1.gm)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xg1p_ds $&p
end
let p = vecmax(abs(v(on)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xg1p_gb $&p
end
let p = vecmax(abs(v(x1.gm)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xg1p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xg1p_sb $&p
end
let p = vecmax(abs(v(x1.late)-v(x1.gm)))
if p > vgt
 let vgt = p
 echo worst xg2p_gs $&p
end
let p = vecmax(abs(v(x1.late)-v(x1.gdn)))
if p > vgt
 let vgt = p
 echo worst xg2p_gd $&p
end
let p = vecmax(abs(v(x1.gdn)-v(x1.gm)))
if p > vgt
 let vgt = p
 echo worst xg2p_ds $&p
end
let p = vecmax(abs(v(x1.late)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xg2p_gb $&p
end
let p = vecmax(abs(v(x1.gdn)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xg2p_db $&p
end
let p = vecmax(abs(v(x1.gm)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xg2p_sb $&p
end
let p = vecmax(abs(v(on)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xg1n_gs $&p
end
let p = vecmax(abs(v(on)-v(x1.gdn)))
if p > vgt
 let vgt = p
 echo worst xg1n_gd $&p
end
let p = vecmax(abs(v(x1.gdn)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xg1n_ds $&p
end
let p = vecmax(abs(v(on)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xg1n_gb $&p
end
let p = vecmax(abs(v(x1.gdn)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xg1n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xg1n_sb $&p
end
let p = vecmax(abs(v(x1.late)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xg2n_gs $&p
end
let p = vecmax(abs(v(x1.late)-v(x1.gdn)))
if p > vgt
 let vgt = p
 echo worst xg2n_gd $&p
end
let p = vecmax(abs(v(x1.gdn)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xg2n_ds $&p
end
let p = vecmax(abs(v(x1.late)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xg2n_gb $&p
end
let p = vecmax(abs(v(x1.gdn)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xg2n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xg2n_sb $&p
end
let p = vecmax(abs(v(x1.late)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xd1p_gs $&p
end
let p = vecmax(abs(v(x1.late)-v(x1.s1p)))
if p > vgt
 let vgt = p
 echo worst xd1p_gd $&p
end
let p = vecmax(abs(v(x1.s1p)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xd1p_ds $&p
end
let p = vecmax(abs(v(x1.late)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd1p_gb $&p
end
let p = vecmax(abs(v(x1.s1p)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd1p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd1p_sb $&p
end
let p = vecmax(abs(v(vss)-v(x1.s1p)))
if p > vgt
 let vgt = p
 echo worst xd1q_gs $&p
end
let p = vecmax(abs(v(vss)-v(x1.n1)))
if p > vgt
 let vgt = p
 echo worst xd1q_gd $&p
end
let p = vecmax(abs(v(x1.n1)-v(x1.s1p)))
if p > vgt
 let vgt = p
 echo worst xd1q_ds $&p
end
let p = vecmax(abs(v(vss)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd1q_gb $&p
end
let p = vecmax(abs(v(x1.n1)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd1q_db $&p
end
let p = vecmax(abs(v(x1.s1p)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd1q_sb $&p
end
let p = vecmax(abs(v(x1.late)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xd1n_gs $&p
end
let p = vecmax(abs(v(x1.late)-v(x1.s1n)))
if p > vgt
 let vgt = p
 echo worst xd1n_gd $&p
end
let p = vecmax(abs(v(x1.s1n)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xd1n_ds $&p
end
let p = vecmax(abs(v(x1.late)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd1n_gb $&p
end
let p = vecmax(abs(v(x1.s1n)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd1n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd1n_sb $&p
end
let p = vecmax(abs(v(vdd)-v(x1.s1n)))
if p > vgt
 let vgt = p
 echo worst xd1m_gs $&p
end
let p = vecmax(abs(v(vdd)-v(x1.n1)))
if p > vgt
 let vgt = p
 echo worst xd1m_gd $&p
end
let p = vecmax(abs(v(x1.n1)-v(x1.s1n)))
if p > vgt
 let vgt = p
 echo worst xd1m_ds $&p
end
let p = vecmax(abs(v(vdd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd1m_gb $&p
end
let p = vecmax(abs(v(x1.n1)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd1m_db $&p
end
let p = vecmax(abs(v(x1.s1n)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd1m_sb $&p
end
let p = vecmax(abs(v(x1.n1)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xd2p_gs $&p
end
let p = vecmax(abs(v(x1.n1)-v(x1.s2p)))
if p > vgt
 let vgt = p
 echo worst xd2p_gd $&p
end
let p = vecmax(abs(v(x1.s2p)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xd2p_ds $&p
end
let p = vecmax(abs(v(x1.n1)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd2p_gb $&p
end
let p = vecmax(abs(v(x1.s2p)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd2p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd2p_sb $&p
end
let p = vecmax(abs(v(vss)-v(x1.s2p)))
if p > vgt
 let vgt = p
 echo worst xd2q_gs $&p
end
let p = vecmax(abs(v(vss)-v(x1.n2)))
if p > vgt
 let vgt = p
 echo worst xd2q_gd $&p
end
let p = vecmax(abs(v(x1.n2)-v(x1.s2p)))
if p > vgt
 let vgt = p
 echo worst xd2q_ds $&p
end
let p = vecmax(abs(v(vss)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd2q_gb $&p
end
let p = vecmax(abs(v(x1.n2)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd2q_db $&p
end
let p = vecmax(abs(v(x1.s2p)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xd2q_sb $&p
end
let p = vecmax(abs(v(x1.n1)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xd2n_gs $&p
end
let p = vecmax(abs(v(x1.n1)-v(x1.s2n)))
if p > vgt
 let vgt = p
 echo worst xd2n_gd $&p
end
let p = vecmax(abs(v(x1.s2n)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xd2n_ds $&p
end
let p = vecmax(abs(v(x1.n1)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd2n_gb $&p
end
let p = vecmax(abs(v(x1.s2n)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd2n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd2n_sb $&p
end
let p = vecmax(abs(v(vdd)-v(x1.s2n)))
if p > vgt
 let vgt = p
 echo worst xd2m_gs $&p
end
let p = vecmax(abs(v(vdd)-v(x1.n2)))
if p > vgt
 let vgt = p
 echo worst xd2m_gd $&p
end
let p = vecmax(abs(v(x1.n2)-v(x1.s2n)))
if p > vgt
 let vgt = p
 echo worst xd2m_ds $&p
end
let p = vecmax(abs(v(vdd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd2m_gb $&p
end
let p = vecmax(abs(v(x1.n2)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd2m_db $&p
end
let p = vecmax(abs(v(x1.s2n)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xd2m_sb $&p
end
let p = vecmax(abs(v(on)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xa1p_gs $&p
end
let p = vecmax(abs(v(on)-v(x1.db)))
if p > vgt
 let vgt = p
 echo worst xa1p_gd $&p
end
let p = vecmax(abs(v(x1.db)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xa1p_ds $&p
end
let p = vecmax(abs(v(on)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xa1p_gb $&p
end
let p = vecmax(abs(v(x1.db)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xa1p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xa1p_sb $&p
end
let p = vecmax(abs(v(x1.n2)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xa2p_gs $&p
end
let p = vecmax(abs(v(x1.n2)-v(x1.db)))
if p > vgt
 let vgt = p
 echo worst xa2p_gd $&p
end
let p = vecmax(abs(v(x1.db)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xa2p_ds $&p
end
let p = vecmax(abs(v(x1.n2)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xa2p_gb $&p
end
let p = vecmax(abs(v(x1.db)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xa2p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xa2p_sb $&p
end
let p = vecmax(abs(v(x1.n2)-v(x1.na)))
if p > vgt
 let vgt = p
 echo worst xa1n_gs $&p
end
let p = vecmax(abs(v(x1.n2)-v(x1.db)))
if p > vgt
 let vgt = p
 echo worst xa1n_gd $&p
end
let p = vecmax(abs(v(x1.db)-v(x1.na)))
if p > vgt
 let vgt = p
 echo worst xa1n_ds $&p
end
let p = vecmax(abs(v(x1.n2)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xa1n_gb $&p
end
let p = vecmax(abs(v(x1.db)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xa1n_db $&p
end
let p = vecmax(abs(v(x1.na)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xa1n_sb $&p
end
let p = vecmax(abs(v(on)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xa2n_gs $&p
end
let p = vecmax(abs(v(on)-v(x1.na)))
if p > vgt
 let vgt = p
 echo worst xa2n_gd $&p
end
let p = vecmax(abs(v(x1.na)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xa2n_ds $&p
end
let p = vecmax(abs(v(on)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xa2n_gb $&p
end
let p = vecmax(abs(v(x1.na)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xa2n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xa2n_sb $&p
end
let p = vecmax(abs(v(x1.db)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xi3p_gs $&p
end
let p = vecmax(abs(v(x1.db)-v(x1.d)))
if p > vgt
 let vgt = p
 echo worst xi3p_gd $&p
end
let p = vecmax(abs(v(x1.d)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xi3p_ds $&p
end
let p = vecmax(abs(v(x1.db)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi3p_gb $&p
end
let p = vecmax(abs(v(x1.d)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi3p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xi3p_sb $&p
end
let p = vecmax(abs(v(x1.db)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xi3n_gs $&p
end
let p = vecmax(abs(v(x1.db)-v(x1.d)))
if p > vgt
 let vgt = p
 echo worst xi3n_gd $&p
end
let p = vecmax(abs(v(x1.d)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xi3n_ds $&p
end
let p = vecmax(abs(v(x1.db)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi3n_gb $&p
end
let p = vecmax(abs(v(x1.d)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi3n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xi3n_sb $&p
end
let p = vecmax(abs(v(x1.d)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xe1p_gs $&p
end
let p = vecmax(abs(v(x1.d)-v(x1.dbb)))
if p > vgt
 let vgt = p
 echo worst xe1p_gd $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xe1p_ds $&p
end
let p = vecmax(abs(v(x1.d)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xe1p_gb $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xe1p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xe1p_sb $&p
end
let p = vecmax(abs(v(x1.d)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xe1n_gs $&p
end
let p = vecmax(abs(v(x1.d)-v(x1.dbb)))
if p > vgt
 let vgt = p
 echo worst xe1n_gd $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xe1n_ds $&p
end
let p = vecmax(abs(v(x1.d)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xe1n_gb $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xe1n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xe1n_sb $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xe2p_gs $&p
end
let p = vecmax(abs(v(x1.dbb)-v(x1.dd)))
if p > vgt
 let vgt = p
 echo worst xe2p_gd $&p
end
let p = vecmax(abs(v(x1.dd)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xe2p_ds $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xe2p_gb $&p
end
let p = vecmax(abs(v(x1.dd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xe2p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xe2p_sb $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xe2n_gs $&p
end
let p = vecmax(abs(v(x1.dbb)-v(x1.dd)))
if p > vgt
 let vgt = p
 echo worst xe2n_gd $&p
end
let p = vecmax(abs(v(x1.dd)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xe2n_ds $&p
end
let p = vecmax(abs(v(x1.dbb)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xe2n_gb $&p
end
let p = vecmax(abs(v(x1.dd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xe2n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xe2n_sb $&p
end
let p = vecmax(abs(v(x1.d)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xf1p_gs $&p
end
let p = vecmax(abs(v(x1.d)-v(x1.fm)))
if p > vgt
 let vgt = p
 echo worst xf1p_gd $&p
end
let p = vecmax(abs(v(x1.fm)-v(vdd)))
if p > vgt
 let vgt = p
 echo worst xf1p_ds $&p
end
let p = vecmax(abs(v(x1.d)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xf1p_gb $&p
end
let p = vecmax(abs(v(x1.fm)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xf1p_db $&p
end
let p = vecmax(abs(v(vdd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xf1p_sb $&p
end
let p = vecmax(abs(v(x1.dd)-v(x1.fm)))
if p > vgt
 let vgt = p
 echo worst xf2p_gs $&p
end
let p = vecmax(abs(v(x1.dd)-v(x1.wpd)))
if p > vgt
 let vgt = p
 echo worst xf2p_gd $&p
end
let p = vecmax(abs(v(x1.wpd)-v(x1.fm)))
if p > vgt
 let vgt = p
 echo worst xf2p_ds $&p
end
let p = vecmax(abs(v(x1.dd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xf2p_gb $&p
end
let p = vecmax(abs(v(x1.wpd)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xf2p_db $&p
end
let p = vecmax(abs(v(x1.fm)-v(vdd)))
if p > vgb
 let vgb = p
 echo worstb xf2p_sb $&p
end
let p = vecmax(abs(v(x1.d)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xf1n_gs $&p
end
let p = vecmax(abs(v(x1.d)-v(x1.wpd)))
if p > vgt
 let vgt = p
 echo worst xf1n_gd $&p
end
let p = vecmax(abs(v(x1.wpd)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xf1n_ds $&p
end
let p = vecmax(abs(v(x1.d)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xf1n_gb $&p
end
let p = vecmax(abs(v(x1.wpd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xf1n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xf1n_sb $&p
end
let p = vecmax(abs(v(x1.dd)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xf2n_gs $&p
end
let p = vecmax(abs(v(x1.dd)-v(x1.wpd)))
if p > vgt
 let vgt = p
 echo worst xf2n_gd $&p
end
let p = vecmax(abs(v(x1.wpd)-v(vss)))
if p > vgt
 let vgt = p
 echo worst xf2n_ds $&p
end
let p = vecmax(abs(v(x1.dd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xf2n_gb $&p
end
let p = vecmax(abs(v(x1.wpd)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xf2n_db $&p
end
let p = vecmax(abs(v(vss)-v(vss)))
if p > vgb
 let vgb = p
 echo worstb xf2n_sb $&p
end

let over = vgt - v(vdd)[0]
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
echo v_pair_max = $&vgt
echo v_over_vdd = $&over
echo v_bulk_pair_max = $&vgb
.endc
.end
