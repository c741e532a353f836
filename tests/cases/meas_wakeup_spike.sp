wake-up measure, charging spike at the release
* expect: t_wake = 3e-8
* A 5 mA spike of 4 ns right after the release, then the approach of the
* known case: the spike must not be read as the wake-up.
bi 0 n i = (time > 10n) ? ((time < 14n) ? 5m : ((time > 40n) ? 2m*(1 - exp(-(time - 40n)/20n)) : 0)) : 0
r1 n 0 1
.control
set failed = 0
tran 0.05n 400n 0 0.05n
let isup = v(n)
let trel = 10n
let tend = 400n
.include ../../benches/meas/wakeup.inc
.endc
.end
