stress measure, a switch short of nodes
* expect: error
* Five node names for two switches of three.
va a 0 pwl(0 0 10n 2.79 20n 0.9)
vb x.b 0 pwl(0 0.9 10n 0.9 20n 0.0)
vc c 0 pwl(0 0 10n 1.0)
vd d 0 pwl(0 0 10n 0.5 20n 3.0)
r1 a 0 1k
r2 x.b 0 1k
r3 c 0 1k
r4 d 0 1k
.control
tran 0.1n 20n
set boot_nodes = ( a x.b c c x.b )
set boot_switches = ( s0 s1 )
set boot_pair_names = ( m_gs n_gs m_gb )
compose boot_pair_a values 0 1 0
compose boot_pair_b values 1 2 2
compose boot_pair_kind values 2 1 0
let boot_n = 2
let boot_width = 3
let vsup = 1.8
.endc
.include ../../benches/meas/stress.inc
.end
