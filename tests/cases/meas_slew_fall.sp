slew measure, known rates, falling figure
* expect: sr_dn = 2e8
* Rising 1.6 V at 0.4 V/ns from -0.8 V, then falling at 0.2 V/ns.
vs n 0 pwl(0 -0.8 10n -0.8 14n 0.8 60n 0.8 68n -0.8 120n -0.8)
r1 n 0 1k
.control
set failed = 0
tran 0.01n 120n
let vd = v(n)
compose tedge values 10n 60n
compose target values 0.8 (-0.8)
.include ../../benches/meas/slew.inc
.endc
.end
