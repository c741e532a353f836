settle measure, one edge only, so an offset cannot be told from clipping
* expect: error
vs n 0 pwl(0 -0.8 10n -0.8 15n 0.790 19n 0.799 22n 0.8 60n 0.8)
r1 n 0 1k
.control
tran 0.05n 60n
let vd = v(n)
let tedge = 10n
let target = 0.8
let tfinal = 40n
.endc
.include ../../benches/meas/settle.inc
.end
