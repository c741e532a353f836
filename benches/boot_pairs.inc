* ==============================================================================
* boot_pairs.inc  terminal pairs of every bootstrapped switch, generated
* ==============================================================================
* Written by gen_boot_pairs.py from the cells; edit that script, not this file.
* Include it ahead of the deck's analyses, so that the .save cards hold.
vboot_ground boot_ground 0 0
.save v(vdda) v(boot_ground) v(xdut.vcmi) v(xdut.sump) v(xdut.p1e) v(xdut.xsc.xsvp.gate)
.save v(xdut.xsc.xsvp.top) v(xdut.xsc.xsvp.bot) v(xdut.xsc.xsvp.db) v(xdut.xsc.xsvp.xg) v(xdut.xsc.xsvp.ng) v(xdut.xsc.xsvp.gdn)
.save v(xdut.xsc.xsvp.wg) v(xdut.xsc.xsvp.qg) v(xdut.xsc.xsvp.d) v(xdut.xsc.xsvp.nw) v(xdut.xsc.xsvp.wpd) v(xdut.xsc.xsvp.onb)
.save v(xdut.xsc.xsvp.late) v(xdut.xsc.xsvp.gm) v(xdut.xsc.xsvp.s1p) v(xdut.xsc.xsvp.n1) v(xdut.xsc.xsvp.s1n) v(xdut.xsc.xsvp.s2p)
.save v(xdut.xsc.xsvp.n2) v(xdut.xsc.xsvp.s2n) v(xdut.xsc.xsvp.na) v(xdut.xsc.xsvp.dbb) v(xdut.xsc.xsvp.dd) v(xdut.xsc.xsvp.fm)
.save v(xdut.sumn) v(xdut.xsc.xsvn.gate) v(xdut.xsc.xsvn.top) v(xdut.xsc.xsvn.bot) v(xdut.xsc.xsvn.db) v(xdut.xsc.xsvn.xg)
.save v(xdut.xsc.xsvn.ng) v(xdut.xsc.xsvn.gdn) v(xdut.xsc.xsvn.wg) v(xdut.xsc.xsvn.qg) v(xdut.xsc.xsvn.d) v(xdut.xsc.xsvn.nw)
.save v(xdut.xsc.xsvn.wpd) v(xdut.xsc.xsvn.onb) v(xdut.xsc.xsvn.late) v(xdut.xsc.xsvn.gm) v(xdut.xsc.xsvn.s1p) v(xdut.xsc.xsvn.n1)
.save v(xdut.xsc.xsvn.s1n) v(xdut.xsc.xsvn.s2p) v(xdut.xsc.xsvn.n2) v(xdut.xsc.xsvn.s2n) v(xdut.xsc.xsvn.na) v(xdut.xsc.xsvn.dbb)
.save v(xdut.xsc.xsvn.dd) v(xdut.xsc.xsvn.fm) v(inp) v(xdut.xsc.bp0) v(xdut.p1) v(xdut.xsc.xsip0.gate)
.save v(xdut.xsc.xsip0.top) v(xdut.xsc.xsip0.bot) v(xdut.xsc.xsip0.db) v(xdut.xsc.xsip0.xg) v(xdut.xsc.xsip0.ng) v(xdut.xsc.xsip0.gdn)
.save v(xdut.xsc.xsip0.wg) v(xdut.xsc.xsip0.qg) v(xdut.xsc.xsip0.d) v(xdut.xsc.xsip0.nw) v(xdut.xsc.xsip0.wpd) v(xdut.xsc.xsip0.onb)
.save v(xdut.xsc.xsip0.late) v(xdut.xsc.xsip0.gm) v(xdut.xsc.xsip0.s1p) v(xdut.xsc.xsip0.n1) v(xdut.xsc.xsip0.s1n) v(xdut.xsc.xsip0.s2p)
.save v(xdut.xsc.xsip0.n2) v(xdut.xsc.xsip0.s2n) v(xdut.xsc.xsip0.na) v(xdut.xsc.xsip0.dbb) v(xdut.xsc.xsip0.dd) v(xdut.xsc.xsip0.fm)
.save v(xdut.xsc.bp1) v(xdut.xsc.xsip1.gate) v(xdut.xsc.xsip1.top) v(xdut.xsc.xsip1.bot) v(xdut.xsc.xsip1.db) v(xdut.xsc.xsip1.xg)
.save v(xdut.xsc.xsip1.ng) v(xdut.xsc.xsip1.gdn) v(xdut.xsc.xsip1.wg) v(xdut.xsc.xsip1.qg) v(xdut.xsc.xsip1.d) v(xdut.xsc.xsip1.nw)
.save v(xdut.xsc.xsip1.wpd) v(xdut.xsc.xsip1.onb) v(xdut.xsc.xsip1.late) v(xdut.xsc.xsip1.gm) v(xdut.xsc.xsip1.s1p) v(xdut.xsc.xsip1.n1)
.save v(xdut.xsc.xsip1.s1n) v(xdut.xsc.xsip1.s2p) v(xdut.xsc.xsip1.n2) v(xdut.xsc.xsip1.s2n) v(xdut.xsc.xsip1.na) v(xdut.xsc.xsip1.dbb)
.save v(xdut.xsc.xsip1.dd) v(xdut.xsc.xsip1.fm) v(xdut.xsc.bp2) v(xdut.xsc.xsip2.gate) v(xdut.xsc.xsip2.top) v(xdut.xsc.xsip2.bot)
.save v(xdut.xsc.xsip2.db) v(xdut.xsc.xsip2.xg) v(xdut.xsc.xsip2.ng) v(xdut.xsc.xsip2.gdn) v(xdut.xsc.xsip2.wg) v(xdut.xsc.xsip2.qg)
.save v(xdut.xsc.xsip2.d) v(xdut.xsc.xsip2.nw) v(xdut.xsc.xsip2.wpd) v(xdut.xsc.xsip2.onb) v(xdut.xsc.xsip2.late) v(xdut.xsc.xsip2.gm)
.save v(xdut.xsc.xsip2.s1p) v(xdut.xsc.xsip2.n1) v(xdut.xsc.xsip2.s1n) v(xdut.xsc.xsip2.s2p) v(xdut.xsc.xsip2.n2) v(xdut.xsc.xsip2.s2n)
.save v(xdut.xsc.xsip2.na) v(xdut.xsc.xsip2.dbb) v(xdut.xsc.xsip2.dd) v(xdut.xsc.xsip2.fm) v(xdut.xsc.bp3) v(xdut.xsc.xsip3.gate)
.save v(xdut.xsc.xsip3.top) v(xdut.xsc.xsip3.bot) v(xdut.xsc.xsip3.db) v(xdut.xsc.xsip3.xg) v(xdut.xsc.xsip3.ng) v(xdut.xsc.xsip3.gdn)
.save v(xdut.xsc.xsip3.wg) v(xdut.xsc.xsip3.qg) v(xdut.xsc.xsip3.d) v(xdut.xsc.xsip3.nw) v(xdut.xsc.xsip3.wpd) v(xdut.xsc.xsip3.onb)
.save v(xdut.xsc.xsip3.late) v(xdut.xsc.xsip3.gm) v(xdut.xsc.xsip3.s1p) v(xdut.xsc.xsip3.n1) v(xdut.xsc.xsip3.s1n) v(xdut.xsc.xsip3.s2p)
.save v(xdut.xsc.xsip3.n2) v(xdut.xsc.xsip3.s2n) v(xdut.xsc.xsip3.na) v(xdut.xsc.xsip3.dbb) v(xdut.xsc.xsip3.dd) v(xdut.xsc.xsip3.fm)
.save v(inn) v(xdut.xsc.bn0) v(xdut.xsc.xsin0.gate) v(xdut.xsc.xsin0.top) v(xdut.xsc.xsin0.bot) v(xdut.xsc.xsin0.db)
.save v(xdut.xsc.xsin0.xg) v(xdut.xsc.xsin0.ng) v(xdut.xsc.xsin0.gdn) v(xdut.xsc.xsin0.wg) v(xdut.xsc.xsin0.qg) v(xdut.xsc.xsin0.d)
.save v(xdut.xsc.xsin0.nw) v(xdut.xsc.xsin0.wpd) v(xdut.xsc.xsin0.onb) v(xdut.xsc.xsin0.late) v(xdut.xsc.xsin0.gm) v(xdut.xsc.xsin0.s1p)
.save v(xdut.xsc.xsin0.n1) v(xdut.xsc.xsin0.s1n) v(xdut.xsc.xsin0.s2p) v(xdut.xsc.xsin0.n2) v(xdut.xsc.xsin0.s2n) v(xdut.xsc.xsin0.na)
.save v(xdut.xsc.xsin0.dbb) v(xdut.xsc.xsin0.dd) v(xdut.xsc.xsin0.fm) v(xdut.xsc.bn1) v(xdut.xsc.xsin1.gate) v(xdut.xsc.xsin1.top)
.save v(xdut.xsc.xsin1.bot) v(xdut.xsc.xsin1.db) v(xdut.xsc.xsin1.xg) v(xdut.xsc.xsin1.ng) v(xdut.xsc.xsin1.gdn) v(xdut.xsc.xsin1.wg)
.save v(xdut.xsc.xsin1.qg) v(xdut.xsc.xsin1.d) v(xdut.xsc.xsin1.nw) v(xdut.xsc.xsin1.wpd) v(xdut.xsc.xsin1.onb) v(xdut.xsc.xsin1.late)
.save v(xdut.xsc.xsin1.gm) v(xdut.xsc.xsin1.s1p) v(xdut.xsc.xsin1.n1) v(xdut.xsc.xsin1.s1n) v(xdut.xsc.xsin1.s2p) v(xdut.xsc.xsin1.n2)
.save v(xdut.xsc.xsin1.s2n) v(xdut.xsc.xsin1.na) v(xdut.xsc.xsin1.dbb) v(xdut.xsc.xsin1.dd) v(xdut.xsc.xsin1.fm) v(xdut.xsc.bn2)
.save v(xdut.xsc.xsin2.gate) v(xdut.xsc.xsin2.top) v(xdut.xsc.xsin2.bot) v(xdut.xsc.xsin2.db) v(xdut.xsc.xsin2.xg) v(xdut.xsc.xsin2.ng)
.save v(xdut.xsc.xsin2.gdn) v(xdut.xsc.xsin2.wg) v(xdut.xsc.xsin2.qg) v(xdut.xsc.xsin2.d) v(xdut.xsc.xsin2.nw) v(xdut.xsc.xsin2.wpd)
.save v(xdut.xsc.xsin2.onb) v(xdut.xsc.xsin2.late) v(xdut.xsc.xsin2.gm) v(xdut.xsc.xsin2.s1p) v(xdut.xsc.xsin2.n1) v(xdut.xsc.xsin2.s1n)
.save v(xdut.xsc.xsin2.s2p) v(xdut.xsc.xsin2.n2) v(xdut.xsc.xsin2.s2n) v(xdut.xsc.xsin2.na) v(xdut.xsc.xsin2.dbb) v(xdut.xsc.xsin2.dd)
.save v(xdut.xsc.xsin2.fm) v(xdut.xsc.bn3) v(xdut.xsc.xsin3.gate) v(xdut.xsc.xsin3.top) v(xdut.xsc.xsin3.bot) v(xdut.xsc.xsin3.db)
.save v(xdut.xsc.xsin3.xg) v(xdut.xsc.xsin3.ng) v(xdut.xsc.xsin3.gdn) v(xdut.xsc.xsin3.wg) v(xdut.xsc.xsin3.qg) v(xdut.xsc.xsin3.d)
.save v(xdut.xsc.xsin3.nw) v(xdut.xsc.xsin3.wpd) v(xdut.xsc.xsin3.onb) v(xdut.xsc.xsin3.late) v(xdut.xsc.xsin3.gm) v(xdut.xsc.xsin3.s1p)
.save v(xdut.xsc.xsin3.n1) v(xdut.xsc.xsin3.s1n) v(xdut.xsc.xsin3.s2p) v(xdut.xsc.xsin3.n2) v(xdut.xsc.xsin3.s2n) v(xdut.xsc.xsin3.na)
.save v(xdut.xsc.xsin3.dbb) v(xdut.xsc.xsin3.dd) v(xdut.xsc.xsin3.fm) v(vcm) v(xdut.xsc.selc0) v(xdut.xsc.xcmp0.gate)
.save v(xdut.xsc.xcmp0.top) v(xdut.xsc.xcmp0.bot) v(xdut.xsc.xcmp0.db) v(xdut.xsc.xcmp0.xg) v(xdut.xsc.xcmp0.ng) v(xdut.xsc.xcmp0.gdn)
.save v(xdut.xsc.xcmp0.wg) v(xdut.xsc.xcmp0.qg) v(xdut.xsc.xcmp0.d) v(xdut.xsc.xcmp0.nw) v(xdut.xsc.xcmp0.wpd) v(xdut.xsc.xcmp0.onb)
.save v(xdut.xsc.xcmp0.late) v(xdut.xsc.xcmp0.gm) v(xdut.xsc.xcmp0.s1p) v(xdut.xsc.xcmp0.n1) v(xdut.xsc.xcmp0.s1n) v(xdut.xsc.xcmp0.s2p)
.save v(xdut.xsc.xcmp0.n2) v(xdut.xsc.xcmp0.s2n) v(xdut.xsc.xcmp0.na) v(xdut.xsc.xcmp0.dbb) v(xdut.xsc.xcmp0.dd) v(xdut.xsc.xcmp0.fm)
.save v(xdut.xsc.xcmn0.gate) v(xdut.xsc.xcmn0.top) v(xdut.xsc.xcmn0.bot) v(xdut.xsc.xcmn0.db) v(xdut.xsc.xcmn0.xg) v(xdut.xsc.xcmn0.ng)
.save v(xdut.xsc.xcmn0.gdn) v(xdut.xsc.xcmn0.wg) v(xdut.xsc.xcmn0.qg) v(xdut.xsc.xcmn0.d) v(xdut.xsc.xcmn0.nw) v(xdut.xsc.xcmn0.wpd)
.save v(xdut.xsc.xcmn0.onb) v(xdut.xsc.xcmn0.late) v(xdut.xsc.xcmn0.gm) v(xdut.xsc.xcmn0.s1p) v(xdut.xsc.xcmn0.n1) v(xdut.xsc.xcmn0.s1n)
.save v(xdut.xsc.xcmn0.s2p) v(xdut.xsc.xcmn0.n2) v(xdut.xsc.xcmn0.s2n) v(xdut.xsc.xcmn0.na) v(xdut.xsc.xcmn0.dbb) v(xdut.xsc.xcmn0.dd)
.save v(xdut.xsc.xcmn0.fm) v(xdut.xsc.selc1) v(xdut.xsc.xcmp1.gate) v(xdut.xsc.xcmp1.top) v(xdut.xsc.xcmp1.bot) v(xdut.xsc.xcmp1.db)
.save v(xdut.xsc.xcmp1.xg) v(xdut.xsc.xcmp1.ng) v(xdut.xsc.xcmp1.gdn) v(xdut.xsc.xcmp1.wg) v(xdut.xsc.xcmp1.qg) v(xdut.xsc.xcmp1.d)
.save v(xdut.xsc.xcmp1.nw) v(xdut.xsc.xcmp1.wpd) v(xdut.xsc.xcmp1.onb) v(xdut.xsc.xcmp1.late) v(xdut.xsc.xcmp1.gm) v(xdut.xsc.xcmp1.s1p)
.save v(xdut.xsc.xcmp1.n1) v(xdut.xsc.xcmp1.s1n) v(xdut.xsc.xcmp1.s2p) v(xdut.xsc.xcmp1.n2) v(xdut.xsc.xcmp1.s2n) v(xdut.xsc.xcmp1.na)
.save v(xdut.xsc.xcmp1.dbb) v(xdut.xsc.xcmp1.dd) v(xdut.xsc.xcmp1.fm) v(xdut.xsc.xcmn1.gate) v(xdut.xsc.xcmn1.top) v(xdut.xsc.xcmn1.bot)
.save v(xdut.xsc.xcmn1.db) v(xdut.xsc.xcmn1.xg) v(xdut.xsc.xcmn1.ng) v(xdut.xsc.xcmn1.gdn) v(xdut.xsc.xcmn1.wg) v(xdut.xsc.xcmn1.qg)
.save v(xdut.xsc.xcmn1.d) v(xdut.xsc.xcmn1.nw) v(xdut.xsc.xcmn1.wpd) v(xdut.xsc.xcmn1.onb) v(xdut.xsc.xcmn1.late) v(xdut.xsc.xcmn1.gm)
.save v(xdut.xsc.xcmn1.s1p) v(xdut.xsc.xcmn1.n1) v(xdut.xsc.xcmn1.s1n) v(xdut.xsc.xcmn1.s2p) v(xdut.xsc.xcmn1.n2) v(xdut.xsc.xcmn1.s2n)
.save v(xdut.xsc.xcmn1.na) v(xdut.xsc.xcmn1.dbb) v(xdut.xsc.xcmn1.dd) v(xdut.xsc.xcmn1.fm) v(xdut.xsc.selc2) v(xdut.xsc.xcmp2.gate)
.save v(xdut.xsc.xcmp2.top) v(xdut.xsc.xcmp2.bot) v(xdut.xsc.xcmp2.db) v(xdut.xsc.xcmp2.xg) v(xdut.xsc.xcmp2.ng) v(xdut.xsc.xcmp2.gdn)
.save v(xdut.xsc.xcmp2.wg) v(xdut.xsc.xcmp2.qg) v(xdut.xsc.xcmp2.d) v(xdut.xsc.xcmp2.nw) v(xdut.xsc.xcmp2.wpd) v(xdut.xsc.xcmp2.onb)
.save v(xdut.xsc.xcmp2.late) v(xdut.xsc.xcmp2.gm) v(xdut.xsc.xcmp2.s1p) v(xdut.xsc.xcmp2.n1) v(xdut.xsc.xcmp2.s1n) v(xdut.xsc.xcmp2.s2p)
.save v(xdut.xsc.xcmp2.n2) v(xdut.xsc.xcmp2.s2n) v(xdut.xsc.xcmp2.na) v(xdut.xsc.xcmp2.dbb) v(xdut.xsc.xcmp2.dd) v(xdut.xsc.xcmp2.fm)
.save v(xdut.xsc.xcmn2.gate) v(xdut.xsc.xcmn2.top) v(xdut.xsc.xcmn2.bot) v(xdut.xsc.xcmn2.db) v(xdut.xsc.xcmn2.xg) v(xdut.xsc.xcmn2.ng)
.save v(xdut.xsc.xcmn2.gdn) v(xdut.xsc.xcmn2.wg) v(xdut.xsc.xcmn2.qg) v(xdut.xsc.xcmn2.d) v(xdut.xsc.xcmn2.nw) v(xdut.xsc.xcmn2.wpd)
.save v(xdut.xsc.xcmn2.onb) v(xdut.xsc.xcmn2.late) v(xdut.xsc.xcmn2.gm) v(xdut.xsc.xcmn2.s1p) v(xdut.xsc.xcmn2.n1) v(xdut.xsc.xcmn2.s1n)
.save v(xdut.xsc.xcmn2.s2p) v(xdut.xsc.xcmn2.n2) v(xdut.xsc.xcmn2.s2n) v(xdut.xsc.xcmn2.na) v(xdut.xsc.xcmn2.dbb) v(xdut.xsc.xcmn2.dd)
.save v(xdut.xsc.xcmn2.fm) v(xdut.xsc.selc3) v(xdut.xsc.xcmp3.gate) v(xdut.xsc.xcmp3.top) v(xdut.xsc.xcmp3.bot) v(xdut.xsc.xcmp3.db)
.save v(xdut.xsc.xcmp3.xg) v(xdut.xsc.xcmp3.ng) v(xdut.xsc.xcmp3.gdn) v(xdut.xsc.xcmp3.wg) v(xdut.xsc.xcmp3.qg) v(xdut.xsc.xcmp3.d)
.save v(xdut.xsc.xcmp3.nw) v(xdut.xsc.xcmp3.wpd) v(xdut.xsc.xcmp3.onb) v(xdut.xsc.xcmp3.late) v(xdut.xsc.xcmp3.gm) v(xdut.xsc.xcmp3.s1p)
.save v(xdut.xsc.xcmp3.n1) v(xdut.xsc.xcmp3.s1n) v(xdut.xsc.xcmp3.s2p) v(xdut.xsc.xcmp3.n2) v(xdut.xsc.xcmp3.s2n) v(xdut.xsc.xcmp3.na)
.save v(xdut.xsc.xcmp3.dbb) v(xdut.xsc.xcmp3.dd) v(xdut.xsc.xcmp3.fm) v(xdut.xsc.xcmn3.gate) v(xdut.xsc.xcmn3.top) v(xdut.xsc.xcmn3.bot)
.save v(xdut.xsc.xcmn3.db) v(xdut.xsc.xcmn3.xg) v(xdut.xsc.xcmn3.ng) v(xdut.xsc.xcmn3.gdn) v(xdut.xsc.xcmn3.wg) v(xdut.xsc.xcmn3.qg)
.save v(xdut.xsc.xcmn3.d) v(xdut.xsc.xcmn3.nw) v(xdut.xsc.xcmn3.wpd) v(xdut.xsc.xcmn3.onb) v(xdut.xsc.xcmn3.late) v(xdut.xsc.xcmn3.gm)
.save v(xdut.xsc.xcmn3.s1p) v(xdut.xsc.xcmn3.n1) v(xdut.xsc.xcmn3.s1n) v(xdut.xsc.xcmn3.s2p) v(xdut.xsc.xcmn3.n2) v(xdut.xsc.xcmn3.s2n)
.save v(xdut.xsc.xcmn3.na) v(xdut.xsc.xcmn3.dbb) v(xdut.xsc.xcmn3.dd) v(xdut.xsc.xcmn3.fm) v(xdut.xcore.xcmfb.ap) v(xdut.xcore.xcmfb.xs1ap.gate)
.save v(xdut.xcore.xcmfb.xs1ap.top) v(xdut.xcore.xcmfb.xs1ap.bot) v(xdut.xcore.xcmfb.xs1ap.db) v(xdut.xcore.xcmfb.xs1ap.xg) v(xdut.xcore.xcmfb.xs1ap.ng) v(xdut.xcore.xcmfb.xs1ap.gdn)
.save v(xdut.xcore.xcmfb.xs1ap.wg) v(xdut.xcore.xcmfb.xs1ap.qg) v(xdut.xcore.xcmfb.xs1ap.d) v(xdut.xcore.xcmfb.xs1ap.nw) v(xdut.xcore.xcmfb.xs1ap.wpd) v(xdut.xcore.xcmfb.xs1ap.onb)
.save v(xdut.xcore.xcmfb.xs1ap.late) v(xdut.xcore.xcmfb.xs1ap.gm) v(xdut.xcore.xcmfb.xs1ap.s1p) v(xdut.xcore.xcmfb.xs1ap.n1) v(xdut.xcore.xcmfb.xs1ap.s1n) v(xdut.xcore.xcmfb.xs1ap.s2p)
.save v(xdut.xcore.xcmfb.xs1ap.n2) v(xdut.xcore.xcmfb.xs1ap.s2n) v(xdut.xcore.xcmfb.xs1ap.na) v(xdut.xcore.xcmfb.xs1ap.dbb) v(xdut.xcore.xcmfb.xs1ap.dd) v(xdut.xcore.xcmfb.xs1ap.fm)
.save v(xdut.xcore.xcmfb.an) v(xdut.xcore.xcmfb.xs1an.gate) v(xdut.xcore.xcmfb.xs1an.top) v(xdut.xcore.xcmfb.xs1an.bot) v(xdut.xcore.xcmfb.xs1an.db) v(xdut.xcore.xcmfb.xs1an.xg)
.save v(xdut.xcore.xcmfb.xs1an.ng) v(xdut.xcore.xcmfb.xs1an.gdn) v(xdut.xcore.xcmfb.xs1an.wg) v(xdut.xcore.xcmfb.xs1an.qg) v(xdut.xcore.xcmfb.xs1an.d) v(xdut.xcore.xcmfb.xs1an.nw)
.save v(xdut.xcore.xcmfb.xs1an.wpd) v(xdut.xcore.xcmfb.xs1an.onb) v(xdut.xcore.xcmfb.xs1an.late) v(xdut.xcore.xcmfb.xs1an.gm) v(xdut.xcore.xcmfb.xs1an.s1p) v(xdut.xcore.xcmfb.xs1an.n1)
.save v(xdut.xcore.xcmfb.xs1an.s1n) v(xdut.xcore.xcmfb.xs1an.s2p) v(xdut.xcore.xcmfb.xs1an.n2) v(xdut.xcore.xcmfb.xs1an.s2n) v(xdut.xcore.xcmfb.xs1an.na) v(xdut.xcore.xcmfb.xs1an.dbb)
.save v(xdut.xcore.xcmfb.xs1an.dd) v(xdut.xcore.xcmfb.xs1an.fm) v(outp) v(xdut.pre) v(xdut.xcore.xcmfb.xprp.gate) v(xdut.xcore.xcmfb.xprp.top)
.save v(xdut.xcore.xcmfb.xprp.bot) v(xdut.xcore.xcmfb.xprp.db) v(xdut.xcore.xcmfb.xprp.xg) v(xdut.xcore.xcmfb.xprp.ng) v(xdut.xcore.xcmfb.xprp.gdn) v(xdut.xcore.xcmfb.xprp.wg)
.save v(xdut.xcore.xcmfb.xprp.qg) v(xdut.xcore.xcmfb.xprp.d) v(xdut.xcore.xcmfb.xprp.nw) v(xdut.xcore.xcmfb.xprp.wpd) v(xdut.xcore.xcmfb.xprp.onb) v(xdut.xcore.xcmfb.xprp.late)
.save v(xdut.xcore.xcmfb.xprp.gm) v(xdut.xcore.xcmfb.xprp.s1p) v(xdut.xcore.xcmfb.xprp.n1) v(xdut.xcore.xcmfb.xprp.s1n) v(xdut.xcore.xcmfb.xprp.s2p) v(xdut.xcore.xcmfb.xprp.n2)
.save v(xdut.xcore.xcmfb.xprp.s2n) v(xdut.xcore.xcmfb.xprp.na) v(xdut.xcore.xcmfb.xprp.dbb) v(xdut.xcore.xcmfb.xprp.dd) v(xdut.xcore.xcmfb.xprp.fm) v(outn)
.save v(xdut.xcore.xcmfb.xprn.gate) v(xdut.xcore.xcmfb.xprn.top) v(xdut.xcore.xcmfb.xprn.bot) v(xdut.xcore.xcmfb.xprn.db) v(xdut.xcore.xcmfb.xprn.xg) v(xdut.xcore.xcmfb.xprn.ng)
.save v(xdut.xcore.xcmfb.xprn.gdn) v(xdut.xcore.xcmfb.xprn.wg) v(xdut.xcore.xcmfb.xprn.qg) v(xdut.xcore.xcmfb.xprn.d) v(xdut.xcore.xcmfb.xprn.nw) v(xdut.xcore.xcmfb.xprn.wpd)
.save v(xdut.xcore.xcmfb.xprn.onb) v(xdut.xcore.xcmfb.xprn.late) v(xdut.xcore.xcmfb.xprn.gm) v(xdut.xcore.xcmfb.xprn.s1p) v(xdut.xcore.xcmfb.xprn.n1) v(xdut.xcore.xcmfb.xprn.s1n)
.save v(xdut.xcore.xcmfb.xprn.s2p) v(xdut.xcore.xcmfb.xprn.n2) v(xdut.xcore.xcmfb.xprn.s2n) v(xdut.xcore.xcmfb.xprn.na) v(xdut.xcore.xcmfb.xprn.dbb) v(xdut.xcore.xcmfb.xprn.dd)
.save v(xdut.xcore.xcmfb.xprn.fm) v(xdut.xcore.xsho.gate) v(xdut.xcore.xsho.top) v(xdut.xcore.xsho.bot) v(xdut.xcore.xsho.db) v(xdut.xcore.xsho.xg)
.save v(xdut.xcore.xsho.ng) v(xdut.xcore.xsho.gdn) v(xdut.xcore.xsho.wg) v(xdut.xcore.xsho.qg) v(xdut.xcore.xsho.d) v(xdut.xcore.xsho.nw)
.save v(xdut.xcore.xsho.wpd) v(xdut.xcore.xsho.onb) v(xdut.xcore.xsho.late) v(xdut.xcore.xsho.gm) v(xdut.xcore.xsho.s1p) v(xdut.xcore.xsho.n1)
.save v(xdut.xcore.xsho.s1n) v(xdut.xcore.xsho.s2p) v(xdut.xcore.xsho.n2) v(xdut.xcore.xsho.s2n) v(xdut.xcore.xsho.na) v(xdut.xcore.xsho.dbb)
.save v(xdut.xcore.xsho.dd) v(xdut.xcore.xsho.fm) v(xdut.xcore.o1p) v(xdut.xcore.o1n) v(xdut.xcore.xsh1.gate) v(xdut.xcore.xsh1.top)
.save v(xdut.xcore.xsh1.bot) v(xdut.xcore.xsh1.db) v(xdut.xcore.xsh1.xg) v(xdut.xcore.xsh1.ng) v(xdut.xcore.xsh1.gdn) v(xdut.xcore.xsh1.wg)
.save v(xdut.xcore.xsh1.qg) v(xdut.xcore.xsh1.d) v(xdut.xcore.xsh1.nw) v(xdut.xcore.xsh1.wpd) v(xdut.xcore.xsh1.onb) v(xdut.xcore.xsh1.late)
.save v(xdut.xcore.xsh1.gm) v(xdut.xcore.xsh1.s1p) v(xdut.xcore.xsh1.n1) v(xdut.xcore.xsh1.s1n) v(xdut.xcore.xsh1.s2p) v(xdut.xcore.xsh1.n2)
.save v(xdut.xcore.xsh1.s2n) v(xdut.xcore.xsh1.na) v(xdut.xcore.xsh1.dbb) v(xdut.xcore.xsh1.dd) v(xdut.xcore.xsh1.fm)

