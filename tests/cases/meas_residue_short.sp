residue measure, fewer ideal values than samples
* expect: error
vs n 0 pwl(0 0.801 10n 0.801 11n -0.803 20n -0.803)
r1 n 0 1k
.control
tran 0.1n 20n
let vres = v(n)
compose tsample values 5n 15n
let ideal = 0.8
.endc
.include ../../benches/meas/residue.inc
.end
