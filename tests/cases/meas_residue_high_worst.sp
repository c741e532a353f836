residue measure, worst error positive, mean moved
* expect: err_mv = 2.5
* Errors +2, 0, +4.5 and +1.5 mV, mean +2 mV.
vs n 0 pwl(0 0.802 10n 0.802 11n -0.8 20n -0.8 21n 0.4045 30n 0.4045 31n 0.0015 40n 0.0015)
r1 n 0 1k
.control
tran 0.1n 40n
let vres = v(n)
compose tsample values 5n 15n 25n 35n
compose ideal values 0.8 (-0.8) 0.4 0
.endc
.include ../../benches/meas/residue.inc
.end
