output common-mode measure, worst below vcm and first
* expect: out_cm_mv = 45
* Errors -45, +30 and -20 mV, all judged: the worst is the first and negative.
vs n 0 pwl(0 -0.045 10n -0.045 11n 0.03 20n 0.03 21n -0.02 30n -0.02)
r1 n 0 1k
.control
tran 0.1n 30n
let vcm_err = v(n)
compose tsample values 5n 15n 25n
let outcm_first = 0
.endc
.include ../../benches/meas/outcm.inc
.end
