* ==============================================================================
* wake_short_body.inc  wake from the power-down DC point, released briefly
* ==============================================================================
* The including deck sets per and relphase, the fraction of a period after a
* rising clk edge at which pd is released (0.25 with clk high, 0.75 with clk
* low). The run starts from the operating point with pd high, which is where
* a long power-down ends: every bias node at its clamp and the floating nodes
* at their leakage levels. pd is released in the second period, and four equal
* conversions (input +0.2 V, k = 0) follow ready.

.include stage.inc
* KLU halves the run time of these transients; it is kept out of .noise decks.
.option klu
.param trel = {(1+relphase)*per}

* ---- Supplies and references ---------------------------------------------------
.include supplies.inc

* ---- Clock, power-down, full mode ---------------------------------------------------
vclk_s   clk_s   0  pulse(0 {vdd} 0 200p 200p {per/2-200p} {per})
rclk     clk_s   clk   50
vpd_s    pd_s    0  pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
rpd      pd_s    pd    50
rmode    0       mode  50

* ---- Input +0.2 V, no decision -------------------------------------------------------
vinp_s inp_s 0 1.0
vinn_s inn_s 0 0.8
rinp inp_s inp 50
rinn inn_s inn 50
rup0 0 up0 50
rup1 0 up1 50
rup2 0 up2 50
rup3 0 up3 50
rdn0 0 dn0 50
rdn1 0 dn1 50
rdn2 0 dn2 50
rdn3 0 dn3 50

* ---- Stage and the next stage's sampling capacitors --------------------------------
.include dut.inc

.csparam tstop = {trel+9*per}
.csparam vhalfv = {vdd/2}

.control
save v(outp) v(outn) v(ready) v(pd) v(xdut.p2)
tran 0.1n $&tstop 0 0.2n
let vpd = v(pd)
let vready = v(ready)
let vphase2 = v(xdut.p2)
let vres = v(outp) - v(outn)
let vhalf = vhalfv
let tdelay = 20n
let nlater = 4
.endc
.include meas/wake.inc
