settle measure, first step over before its window opens
* expect: error
vs n 0 pwl(0 -0.8 2n -0.8 5n 0.8 65n 0.8 68n -0.8 120n -0.8)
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
