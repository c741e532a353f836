slew measure, a step that stops halfway
* expect: error
vs n 0 pwl(0 -0.8 10n -0.8 14n 0.0 60n 0.0 68n -0.8 120n -0.8)
r1 n 0 1k
.control
set failed = 0
tran 0.01n 120n
let vd = v(n)
compose tedge values 10n 60n
compose target values 0.8 (-0.8)
.include ../../benches/meas/slew.inc
.endc
.end
