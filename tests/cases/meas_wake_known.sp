wake measure, known release, ready and residues
* expect: t_ready_ns = 180
* pd falls at 100 ns, ready rises at 280 ns. Phase 2 rises at 300, 350, 400
* and 450 ns; the residue read 20 ns later is 0.7970 V first and 0.8000 V at
* the fourth, so err_mv is 3.
vpd pd 0 pwl(0 1.8 99.9n 1.8 100.1n 0)
vrd rd 0 pwl(0 0 279.9n 0 280.1n 1.8)
vp2 p2 0 pulse(0 1.8 299.9n 0.2n 0.2n 24.8n 50n)
vr r 0 pwl(0 0 300n 0 310n 0.797 330n 0.797 340n 0.799 460n 0.8 500n 0.8)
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