* ---- names in the extracted view ----
valias0 xdut.xcore.xcmfb_ap xdut.xcore.xcmfb.ap 0
valias1 xdut.xcore.xcmfb_xs1ap_gate xdut.xcore.xcmfb.xs1ap.gate 0
valias2 xdut.xcore.xcmfb_xs1ap_top xdut.xcore.xcmfb.xs1ap.top 0
valias3 xdut.xcore.xcmfb_xs1ap_bot xdut.xcore.xcmfb.xs1ap.bot 0
valias4 xdut.xcore.xcmfb_xs1ap_db xdut.xcore.xcmfb.xs1ap.db 0
valias5 xdut.xcore.xcmfb_xs1ap_xg xdut.xcore.xcmfb.xs1ap.xg 0
valias6 xdut.xcore.xcmfb_xs1ap_ng xdut.xcore.xcmfb.xs1ap.ng 0
valias7 xdut.xcore.xcmfb_xs1ap_gdn xdut.xcore.xcmfb.xs1ap.gdn 0
valias8 xdut.xcore.xcmfb_xs1ap_wg xdut.xcore.xcmfb.xs1ap.wg 0
valias9 xdut.xcore.xcmfb_xs1ap_qg xdut.xcore.xcmfb.xs1ap.qg 0
valias10 xdut.xcore.xcmfb_xs1ap_d xdut.xcore.xcmfb.xs1ap.d 0
valias11 xdut.xcore.xcmfb_xs1ap_nw xdut.xcore.xcmfb.xs1ap.nw 0
valias12 xdut.xcore.xcmfb_xs1ap_wpd xdut.xcore.xcmfb.xs1ap.wpd 0
valias13 xdut.xcore.xcmfb_xs1ap_onb xdut.xcore.xcmfb.xs1ap.onb 0
valias14 xdut.xcore.xcmfb_xs1ap_late xdut.xcore.xcmfb.xs1ap.late 0
valias15 xdut.xcore.xcmfb_xs1ap_gm xdut.xcore.xcmfb.xs1ap.gm 0
valias16 xdut.xcore.xcmfb_xs1ap_s1p xdut.xcore.xcmfb.xs1ap.s1p 0
valias17 xdut.xcore.xcmfb_xs1ap_n1 xdut.xcore.xcmfb.xs1ap.n1 0
valias18 xdut.xcore.xcmfb_xs1ap_s1n xdut.xcore.xcmfb.xs1ap.s1n 0
valias19 xdut.xcore.xcmfb_xs1ap_s2p xdut.xcore.xcmfb.xs1ap.s2p 0
valias20 xdut.xcore.xcmfb_xs1ap_n2 xdut.xcore.xcmfb.xs1ap.n2 0
valias21 xdut.xcore.xcmfb_xs1ap_s2n xdut.xcore.xcmfb.xs1ap.s2n 0
valias22 xdut.xcore.xcmfb_xs1ap_na xdut.xcore.xcmfb.xs1ap.na 0
valias23 xdut.xcore.xcmfb_xs1ap_dbb xdut.xcore.xcmfb.xs1ap.dbb 0
valias24 xdut.xcore.xcmfb_xs1ap_dd xdut.xcore.xcmfb.xs1ap.dd 0
valias25 xdut.xcore.xcmfb_xs1ap_fm xdut.xcore.xcmfb.xs1ap.fm 0
valias26 xdut.xcore.xcmfb_an xdut.xcore.xcmfb.an 0
valias27 xdut.xcore.xcmfb_xs1an_gate xdut.xcore.xcmfb.xs1an.gate 0
valias28 xdut.xcore.xcmfb_xs1an_top xdut.xcore.xcmfb.xs1an.top 0
valias29 xdut.xcore.xcmfb_xs1an_bot xdut.xcore.xcmfb.xs1an.bot 0
valias30 xdut.xcore.xcmfb_xs1an_db xdut.xcore.xcmfb.xs1an.db 0
valias31 xdut.xcore.xcmfb_xs1an_xg xdut.xcore.xcmfb.xs1an.xg 0
valias32 xdut.xcore.xcmfb_xs1an_ng xdut.xcore.xcmfb.xs1an.ng 0
valias33 xdut.xcore.xcmfb_xs1an_gdn xdut.xcore.xcmfb.xs1an.gdn 0
valias34 xdut.xcore.xcmfb_xs1an_wg xdut.xcore.xcmfb.xs1an.wg 0
valias35 xdut.xcore.xcmfb_xs1an_qg xdut.xcore.xcmfb.xs1an.qg 0
valias36 xdut.xcore.xcmfb_xs1an_d xdut.xcore.xcmfb.xs1an.d 0
valias37 xdut.xcore.xcmfb_xs1an_nw xdut.xcore.xcmfb.xs1an.nw 0
valias38 xdut.xcore.xcmfb_xs1an_wpd xdut.xcore.xcmfb.xs1an.wpd 0
valias39 xdut.xcore.xcmfb_xs1an_onb xdut.xcore.xcmfb.xs1an.onb 0
valias40 xdut.xcore.xcmfb_xs1an_late xdut.xcore.xcmfb.xs1an.late 0
valias41 xdut.xcore.xcmfb_xs1an_gm xdut.xcore.xcmfb.xs1an.gm 0
valias42 xdut.xcore.xcmfb_xs1an_s1p xdut.xcore.xcmfb.xs1an.s1p 0
valias43 xdut.xcore.xcmfb_xs1an_n1 xdut.xcore.xcmfb.xs1an.n1 0
valias44 xdut.xcore.xcmfb_xs1an_s1n xdut.xcore.xcmfb.xs1an.s1n 0
valias45 xdut.xcore.xcmfb_xs1an_s2p xdut.xcore.xcmfb.xs1an.s2p 0
valias46 xdut.xcore.xcmfb_xs1an_n2 xdut.xcore.xcmfb.xs1an.n2 0
valias47 xdut.xcore.xcmfb_xs1an_s2n xdut.xcore.xcmfb.xs1an.s2n 0
valias48 xdut.xcore.xcmfb_xs1an_na xdut.xcore.xcmfb.xs1an.na 0
valias49 xdut.xcore.xcmfb_xs1an_dbb xdut.xcore.xcmfb.xs1an.dbb 0
valias50 xdut.xcore.xcmfb_xs1an_dd xdut.xcore.xcmfb.xs1an.dd 0
valias51 xdut.xcore.xcmfb_xs1an_fm xdut.xcore.xcmfb.xs1an.fm 0
valias52 xdut.xcore.xcmfb_xprp_gate xdut.xcore.xcmfb.xprp.gate 0
valias53 xdut.xcore.xcmfb_xprp_top xdut.xcore.xcmfb.xprp.top 0
valias54 xdut.xcore.xcmfb_xprp_bot xdut.xcore.xcmfb.xprp.bot 0
valias55 xdut.xcore.xcmfb_xprp_db xdut.xcore.xcmfb.xprp.db 0
valias56 xdut.xcore.xcmfb_xprp_xg xdut.xcore.xcmfb.xprp.xg 0
valias57 xdut.xcore.xcmfb_xprp_ng xdut.xcore.xcmfb.xprp.ng 0
valias58 xdut.xcore.xcmfb_xprp_gdn xdut.xcore.xcmfb.xprp.gdn 0
valias59 xdut.xcore.xcmfb_xprp_wg xdut.xcore.xcmfb.xprp.wg 0
valias60 xdut.xcore.xcmfb_xprp_qg xdut.xcore.xcmfb.xprp.qg 0
valias61 xdut.xcore.xcmfb_xprp_d xdut.xcore.xcmfb.xprp.d 0
valias62 xdut.xcore.xcmfb_xprp_nw xdut.xcore.xcmfb.xprp.nw 0
valias63 xdut.xcore.xcmfb_xprp_wpd xdut.xcore.xcmfb.xprp.wpd 0
valias64 xdut.xcore.xcmfb_xprp_onb xdut.xcore.xcmfb.xprp.onb 0
valias65 xdut.xcore.xcmfb_xprp_late xdut.xcore.xcmfb.xprp.late 0
valias66 xdut.xcore.xcmfb_xprp_gm xdut.xcore.xcmfb.xprp.gm 0
valias67 xdut.xcore.xcmfb_xprp_s1p xdut.xcore.xcmfb.xprp.s1p 0
valias68 xdut.xcore.xcmfb_xprp_n1 xdut.xcore.xcmfb.xprp.n1 0
valias69 xdut.xcore.xcmfb_xprp_s1n xdut.xcore.xcmfb.xprp.s1n 0
valias70 xdut.xcore.xcmfb_xprp_s2p xdut.xcore.xcmfb.xprp.s2p 0
valias71 xdut.xcore.xcmfb_xprp_n2 xdut.xcore.xcmfb.xprp.n2 0
valias72 xdut.xcore.xcmfb_xprp_s2n xdut.xcore.xcmfb.xprp.s2n 0
valias73 xdut.xcore.xcmfb_xprp_na xdut.xcore.xcmfb.xprp.na 0
valias74 xdut.xcore.xcmfb_xprp_dbb xdut.xcore.xcmfb.xprp.dbb 0
valias75 xdut.xcore.xcmfb_xprp_dd xdut.xcore.xcmfb.xprp.dd 0
valias76 xdut.xcore.xcmfb_xprp_fm xdut.xcore.xcmfb.xprp.fm 0
valias77 xdut.xcore.xcmfb_xprn_gate xdut.xcore.xcmfb.xprn.gate 0
valias78 xdut.xcore.xcmfb_xprn_top xdut.xcore.xcmfb.xprn.top 0
valias79 xdut.xcore.xcmfb_xprn_bot xdut.xcore.xcmfb.xprn.bot 0
valias80 xdut.xcore.xcmfb_xprn_db xdut.xcore.xcmfb.xprn.db 0
valias81 xdut.xcore.xcmfb_xprn_xg xdut.xcore.xcmfb.xprn.xg 0
valias82 xdut.xcore.xcmfb_xprn_ng xdut.xcore.xcmfb.xprn.ng 0
valias83 xdut.xcore.xcmfb_xprn_gdn xdut.xcore.xcmfb.xprn.gdn 0
valias84 xdut.xcore.xcmfb_xprn_wg xdut.xcore.xcmfb.xprn.wg 0
valias85 xdut.xcore.xcmfb_xprn_qg xdut.xcore.xcmfb.xprn.qg 0
valias86 xdut.xcore.xcmfb_xprn_d xdut.xcore.xcmfb.xprn.d 0
valias87 xdut.xcore.xcmfb_xprn_nw xdut.xcore.xcmfb.xprn.nw 0
valias88 xdut.xcore.xcmfb_xprn_wpd xdut.xcore.xcmfb.xprn.wpd 0
valias89 xdut.xcore.xcmfb_xprn_onb xdut.xcore.xcmfb.xprn.onb 0
valias90 xdut.xcore.xcmfb_xprn_late xdut.xcore.xcmfb.xprn.late 0
valias91 xdut.xcore.xcmfb_xprn_gm xdut.xcore.xcmfb.xprn.gm 0
valias92 xdut.xcore.xcmfb_xprn_s1p xdut.xcore.xcmfb.xprn.s1p 0
valias93 xdut.xcore.xcmfb_xprn_n1 xdut.xcore.xcmfb.xprn.n1 0
valias94 xdut.xcore.xcmfb_xprn_s1n xdut.xcore.xcmfb.xprn.s1n 0
valias95 xdut.xcore.xcmfb_xprn_s2p xdut.xcore.xcmfb.xprn.s2p 0
valias96 xdut.xcore.xcmfb_xprn_n2 xdut.xcore.xcmfb.xprn.n2 0
valias97 xdut.xcore.xcmfb_xprn_s2n xdut.xcore.xcmfb.xprn.s2n 0
valias98 xdut.xcore.xcmfb_xprn_na xdut.xcore.xcmfb.xprn.na 0
valias99 xdut.xcore.xcmfb_xprn_dbb xdut.xcore.xcmfb.xprn.dbb 0
valias100 xdut.xcore.xcmfb_xprn_dd xdut.xcore.xcmfb.xprn.dd 0
valias101 xdut.xcore.xcmfb_xprn_fm xdut.xcore.xcmfb.xprn.fm 0
valias102 xdut.xcore.xsho_gate xdut.xcore.xsho.gate 0
valias103 xdut.xcore.xsho_top xdut.xcore.xsho.top 0
valias104 xdut.xcore.xsho_bot xdut.xcore.xsho.bot 0
valias105 xdut.xcore.xsho_db xdut.xcore.xsho.db 0
valias106 xdut.xcore.xsho_xg xdut.xcore.xsho.xg 0
valias107 xdut.xcore.xsho_ng xdut.xcore.xsho.ng 0
valias108 xdut.xcore.xsho_gdn xdut.xcore.xsho.gdn 0
valias109 xdut.xcore.xsho_wg xdut.xcore.xsho.wg 0
valias110 xdut.xcore.xsho_qg xdut.xcore.xsho.qg 0
valias111 xdut.xcore.xsho_d xdut.xcore.xsho.d 0
valias112 xdut.xcore.xsho_nw xdut.xcore.xsho.nw 0
valias113 xdut.xcore.xsho_wpd xdut.xcore.xsho.wpd 0
valias114 xdut.xcore.xsho_onb xdut.xcore.xsho.onb 0
valias115 xdut.xcore.xsho_late xdut.xcore.xsho.late 0
valias116 xdut.xcore.xsho_gm xdut.xcore.xsho.gm 0
valias117 xdut.xcore.xsho_s1p xdut.xcore.xsho.s1p 0
valias118 xdut.xcore.xsho_n1 xdut.xcore.xsho.n1 0
valias119 xdut.xcore.xsho_s1n xdut.xcore.xsho.s1n 0
valias120 xdut.xcore.xsho_s2p xdut.xcore.xsho.s2p 0
valias121 xdut.xcore.xsho_n2 xdut.xcore.xsho.n2 0
valias122 xdut.xcore.xsho_s2n xdut.xcore.xsho.s2n 0
valias123 xdut.xcore.xsho_na xdut.xcore.xsho.na 0
valias124 xdut.xcore.xsho_dbb xdut.xcore.xsho.dbb 0
valias125 xdut.xcore.xsho_dd xdut.xcore.xsho.dd 0
valias126 xdut.xcore.xsho_fm xdut.xcore.xsho.fm 0
valias127 xdut.xcore.xsh1_gate xdut.xcore.xsh1.gate 0
valias128 xdut.xcore.xsh1_top xdut.xcore.xsh1.top 0
valias129 xdut.xcore.xsh1_bot xdut.xcore.xsh1.bot 0
valias130 xdut.xcore.xsh1_db xdut.xcore.xsh1.db 0
valias131 xdut.xcore.xsh1_xg xdut.xcore.xsh1.xg 0
valias132 xdut.xcore.xsh1_ng xdut.xcore.xsh1.ng 0
valias133 xdut.xcore.xsh1_gdn xdut.xcore.xsh1.gdn 0
valias134 xdut.xcore.xsh1_wg xdut.xcore.xsh1.wg 0
valias135 xdut.xcore.xsh1_qg xdut.xcore.xsh1.qg 0
valias136 xdut.xcore.xsh1_d xdut.xcore.xsh1.d 0
valias137 xdut.xcore.xsh1_nw xdut.xcore.xsh1.nw 0
valias138 xdut.xcore.xsh1_wpd xdut.xcore.xsh1.wpd 0
valias139 xdut.xcore.xsh1_onb xdut.xcore.xsh1.onb 0
valias140 xdut.xcore.xsh1_late xdut.xcore.xsh1.late 0
valias141 xdut.xcore.xsh1_gm xdut.xcore.xsh1.gm 0
valias142 xdut.xcore.xsh1_s1p xdut.xcore.xsh1.s1p 0
valias143 xdut.xcore.xsh1_n1 xdut.xcore.xsh1.n1 0
valias144 xdut.xcore.xsh1_s1n xdut.xcore.xsh1.s1n 0
valias145 xdut.xcore.xsh1_s2p xdut.xcore.xsh1.s2p 0
valias146 xdut.xcore.xsh1_n2 xdut.xcore.xsh1.n2 0
valias147 xdut.xcore.xsh1_s2n xdut.xcore.xsh1.s2n 0
valias148 xdut.xcore.xsh1_na xdut.xcore.xsh1.na 0
valias149 xdut.xcore.xsh1_dbb xdut.xcore.xsh1.dbb 0
valias150 xdut.xcore.xsh1_dd xdut.xcore.xsh1.dd 0
valias151 xdut.xcore.xsh1_fm xdut.xcore.xsh1.fm 0

