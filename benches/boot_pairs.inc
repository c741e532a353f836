* ==============================================================================
* boot_pairs.inc  gate-terminal pairs of every bootstrapped switch, generated
* ==============================================================================
* Written by gen_boot_pairs.py from the cells; edit that script, not this file.
* Include it ahead of the deck's analyses, so that the .save cards hold.
.save v(xdut.xsc.xsvp.gate) v(xdut.vcmi) v(xdut.sump) v(xdut.xsc.xsvn.gate)
.save v(xdut.sumn) v(xdut.xsc.xsip0.gate) v(inp) v(xdut.xsc.bp0)
.save v(xdut.xsc.xsip1.gate) v(xdut.xsc.bp1) v(xdut.xsc.xsip2.gate) v(xdut.xsc.bp2)
.save v(xdut.xsc.xsip3.gate) v(xdut.xsc.bp3) v(xdut.xsc.xsin0.gate) v(inn)
.save v(xdut.xsc.bn0) v(xdut.xsc.xsin1.gate) v(xdut.xsc.bn1) v(xdut.xsc.xsin2.gate)
.save v(xdut.xsc.bn2) v(xdut.xsc.xsin3.gate) v(xdut.xsc.bn3) v(xdut.xsc.xcmp0.gate)
.save v(vcm) v(xdut.xsc.xcmn0.gate) v(xdut.xsc.xcmp1.gate) v(xdut.xsc.xcmn1.gate)
.save v(xdut.xsc.xcmp2.gate) v(xdut.xsc.xcmn2.gate) v(xdut.xsc.xcmp3.gate) v(xdut.xsc.xcmn3.gate)
.save v(xdut.xcore.xcmfb.xs1ap.gate) v(xdut.xcore.xcmfb.ap) v(xdut.xcore.xcmfb.xs1an.gate) v(xdut.xcore.xcmfb.an)
.save v(xdut.xcore.xcmfb.xprp.gate) v(outp) v(xdut.xcore.xcmfb.xprn.gate) v(outn)
.save v(xdut.xcore.xsho.gate) v(xdut.xcore.xsh1.gate) v(xdut.xcore.o1p) v(xdut.xcore.o1n)

* ---- names in the extracted view ----
valias0 xdut.xcore.xcmfb_xs1ap_gate xdut.xcore.xcmfb.xs1ap.gate 0
valias1 xdut.xcore.xcmfb_ap xdut.xcore.xcmfb.ap 0
valias2 xdut.xcore.xcmfb_xs1an_gate xdut.xcore.xcmfb.xs1an.gate 0
valias3 xdut.xcore.xcmfb_an xdut.xcore.xcmfb.an 0
valias4 xdut.xcore.xcmfb_xprp_gate xdut.xcore.xcmfb.xprp.gate 0
valias5 xdut.xcore.xcmfb_xprn_gate xdut.xcore.xcmfb.xprn.gate 0
valias6 xdut.xcore.xsho_gate xdut.xcore.xsho.gate 0
valias7 xdut.xcore.xsh1_gate xdut.xcore.xsh1.gate 0

