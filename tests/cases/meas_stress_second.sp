stress measure, worst on the second switch, terminal above the gate
* expect: boot_vmax_rel = 1.25
* Switch 1 has its terminal 2.25 V above its gate at 20 ns.
va a 0 pwl(0 0 10n 2.7 20n 0.9)
vb b 0 pwl(0 0.9 10n 0.9 20n 0.0)
vc c 0 pwl(0 0 10n 1.0 20n 2.25)
r1 a 0 1k
r2 b 0 1k
r3 c 0 1k
.control
tran 0.1n 20n
let boot_g0 = v(a)
let boot_t0 = v(b)
let boot_g1 = v(b)
let boot_t1 = v(c)
let boot_n = 2
let vsup = 1.8
.endc
.include ../../benches/meas/stress.inc
.end
