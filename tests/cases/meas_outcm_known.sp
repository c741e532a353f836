output common-mode measure, known answer
* expect: out_cm_mv = 30
* Errors +80 (not judged), -10, +30 and -20 mV at the four instants.
vs n 0 pwl(0 0.08 10n 0.08 11n -0.01 20n -0.01 21n 0.03 30n 0.03 31n -0.02 40n -0.02)
r1 n 0 1k
.control
tran 0.1n 40n
let vcm_err = v(n)
compose tsample values 5n 15n 25n 35n
let outcm_first = 1
.endc
.include ../../benches/meas/outcm.inc
.end
