settle measure, two edges both stepping to +0.8 V
* expect: error
* With one target an offset cannot be told from clipping.
vs n 0 pwl(0 -0.8 10n -0.8 15n 0.790 19n 0.799 22n 0.8 50n 0.8 52n -0.8 60n -0.8 65n 0.79 68n 0.799 70n 0.8 120n 0.8)
r1 n 0 1k
.control
tran 0.05n 120n
let vd = v(n)
compose tedge values 10n 60n
compose target values 0.8 0.8
let tfinal = 50n
.endc
.include ../../benches/meas/settle.inc
.end
