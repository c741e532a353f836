settle measure, four steps, third slowest
* expect: t_settle_ns = 11
* Within 1 mV 6, 8, 11 and 5 ns after the four edges.
vs n 0 pwl(0 -0.8 10n -0.8 13n 0.790 16n 0.799 22n 0.8 60n 0.8 65n -0.79 68n -0.799 70n -0.8
+ 110n -0.8 115n 0.79 121n 0.799 125n 0.8 160n 0.8 163n -0.79 165n -0.799 170n -0.8 210n -0.8)
r1 n 0 1k
.control
tran 0.05n 210n
let vd = v(n)
compose tedge values 10n 60n 110n 160n
compose target values 0.8 (-0.8) 0.8 (-0.8)
let tfinal = 45n
.endc
.include ../../benches/meas/settle.inc
.end
