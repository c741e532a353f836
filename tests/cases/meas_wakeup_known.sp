wake-up measure, known delay and time constant
* expect: t_wake = 3e-8
* 2 mA, released at 10 ns, starts 30 ns later and rises with 20 ns.
bi 0 n i = (time > 40n) ? 2m*(1 - exp(-(time - 40n)/20n)) : 0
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
