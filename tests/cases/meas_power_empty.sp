power measure, window given backwards
* expect: error
vs n 0 pwl(0 1m 60n 1m)
r1 n 0 1k
.control
tran 0.01n 60n
let isup = v(n)
let vsup = 1.8
let tp0 = 40n
let tp1 = 20n
.endc
.include ../../benches/meas/power.inc
.end