.control
let boot_g0 = v(xdut.xsc.xsvp.gate)
let boot_t0 = v(xdut.vcmi)
let boot_g1 = v(xdut.xsc.xsvp.gate)
let boot_t1 = v(xdut.sump)
let boot_g2 = v(xdut.xsc.xsvn.gate)
let boot_t2 = v(xdut.vcmi)
let boot_g3 = v(xdut.xsc.xsvn.gate)
let boot_t3 = v(xdut.sumn)
let boot_g4 = v(xdut.xsc.xsip0.gate)
let boot_t4 = v(inp)
let boot_g5 = v(xdut.xsc.xsip0.gate)
let boot_t5 = v(xdut.xsc.bp0)
let boot_g6 = v(xdut.xsc.xsip1.gate)
let boot_t6 = v(inp)
let boot_g7 = v(xdut.xsc.xsip1.gate)
let boot_t7 = v(xdut.xsc.bp1)
let boot_g8 = v(xdut.xsc.xsip2.gate)
let boot_t8 = v(inp)
let boot_g9 = v(xdut.xsc.xsip2.gate)
let boot_t9 = v(xdut.xsc.bp2)
let boot_g10 = v(xdut.xsc.xsip3.gate)
let boot_t10 = v(inp)
let boot_g11 = v(xdut.xsc.xsip3.gate)
let boot_t11 = v(xdut.xsc.bp3)
let boot_g12 = v(xdut.xsc.xsin0.gate)
let boot_t12 = v(inn)
let boot_g13 = v(xdut.xsc.xsin0.gate)
let boot_t13 = v(xdut.xsc.bn0)
let boot_g14 = v(xdut.xsc.xsin1.gate)
let boot_t14 = v(inn)
let boot_g15 = v(xdut.xsc.xsin1.gate)
let boot_t15 = v(xdut.xsc.bn1)
let boot_g16 = v(xdut.xsc.xsin2.gate)
let boot_t16 = v(inn)
let boot_g17 = v(xdut.xsc.xsin2.gate)
let boot_t17 = v(xdut.xsc.bn2)
let boot_g18 = v(xdut.xsc.xsin3.gate)
let boot_t18 = v(inn)
let boot_g19 = v(xdut.xsc.xsin3.gate)
let boot_t19 = v(xdut.xsc.bn3)
let boot_g20 = v(xdut.xsc.xcmp0.gate)
let boot_t20 = v(vcm)
let boot_g21 = v(xdut.xsc.xcmp0.gate)
let boot_t21 = v(xdut.xsc.bp0)
let boot_g22 = v(xdut.xsc.xcmn0.gate)
let boot_t22 = v(vcm)
let boot_g23 = v(xdut.xsc.xcmn0.gate)
let boot_t23 = v(xdut.xsc.bn0)
let boot_g24 = v(xdut.xsc.xcmp1.gate)
let boot_t24 = v(vcm)
let boot_g25 = v(xdut.xsc.xcmp1.gate)
let boot_t25 = v(xdut.xsc.bp1)
let boot_g26 = v(xdut.xsc.xcmn1.gate)
let boot_t26 = v(vcm)
let boot_g27 = v(xdut.xsc.xcmn1.gate)
let boot_t27 = v(xdut.xsc.bn1)
let boot_g28 = v(xdut.xsc.xcmp2.gate)
let boot_t28 = v(vcm)
let boot_g29 = v(xdut.xsc.xcmp2.gate)
let boot_t29 = v(xdut.xsc.bp2)
let boot_g30 = v(xdut.xsc.xcmn2.gate)
let boot_t30 = v(vcm)
let boot_g31 = v(xdut.xsc.xcmn2.gate)
let boot_t31 = v(xdut.xsc.bn2)
let boot_g32 = v(xdut.xsc.xcmp3.gate)
let boot_t32 = v(vcm)
let boot_g33 = v(xdut.xsc.xcmp3.gate)
let boot_t33 = v(xdut.xsc.bp3)
let boot_g34 = v(xdut.xsc.xcmn3.gate)
let boot_t34 = v(vcm)
let boot_g35 = v(xdut.xsc.xcmn3.gate)
let boot_t35 = v(xdut.xsc.bn3)
let boot_g36 = v(xdut.xcore.xcmfb.xs1ap.gate)
let boot_t36 = v(vcm)
let boot_g37 = v(xdut.xcore.xcmfb.xs1ap.gate)
let boot_t37 = v(xdut.xcore.xcmfb.ap)
let boot_g38 = v(xdut.xcore.xcmfb.xs1an.gate)
let boot_t38 = v(vcm)
let boot_g39 = v(xdut.xcore.xcmfb.xs1an.gate)
let boot_t39 = v(xdut.xcore.xcmfb.an)
let boot_g40 = v(xdut.xcore.xcmfb.xprp.gate)
let boot_t40 = v(vcm)
let boot_g41 = v(xdut.xcore.xcmfb.xprp.gate)
let boot_t41 = v(outp)
let boot_g42 = v(xdut.xcore.xcmfb.xprn.gate)
let boot_t42 = v(vcm)
let boot_g43 = v(xdut.xcore.xcmfb.xprn.gate)
let boot_t43 = v(outn)
let boot_g44 = v(xdut.xcore.xsho.gate)
let boot_t44 = v(outp)
let boot_g45 = v(xdut.xcore.xsho.gate)
let boot_t45 = v(outn)
let boot_g46 = v(xdut.xcore.xsh1.gate)
let boot_t46 = v(xdut.xcore.o1p)
let boot_g47 = v(xdut.xcore.xsh1.gate)
let boot_t47 = v(xdut.xcore.o1n)
let boot_n = 48
.endc
