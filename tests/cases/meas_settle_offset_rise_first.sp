settle measure, common offset of +16.7 mV, rising step first and slower
* expect: t_settle_ns = 9.5
* Finals 0.8167 and -0.7833 V, which the old guard refused. Within 1 mV of
* each own final 9.5 ns after the rising edge and 7.7 ns after the falling one.
vs n 0 pwl(0 -0.7833 10n -0.7833 15n 0.8067 20n 0.8167 60n 0.8167 65n -0.7733 68n -0.7833 120n -0.7833)
r1 n 0 1k
.control
tran 0.05n 120n
let vd = v(n)
compose tedge values 10n 60n
compose target values 0.8 (-0.8)
let tfinal = 50n
.endc
.include ../../benches/meas/settle.inc
.end
