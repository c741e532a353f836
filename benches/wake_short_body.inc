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

* ---- Input +0.2 V -------------------------------------------------------------------
vinp_s inp_s 0 1.0
vinn_s inn_s 0 0.8
.include wake_stage.inc

.control
save v(outp) v(outn) v(ready) v(pd) v(xdut.p2)
tran 0.1n $&tstop 0 0.2n
.endc
.include wake_readout.inc
