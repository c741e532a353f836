output common-mode measure, no instant judged
* expect: error
vs n 0 pwl(0 0.01 30n 0.01)
r1 n 0 1k
.control
tran 0.1n 30n
let vcm_err = v(n)
compose tsample values 5n 15n
let outcm_first = 2
.endc
.include ../../benches/meas/outcm.inc
.end
