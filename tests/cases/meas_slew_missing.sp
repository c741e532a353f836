slew measure, no target vector
* expect: error
vs n 0 pwl(0 -0.8 10n -0.8 14n 0.8 60n 0.8 68n -0.8 120n -0.8)
r1 n 0 1k
.control
set failed = 0
tran 0.01n 120n
let vd = v(n)
compose tedge values 10n 60n
.include ../../benches/meas/slew.inc
.endc
.end
