settle measure, offset of +15 mV and the rising step clipped at 0.78 V
* expect: error
* Half the difference of the finals is 0.7825 V, 17.5 mV short of 0.8 V.
vs n 0 pwl(0 -0.785 10n -0.785 14n 0.775 18n 0.780 60n 0.780 65n -0.775 68n -0.785 120n -0.785)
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
