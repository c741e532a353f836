power measure, square-wave current over whole periods
* expect: p_mw = 3.6
* 1 mA for 10 ns and 3 mA for 10 ns in each period, 2 mA on average at 1.8 V.
vs n 0 pwl(0 1m 10n 1m 10.01n 3m 20n 3m 20.01n 1m 30n 1m 30.01n 3m 40n 3m 40.01n 1m 60n 1m)
r1 n 0 1k
.control
tran 0.01n 60n
let isup = v(n)
let vsup = 1.8
let tp0 = 0.005n
let tp1 = 40.005n
.endc
.include ../../benches/meas/power.inc
.end
