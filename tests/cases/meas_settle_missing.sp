settle measure, no target values
* expect: error
vs n 0 pwl(0 -0.8 10n -0.8 15n 0.790 19n 0.799 22n 0.8 60n 0.8 65n -0.79 67n -0.799 70n -0.8 120n -0.8)
r1 n 0 1k
.control
tran 0.05n 120n
let vd = v(n)
compose tedge values 10n 60n
let tfinal = 50n
.endc
.include ../../benches/meas/settle.inc
.end
