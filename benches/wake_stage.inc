* ==============================================================================
* wake_stage.inc  wake benches: stage, input ties and run length
* ==============================================================================
rinp inp_s inp 50
rinn inn_s inn 50
rmode 0 mode 50

* ---- No decision -------------------------------------------------------------------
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
