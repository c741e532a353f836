wake-up measure, current that never rises
* expect: error
bi 0 n i = 0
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
