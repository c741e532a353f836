settle measure, falling step slower
* expect: t_settle_ns = 8
* Within 1 mV 6 ns after the rising edge and 8 ns after the falling one.
vs n 0 pwl(0 -0.8 10n -0.8 13n 0.790 16n 0.799 22n 0.8 60n 0.8 65n -0.79 68n -0.799 70n -0.8 120n -0.8)
r1 n 0 1k
.control
tran 0.05n 120n
let vd = v(n)
compose tedge values 10n 60n
compose target values 0.8 (-0.8)
let tfinal = 50n
.endc
.include ../../benches/meas/settle.inc
.end
