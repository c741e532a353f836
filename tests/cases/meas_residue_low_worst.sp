residue measure, worst error negative
* expect: err_mv = 3
* Errors +1, -3, +0.5 and +1.5 mV about a mean of 0.
vs n 0 pwl(0 0.801 10n 0.801 11n -0.803 20n -0.803 21n 0.4005 30n 0.4005 31n 0.0015 40n 0.0015)
r1 n 0 1k
.control
tran 0.1n 40n
let vres = v(n)
compose tsample values 5n 15n 25n 35n
compose ideal values 0.8 (-0.8) 0.4 0
.endc
.include ../../benches/meas/residue.inc
.end
