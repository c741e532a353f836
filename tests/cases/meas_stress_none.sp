stress measure, no switch listed
* expect: error
va a 0 0.9
r1 a 0 1k
.control
tran 0.1n 20n
let boot_n = 0
let vsup = 1.8
.endc
.include ../../benches/meas/stress.inc
.end
