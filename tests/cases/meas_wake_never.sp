wake measure, ready never rises
* expect: error
vpd pd 0 pwl(0 1.8 99.9n 1.8 100.1n 0)
vrd rd 0 0
vp2 p2 0 pulse(0 1.8 299.9n 0.2n 0.2n 24.8n 50n)
vr r 0 0.8
r1 pd 0 1k
r2 rd 0 1k
r3 p2 0 1k
r4 r 0 1k
.control
tran 0.05n 500n
let vpd = v(pd)
let vready = v(rd)
let vphase2 = v(p2)
let vres = v(r)
let vhalf = 0.9
let tdelay = 20n
let nlater = 4
.endc
.include ../../benches/meas/wake.inc
.end
