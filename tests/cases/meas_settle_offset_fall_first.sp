settle measure, common offset of -16.5 mV, falling step first, rising slower
* expect: t_settle_ns = 10.4
* Finals -0.8165 and 0.7835 V. Within 1 mV of each own final 5.7 ns after
* the falling edge and 10.4 ns after the rising one.
vs n 0 pwl(0 0.7835 10n 0.7835 13n -0.8065 16n -0.8165 60n -0.8165 65n 0.7735 71n 0.7835 120n 0.7835)
r1 n 0 1k
.control
tran 0.05n 120n
let vd = v(n)
compose tedge values 10n 60n
compose target values (-0.8) 0.8
let tfinal = 50n
.endc
.include ../../benches/meas/settle.inc
.end