.control
* ---- pairs of one switch, as indices into its node list ----
set boot_pair_names = ( xmain_dg xmain_gs xmain_ds xmain_gb xmain_db xmain_sb xtc_dg xtc_gs xtc_ds xbn_dg xbn_gs xbn_ds xtg_dg xtg_gs xxn1_dg xxn1_gs xxn1_ds xi1n_gs xxn1_db xxn2_gs xgc_gs xgc_ds xgc_gb xgd_ds xgd_dg xgd_gs xgu_gs xbin_dg xbin_gs xbin_ds xbin_gb xw_dg xw_gs xw_ds xq1_dg xq1_gs xq1_ds xi3n_ds xq1_db xwc_dg xwc_gs xwc_ds xwd_ds xwd_dg xwd_gs xwu_gs xi1p_dg xi1p_gs xi1p_ds xi1n_ds xi2p_dg xi2p_ds xi2n_ds xg1p_dg xg1p_ds xg2p_dg xg2p_gs xg2p_ds xg1n_dg xd1p_dg xd1p_ds xd1q_dg xd1q_gs xd1q_ds xd1m_dg xd1n_dg xd1n_ds xd1m_gs xd1m_ds xd2p_dg xd2p_ds xd2q_dg xd2q_gs xd2q_ds xd2m_dg xd2n_dg xd2n_ds xd2m_gs xd2m_ds xa1p_dg xa1p_ds xa2p_dg xa1n_gs xa1n_ds xa2n_ds xa2n_dg xi3p_dg xi3p_ds xe1p_dg xe1p_ds xe1n_ds xe2p_dg xe2p_ds xe2n_ds xf1p_dg xf1p_ds xf2p_dg xf2p_gs xf2p_ds xf1n_dg )
compose boot_pair_a values 3 5 3 5 3 2 6 5 6 7 8 7 5 9 9 4 9 4 9 5 0 5 0 10 10 11 11 7 12 7 12 12 13 12 13 14 13 14 13 12 0 12 15 15 16 16 17 4 17 17 18 18 18 19 19 11 18 11 11 20 20 21 1 21 21 22 22 0 21 23 23 24 1 24 24 25 25 0 24 8 8 8 24 8 26 26 14 14 27 27 27 28 28 28 29 29 16 28 16 16
compose boot_pair_b values 5 2 2 1 1 1 5 0 0 8 1 1 9 6 4 7 7 1 1 7 10 10 1 1 11 1 0 12 2 2 1 13 6 6 14 7 7 1 1 0 15 15 1 16 1 0 4 0 0 1 17 0 1 4 0 18 19 19 4 18 0 1 20 20 0 18 1 22 22 21 0 1 23 23 0 21 1 25 25 4 0 24 26 26 1 4 8 0 14 0 1 27 0 1 14 0 28 29 29 14
compose boot_pair_kind values 2 2 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1

