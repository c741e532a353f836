output common-mode measure, worst last
* expect: out_cm_mv = 60
* Errors -20, +30 and +60 mV: the worst is the last.
vs n 0 pwl(0 -0.02 10n -0.02 11n 0.03 20n 0.03 21n 0.06 30n 0.06)
r1 n 0 1k
.control
tran 0.1n 30n
let vcm_err = v(n)
compose tsample values 5n 15n 25n
let outcm_first = 0
.endc
.include ../../benches/meas/outcm.inc
.end
