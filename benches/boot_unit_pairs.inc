* ==============================================================================
* boot_unit_pairs.inc  terminal pairs of bootsw_unit's switch, generated
* ==============================================================================
* Written by gen_boot_pairs.py from the cells; edit that script, not this file.
* Include it ahead of the deck's analyses, so that the .save cards hold.
.save v(vdd) v(vss) v(in) v(out) v(on) v(x1.gate)
.save v(x1.top) v(x1.bot) v(x1.db) v(x1.xg) v(x1.ng) v(x1.gdn)
.save v(x1.wg) v(x1.qg) v(x1.d) v(x1.nw) v(x1.wpd) v(x1.onb)
.save v(x1.late) v(x1.gm) v(x1.s1p) v(x1.n1) v(x1.s1n) v(x1.s2p)
.save v(x1.n2) v(x1.s2n) v(x1.na) v(x1.dbb) v(x1.dd) v(x1.fm)

.control
* ---- pairs of one switch, as indices into its node list ----
set boot_pair_names = ( xmain_dg xmain_gs xmain_ds xmain_gb xmain_db xmain_sb xtc_dg xtc_gs xtc_ds xbn_dg xbn_gs xbn_ds xtg_dg xtg_gs xxn1_dg xxn1_gs xxn1_ds xi1n_gs xxn1_db xxn2_gs xgc_gs xgc_ds xgc_gb xgd_ds xgd_dg xgd_gs xgu_gs xbin_dg xbin_gs xbin_ds xbin_gb xw_dg xw_gs xw_ds xq1_dg xq1_gs xq1_ds xi3n_ds xq1_db xwc_dg xwc_gs xwc_ds xwd_ds xwd_dg xwd_gs xwu_gs xi1p_dg xi1p_gs xi1p_ds xi1n_ds xi2p_dg xi2p_ds xi2n_ds xg1p_dg xg1p_ds xg2p_dg xg2p_gs xg2p_ds xg1n_dg xd1p_dg xd1p_ds xd1q_dg xd1q_gs xd1q_ds xd1m_dg xd1n_dg xd1n_ds xd1m_gs xd1m_ds xd2p_dg xd2p_ds xd2q_dg xd2q_gs xd2q_ds xd2m_dg xd2n_dg xd2n_ds xd2m_gs xd2m_ds xa1p_dg xa1p_ds xa2p_dg xa1n_gs xa1n_ds xa2n_ds xa2n_dg xi3p_dg xi3p_ds xe1p_dg xe1p_ds xe1n_ds xe2p_dg xe2p_ds xe2n_ds xf1p_dg xf1p_ds xf2p_dg xf2p_gs xf2p_ds xf1n_dg )
compose boot_pair_a values 3 5 3 5 3 2 6 5 6 7 8 7 5 9 9 4 9 4 9 5 0 5 0 10 10 11 11 7 12 7 12 12 13 12 13 14 13 14 13 12 0 12 15 15 16 16 17 4 17 17 18 18 18 19 19 11 18 11 11 20 20 21 1 21 21 22 22 0 21 23 23 24 1 24 24 25 25 0 24 8 8 8 24 8 26 26 14 14 27 27 27 28 28 28 29 29 16 28 16 16
compose boot_pair_b values 5 2 2 1 1 1 5 0 0 8 1 1 9 6 4 7 7 1 1 7 10 10 1 1 11 1 0 12 2 2 1 13 6 6 14 7 7 1 1 0 15 15 1 16 1 0 4 0 0 1 17 0 1 4 0 18 19 19 4 18 0 1 20 20 0 18 1 22 22 21 0 1 23 23 0 21 1 25 25 4 0 24 26 26 1 4 8 0 14 0 1 27 0 1 14 0 28 29 29 14
compose boot_pair_kind values 2 2 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1

* ---- nodes of each switch, in the order above ----
set boot_switches = ( x1 )
set boot_nodes = ( )
set boot_nodes = ( $boot_nodes vdd vss in out on x1.gate x1.top x1.bot x1.db x1.xg x1.ng x1.gdn x1.wg x1.qg x1.d x1.nw x1.wpd x1.onb x1.late x1.gm x1.s1p x1.n1 x1.s1n x1.s2p x1.n2 x1.s2n x1.na x1.dbb x1.dd x1.fm )
let boot_n = 1
let boot_width = 30
.endc