* ---- nodes of each switch, in the order above ----
set boot_switches = ( xdut.xsc.xsvp xdut.xsc.xsvn xdut.xsc.xsip0 xdut.xsc.xsip1 xdut.xsc.xsip2 xdut.xsc.xsip3 xdut.xsc.xsin0 xdut.xsc.xsin1 xdut.xsc.xsin2 xdut.xsc.xsin3 xdut.xsc.xcmp0 xdut.xsc.xcmn0 xdut.xsc.xcmp1 xdut.xsc.xcmn1 xdut.xsc.xcmp2 xdut.xsc.xcmn2 xdut.xsc.xcmp3 xdut.xsc.xcmn3 xdut.xcore.xcmfb.xs1ap xdut.xcore.xcmfb.xs1an xdut.xcore.xcmfb.xprp xdut.xcore.xcmfb.xprn xdut.xcore.xsho xdut.xcore.xsh1 )
set boot_nodes = ( )
set boot_nodes = ( $boot_nodes vdda boot_ground xdut.vcmi xdut.sump xdut.p1e xdut.xsc.xsvp.gate xdut.xsc.xsvp.top xdut.xsc.xsvp.bot xdut.xsc.xsvp.db xdut.xsc.xsvp.xg xdut.xsc.xsvp.ng xdut.xsc.xsvp.gdn xdut.xsc.xsvp.wg xdut.xsc.xsvp.qg xdut.xsc.xsvp.d xdut.xsc.xsvp.nw xdut.xsc.xsvp.wpd xdut.xsc.xsvp.onb xdut.xsc.xsvp.late xdut.xsc.xsvp.gm xdut.xsc.xsvp.s1p xdut.xsc.xsvp.n1 xdut.xsc.xsvp.s1n xdut.xsc.xsvp.s2p xdut.xsc.xsvp.n2 xdut.xsc.xsvp.s2n xdut.xsc.xsvp.na xdut.xsc.xsvp.dbb xdut.xsc.xsvp.dd xdut.xsc.xsvp.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground xdut.vcmi xdut.sumn xdut.p1e xdut.xsc.xsvn.gate xdut.xsc.xsvn.top xdut.xsc.xsvn.bot xdut.xsc.xsvn.db xdut.xsc.xsvn.xg xdut.xsc.xsvn.ng xdut.xsc.xsvn.gdn xdut.xsc.xsvn.wg xdut.xsc.xsvn.qg xdut.xsc.xsvn.d xdut.xsc.xsvn.nw xdut.xsc.xsvn.wpd xdut.xsc.xsvn.onb xdut.xsc.xsvn.late xdut.xsc.xsvn.gm xdut.xsc.xsvn.s1p xdut.xsc.xsvn.n1 xdut.xsc.xsvn.s1n xdut.xsc.xsvn.s2p xdut.xsc.xsvn.n2 xdut.xsc.xsvn.s2n xdut.xsc.xsvn.na xdut.xsc.xsvn.dbb xdut.xsc.xsvn.dd xdut.xsc.xsvn.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inp xdut.xsc.bp0 xdut.p1 xdut.xsc.xsip0.gate xdut.xsc.xsip0.top xdut.xsc.xsip0.bot xdut.xsc.xsip0.db xdut.xsc.xsip0.xg xdut.xsc.xsip0.ng xdut.xsc.xsip0.gdn xdut.xsc.xsip0.wg xdut.xsc.xsip0.qg xdut.xsc.xsip0.d xdut.xsc.xsip0.nw xdut.xsc.xsip0.wpd xdut.xsc.xsip0.onb xdut.xsc.xsip0.late xdut.xsc.xsip0.gm xdut.xsc.xsip0.s1p xdut.xsc.xsip0.n1 xdut.xsc.xsip0.s1n xdut.xsc.xsip0.s2p xdut.xsc.xsip0.n2 xdut.xsc.xsip0.s2n xdut.xsc.xsip0.na xdut.xsc.xsip0.dbb xdut.xsc.xsip0.dd xdut.xsc.xsip0.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inp xdut.xsc.bp1 xdut.p1 xdut.xsc.xsip1.gate xdut.xsc.xsip1.top xdut.xsc.xsip1.bot xdut.xsc.xsip1.db xdut.xsc.xsip1.xg xdut.xsc.xsip1.ng xdut.xsc.xsip1.gdn xdut.xsc.xsip1.wg xdut.xsc.xsip1.qg xdut.xsc.xsip1.d xdut.xsc.xsip1.nw xdut.xsc.xsip1.wpd xdut.xsc.xsip1.onb xdut.xsc.xsip1.late xdut.xsc.xsip1.gm xdut.xsc.xsip1.s1p xdut.xsc.xsip1.n1 xdut.xsc.xsip1.s1n xdut.xsc.xsip1.s2p xdut.xsc.xsip1.n2 xdut.xsc.xsip1.s2n xdut.xsc.xsip1.na xdut.xsc.xsip1.dbb xdut.xsc.xsip1.dd xdut.xsc.xsip1.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inp xdut.xsc.bp2 xdut.p1 xdut.xsc.xsip2.gate xdut.xsc.xsip2.top xdut.xsc.xsip2.bot xdut.xsc.xsip2.db xdut.xsc.xsip2.xg xdut.xsc.xsip2.ng xdut.xsc.xsip2.gdn xdut.xsc.xsip2.wg xdut.xsc.xsip2.qg xdut.xsc.xsip2.d xdut.xsc.xsip2.nw xdut.xsc.xsip2.wpd xdut.xsc.xsip2.onb xdut.xsc.xsip2.late xdut.xsc.xsip2.gm xdut.xsc.xsip2.s1p xdut.xsc.xsip2.n1 xdut.xsc.xsip2.s1n xdut.xsc.xsip2.s2p xdut.xsc.xsip2.n2 xdut.xsc.xsip2.s2n xdut.xsc.xsip2.na xdut.xsc.xsip2.dbb xdut.xsc.xsip2.dd xdut.xsc.xsip2.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inp xdut.xsc.bp3 xdut.p1 xdut.xsc.xsip3.gate xdut.xsc.xsip3.top xdut.xsc.xsip3.bot xdut.xsc.xsip3.db xdut.xsc.xsip3.xg xdut.xsc.xsip3.ng xdut.xsc.xsip3.gdn xdut.xsc.xsip3.wg xdut.xsc.xsip3.qg xdut.xsc.xsip3.d xdut.xsc.xsip3.nw xdut.xsc.xsip3.wpd xdut.xsc.xsip3.onb xdut.xsc.xsip3.late xdut.xsc.xsip3.gm xdut.xsc.xsip3.s1p xdut.xsc.xsip3.n1 xdut.xsc.xsip3.s1n xdut.xsc.xsip3.s2p xdut.xsc.xsip3.n2 xdut.xsc.xsip3.s2n xdut.xsc.xsip3.na xdut.xsc.xsip3.dbb xdut.xsc.xsip3.dd xdut.xsc.xsip3.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inn xdut.xsc.bn0 xdut.p1 xdut.xsc.xsin0.gate xdut.xsc.xsin0.top xdut.xsc.xsin0.bot xdut.xsc.xsin0.db xdut.xsc.xsin0.xg xdut.xsc.xsin0.ng xdut.xsc.xsin0.gdn xdut.xsc.xsin0.wg xdut.xsc.xsin0.qg xdut.xsc.xsin0.d xdut.xsc.xsin0.nw xdut.xsc.xsin0.wpd xdut.xsc.xsin0.onb xdut.xsc.xsin0.late xdut.xsc.xsin0.gm xdut.xsc.xsin0.s1p xdut.xsc.xsin0.n1 xdut.xsc.xsin0.s1n xdut.xsc.xsin0.s2p xdut.xsc.xsin0.n2 xdut.xsc.xsin0.s2n xdut.xsc.xsin0.na xdut.xsc.xsin0.dbb xdut.xsc.xsin0.dd xdut.xsc.xsin0.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inn xdut.xsc.bn1 xdut.p1 xdut.xsc.xsin1.gate xdut.xsc.xsin1.top xdut.xsc.xsin1.bot xdut.xsc.xsin1.db xdut.xsc.xsin1.xg xdut.xsc.xsin1.ng xdut.xsc.xsin1.gdn xdut.xsc.xsin1.wg xdut.xsc.xsin1.qg xdut.xsc.xsin1.d xdut.xsc.xsin1.nw xdut.xsc.xsin1.wpd xdut.xsc.xsin1.onb xdut.xsc.xsin1.late xdut.xsc.xsin1.gm xdut.xsc.xsin1.s1p xdut.xsc.xsin1.n1 xdut.xsc.xsin1.s1n xdut.xsc.xsin1.s2p xdut.xsc.xsin1.n2 xdut.xsc.xsin1.s2n xdut.xsc.xsin1.na xdut.xsc.xsin1.dbb xdut.xsc.xsin1.dd xdut.xsc.xsin1.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inn xdut.xsc.bn2 xdut.p1 xdut.xsc.xsin2.gate xdut.xsc.xsin2.top xdut.xsc.xsin2.bot xdut.xsc.xsin2.db xdut.xsc.xsin2.xg xdut.xsc.xsin2.ng xdut.xsc.xsin2.gdn xdut.xsc.xsin2.wg xdut.xsc.xsin2.qg xdut.xsc.xsin2.d xdut.xsc.xsin2.nw xdut.xsc.xsin2.wpd xdut.xsc.xsin2.onb xdut.xsc.xsin2.late xdut.xsc.xsin2.gm xdut.xsc.xsin2.s1p xdut.xsc.xsin2.n1 xdut.xsc.xsin2.s1n xdut.xsc.xsin2.s2p xdut.xsc.xsin2.n2 xdut.xsc.xsin2.s2n xdut.xsc.xsin2.na xdut.xsc.xsin2.dbb xdut.xsc.xsin2.dd xdut.xsc.xsin2.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground inn xdut.xsc.bn3 xdut.p1 xdut.xsc.xsin3.gate xdut.xsc.xsin3.top xdut.xsc.xsin3.bot xdut.xsc.xsin3.db xdut.xsc.xsin3.xg xdut.xsc.xsin3.ng xdut.xsc.xsin3.gdn xdut.xsc.xsin3.wg xdut.xsc.xsin3.qg xdut.xsc.xsin3.d xdut.xsc.xsin3.nw xdut.xsc.xsin3.wpd xdut.xsc.xsin3.onb xdut.xsc.xsin3.late xdut.xsc.xsin3.gm xdut.xsc.xsin3.s1p xdut.xsc.xsin3.n1 xdut.xsc.xsin3.s1n xdut.xsc.xsin3.s2p xdut.xsc.xsin3.n2 xdut.xsc.xsin3.s2n xdut.xsc.xsin3.na xdut.xsc.xsin3.dbb xdut.xsc.xsin3.dd xdut.xsc.xsin3.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bp0 xdut.xsc.selc0 xdut.xsc.xcmp0.gate xdut.xsc.xcmp0.top xdut.xsc.xcmp0.bot xdut.xsc.xcmp0.db xdut.xsc.xcmp0.xg xdut.xsc.xcmp0.ng xdut.xsc.xcmp0.gdn xdut.xsc.xcmp0.wg xdut.xsc.xcmp0.qg xdut.xsc.xcmp0.d xdut.xsc.xcmp0.nw xdut.xsc.xcmp0.wpd xdut.xsc.xcmp0.onb xdut.xsc.xcmp0.late xdut.xsc.xcmp0.gm xdut.xsc.xcmp0.s1p xdut.xsc.xcmp0.n1 xdut.xsc.xcmp0.s1n xdut.xsc.xcmp0.s2p xdut.xsc.xcmp0.n2 xdut.xsc.xcmp0.s2n xdut.xsc.xcmp0.na xdut.xsc.xcmp0.dbb xdut.xsc.xcmp0.dd xdut.xsc.xcmp0.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bn0 xdut.xsc.selc0 xdut.xsc.xcmn0.gate xdut.xsc.xcmn0.top xdut.xsc.xcmn0.bot xdut.xsc.xcmn0.db xdut.xsc.xcmn0.xg xdut.xsc.xcmn0.ng xdut.xsc.xcmn0.gdn xdut.xsc.xcmn0.wg xdut.xsc.xcmn0.qg xdut.xsc.xcmn0.d xdut.xsc.xcmn0.nw xdut.xsc.xcmn0.wpd xdut.xsc.xcmn0.onb xdut.xsc.xcmn0.late xdut.xsc.xcmn0.gm xdut.xsc.xcmn0.s1p xdut.xsc.xcmn0.n1 xdut.xsc.xcmn0.s1n xdut.xsc.xcmn0.s2p xdut.xsc.xcmn0.n2 xdut.xsc.xcmn0.s2n xdut.xsc.xcmn0.na xdut.xsc.xcmn0.dbb xdut.xsc.xcmn0.dd xdut.xsc.xcmn0.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bp1 xdut.xsc.selc1 xdut.xsc.xcmp1.gate xdut.xsc.xcmp1.top xdut.xsc.xcmp1.bot xdut.xsc.xcmp1.db xdut.xsc.xcmp1.xg xdut.xsc.xcmp1.ng xdut.xsc.xcmp1.gdn xdut.xsc.xcmp1.wg xdut.xsc.xcmp1.qg xdut.xsc.xcmp1.d xdut.xsc.xcmp1.nw xdut.xsc.xcmp1.wpd xdut.xsc.xcmp1.onb xdut.xsc.xcmp1.late xdut.xsc.xcmp1.gm xdut.xsc.xcmp1.s1p xdut.xsc.xcmp1.n1 xdut.xsc.xcmp1.s1n xdut.xsc.xcmp1.s2p xdut.xsc.xcmp1.n2 xdut.xsc.xcmp1.s2n xdut.xsc.xcmp1.na xdut.xsc.xcmp1.dbb xdut.xsc.xcmp1.dd xdut.xsc.xcmp1.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bn1 xdut.xsc.selc1 xdut.xsc.xcmn1.gate xdut.xsc.xcmn1.top xdut.xsc.xcmn1.bot xdut.xsc.xcmn1.db xdut.xsc.xcmn1.xg xdut.xsc.xcmn1.ng xdut.xsc.xcmn1.gdn xdut.xsc.xcmn1.wg xdut.xsc.xcmn1.qg xdut.xsc.xcmn1.d xdut.xsc.xcmn1.nw xdut.xsc.xcmn1.wpd xdut.xsc.xcmn1.onb xdut.xsc.xcmn1.late xdut.xsc.xcmn1.gm xdut.xsc.xcmn1.s1p xdut.xsc.xcmn1.n1 xdut.xsc.xcmn1.s1n xdut.xsc.xcmn1.s2p xdut.xsc.xcmn1.n2 xdut.xsc.xcmn1.s2n xdut.xsc.xcmn1.na xdut.xsc.xcmn1.dbb xdut.xsc.xcmn1.dd xdut.xsc.xcmn1.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bp2 xdut.xsc.selc2 xdut.xsc.xcmp2.gate xdut.xsc.xcmp2.top xdut.xsc.xcmp2.bot xdut.xsc.xcmp2.db xdut.xsc.xcmp2.xg xdut.xsc.xcmp2.ng xdut.xsc.xcmp2.gdn xdut.xsc.xcmp2.wg xdut.xsc.xcmp2.qg xdut.xsc.xcmp2.d xdut.xsc.xcmp2.nw xdut.xsc.xcmp2.wpd xdut.xsc.xcmp2.onb xdut.xsc.xcmp2.late xdut.xsc.xcmp2.gm xdut.xsc.xcmp2.s1p xdut.xsc.xcmp2.n1 xdut.xsc.xcmp2.s1n xdut.xsc.xcmp2.s2p xdut.xsc.xcmp2.n2 xdut.xsc.xcmp2.s2n xdut.xsc.xcmp2.na xdut.xsc.xcmp2.dbb xdut.xsc.xcmp2.dd xdut.xsc.xcmp2.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bn2 xdut.xsc.selc2 xdut.xsc.xcmn2.gate xdut.xsc.xcmn2.top xdut.xsc.xcmn2.bot xdut.xsc.xcmn2.db xdut.xsc.xcmn2.xg xdut.xsc.xcmn2.ng xdut.xsc.xcmn2.gdn xdut.xsc.xcmn2.wg xdut.xsc.xcmn2.qg xdut.xsc.xcmn2.d xdut.xsc.xcmn2.nw xdut.xsc.xcmn2.wpd xdut.xsc.xcmn2.onb xdut.xsc.xcmn2.late xdut.xsc.xcmn2.gm xdut.xsc.xcmn2.s1p xdut.xsc.xcmn2.n1 xdut.xsc.xcmn2.s1n xdut.xsc.xcmn2.s2p xdut.xsc.xcmn2.n2 xdut.xsc.xcmn2.s2n xdut.xsc.xcmn2.na xdut.xsc.xcmn2.dbb xdut.xsc.xcmn2.dd xdut.xsc.xcmn2.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bp3 xdut.xsc.selc3 xdut.xsc.xcmp3.gate xdut.xsc.xcmp3.top xdut.xsc.xcmp3.bot xdut.xsc.xcmp3.db xdut.xsc.xcmp3.xg xdut.xsc.xcmp3.ng xdut.xsc.xcmp3.gdn xdut.xsc.xcmp3.wg xdut.xsc.xcmp3.qg xdut.xsc.xcmp3.d xdut.xsc.xcmp3.nw xdut.xsc.xcmp3.wpd xdut.xsc.xcmp3.onb xdut.xsc.xcmp3.late xdut.xsc.xcmp3.gm xdut.xsc.xcmp3.s1p xdut.xsc.xcmp3.n1 xdut.xsc.xcmp3.s1n xdut.xsc.xcmp3.s2p xdut.xsc.xcmp3.n2 xdut.xsc.xcmp3.s2n xdut.xsc.xcmp3.na xdut.xsc.xcmp3.dbb xdut.xsc.xcmp3.dd xdut.xsc.xcmp3.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xsc.bn3 xdut.xsc.selc3 xdut.xsc.xcmn3.gate xdut.xsc.xcmn3.top xdut.xsc.xcmn3.bot xdut.xsc.xcmn3.db xdut.xsc.xcmn3.xg xdut.xsc.xcmn3.ng xdut.xsc.xcmn3.gdn xdut.xsc.xcmn3.wg xdut.xsc.xcmn3.qg xdut.xsc.xcmn3.d xdut.xsc.xcmn3.nw xdut.xsc.xcmn3.wpd xdut.xsc.xcmn3.onb xdut.xsc.xcmn3.late xdut.xsc.xcmn3.gm xdut.xsc.xcmn3.s1p xdut.xsc.xcmn3.n1 xdut.xsc.xcmn3.s1n xdut.xsc.xcmn3.s2p xdut.xsc.xcmn3.n2 xdut.xsc.xcmn3.s2n xdut.xsc.xcmn3.na xdut.xsc.xcmn3.dbb xdut.xsc.xcmn3.dd xdut.xsc.xcmn3.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xcore.xcmfb.ap xdut.p1 xdut.xcore.xcmfb.xs1ap.gate xdut.xcore.xcmfb.xs1ap.top xdut.xcore.xcmfb.xs1ap.bot xdut.xcore.xcmfb.xs1ap.db xdut.xcore.xcmfb.xs1ap.xg xdut.xcore.xcmfb.xs1ap.ng xdut.xcore.xcmfb.xs1ap.gdn xdut.xcore.xcmfb.xs1ap.wg xdut.xcore.xcmfb.xs1ap.qg xdut.xcore.xcmfb.xs1ap.d xdut.xcore.xcmfb.xs1ap.nw xdut.xcore.xcmfb.xs1ap.wpd xdut.xcore.xcmfb.xs1ap.onb xdut.xcore.xcmfb.xs1ap.late xdut.xcore.xcmfb.xs1ap.gm xdut.xcore.xcmfb.xs1ap.s1p xdut.xcore.xcmfb.xs1ap.n1 xdut.xcore.xcmfb.xs1ap.s1n xdut.xcore.xcmfb.xs1ap.s2p xdut.xcore.xcmfb.xs1ap.n2 xdut.xcore.xcmfb.xs1ap.s2n xdut.xcore.xcmfb.xs1ap.na xdut.xcore.xcmfb.xs1ap.dbb xdut.xcore.xcmfb.xs1ap.dd xdut.xcore.xcmfb.xs1ap.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm xdut.xcore.xcmfb.an xdut.p1 xdut.xcore.xcmfb.xs1an.gate xdut.xcore.xcmfb.xs1an.top xdut.xcore.xcmfb.xs1an.bot xdut.xcore.xcmfb.xs1an.db xdut.xcore.xcmfb.xs1an.xg xdut.xcore.xcmfb.xs1an.ng xdut.xcore.xcmfb.xs1an.gdn xdut.xcore.xcmfb.xs1an.wg xdut.xcore.xcmfb.xs1an.qg xdut.xcore.xcmfb.xs1an.d xdut.xcore.xcmfb.xs1an.nw xdut.xcore.xcmfb.xs1an.wpd xdut.xcore.xcmfb.xs1an.onb xdut.xcore.xcmfb.xs1an.late xdut.xcore.xcmfb.xs1an.gm xdut.xcore.xcmfb.xs1an.s1p xdut.xcore.xcmfb.xs1an.n1 xdut.xcore.xcmfb.xs1an.s1n xdut.xcore.xcmfb.xs1an.s2p xdut.xcore.xcmfb.xs1an.n2 xdut.xcore.xcmfb.xs1an.s2n xdut.xcore.xcmfb.xs1an.na xdut.xcore.xcmfb.xs1an.dbb xdut.xcore.xcmfb.xs1an.dd xdut.xcore.xcmfb.xs1an.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm outp xdut.pre xdut.xcore.xcmfb.xprp.gate xdut.xcore.xcmfb.xprp.top xdut.xcore.xcmfb.xprp.bot xdut.xcore.xcmfb.xprp.db xdut.xcore.xcmfb.xprp.xg xdut.xcore.xcmfb.xprp.ng xdut.xcore.xcmfb.xprp.gdn xdut.xcore.xcmfb.xprp.wg xdut.xcore.xcmfb.xprp.qg xdut.xcore.xcmfb.xprp.d xdut.xcore.xcmfb.xprp.nw xdut.xcore.xcmfb.xprp.wpd xdut.xcore.xcmfb.xprp.onb xdut.xcore.xcmfb.xprp.late xdut.xcore.xcmfb.xprp.gm xdut.xcore.xcmfb.xprp.s1p xdut.xcore.xcmfb.xprp.n1 xdut.xcore.xcmfb.xprp.s1n xdut.xcore.xcmfb.xprp.s2p xdut.xcore.xcmfb.xprp.n2 xdut.xcore.xcmfb.xprp.s2n xdut.xcore.xcmfb.xprp.na xdut.xcore.xcmfb.xprp.dbb xdut.xcore.xcmfb.xprp.dd xdut.xcore.xcmfb.xprp.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground vcm outn xdut.pre xdut.xcore.xcmfb.xprn.gate xdut.xcore.xcmfb.xprn.top xdut.xcore.xcmfb.xprn.bot xdut.xcore.xcmfb.xprn.db xdut.xcore.xcmfb.xprn.xg xdut.xcore.xcmfb.xprn.ng xdut.xcore.xcmfb.xprn.gdn xdut.xcore.xcmfb.xprn.wg xdut.xcore.xcmfb.xprn.qg xdut.xcore.xcmfb.xprn.d xdut.xcore.xcmfb.xprn.nw xdut.xcore.xcmfb.xprn.wpd xdut.xcore.xcmfb.xprn.onb xdut.xcore.xcmfb.xprn.late xdut.xcore.xcmfb.xprn.gm xdut.xcore.xcmfb.xprn.s1p xdut.xcore.xcmfb.xprn.n1 xdut.xcore.xcmfb.xprn.s1n xdut.xcore.xcmfb.xprn.s2p xdut.xcore.xcmfb.xprn.n2 xdut.xcore.xcmfb.xprn.s2n xdut.xcore.xcmfb.xprn.na xdut.xcore.xcmfb.xprn.dbb xdut.xcore.xcmfb.xprn.dd xdut.xcore.xcmfb.xprn.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground outp outn xdut.p1 xdut.xcore.xsho.gate xdut.xcore.xsho.top xdut.xcore.xsho.bot xdut.xcore.xsho.db xdut.xcore.xsho.xg xdut.xcore.xsho.ng xdut.xcore.xsho.gdn xdut.xcore.xsho.wg xdut.xcore.xsho.qg xdut.xcore.xsho.d xdut.xcore.xsho.nw xdut.xcore.xsho.wpd xdut.xcore.xsho.onb xdut.xcore.xsho.late xdut.xcore.xsho.gm xdut.xcore.xsho.s1p xdut.xcore.xsho.n1 xdut.xcore.xsho.s1n xdut.xcore.xsho.s2p xdut.xcore.xsho.n2 xdut.xcore.xsho.s2n xdut.xcore.xsho.na xdut.xcore.xsho.dbb xdut.xcore.xsho.dd xdut.xcore.xsho.fm )
set boot_nodes = ( $boot_nodes vdda boot_ground xdut.xcore.o1p xdut.xcore.o1n xdut.p1 xdut.xcore.xsh1.gate xdut.xcore.xsh1.top xdut.xcore.xsh1.bot xdut.xcore.xsh1.db xdut.xcore.xsh1.xg xdut.xcore.xsh1.ng xdut.xcore.xsh1.gdn xdut.xcore.xsh1.wg xdut.xcore.xsh1.qg xdut.xcore.xsh1.d xdut.xcore.xsh1.nw xdut.xcore.xsh1.wpd xdut.xcore.xsh1.onb xdut.xcore.xsh1.late xdut.xcore.xsh1.gm xdut.xcore.xsh1.s1p xdut.xcore.xsh1.n1 xdut.xcore.xsh1.s1n xdut.xcore.xsh1.s2p xdut.xcore.xsh1.n2 xdut.xcore.xsh1.s2n xdut.xcore.xsh1.na xdut.xcore.xsh1.dbb xdut.xcore.xsh1.dd xdut.xcore.xsh1.fm )
let boot_n = 24
let boot_width = 30
.endc
