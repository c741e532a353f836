settle_low  Towpath-MDAC 1.6 V step settling, low-power mode
* ==============================================================================
* settle_low.sp  1 mV settling after a 1.6 V output step, low-power mode
* ==============================================================================
.param per = 200n
.param lowmode = 1
.param tfin = 400n
.param tmax = 0.5n
.param iref_scale = 1
.param vdd = 1.8
.include stage.inc
.include settle_body.inc
.end
