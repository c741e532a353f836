slew measure, falling step first, falling figure
* expect: sr_dn = 8e8
* Falling at 0.8 V/ns first, then rising at 0.1 V/ns: the rates must not
* swap with the order of the steps.
vs n 0 pwl(0 0.8 10n 0.8 12n -0.8 60n -0.8 76n 0.8 120n 0.8)
r1 n 0 1k
.control
set failed = 0
tran 0.01n 120n
let vd = v(n)
compose tedge values 10n 60n
compose target values (-0.8) 0.8
.include ../../benches/meas/slew.inc
.endc
.end
