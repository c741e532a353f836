settle_full  Towpath-MDAC 1.6 V step settling, full mode
* ==============================================================================
* settle_full.sp  1 mV settling after a 1.6 V output step, full mode
* ==============================================================================
.param per = 50n
.param lowmode = 0
.param tfin = 100n
.param tmax = 0.25n
.param iref_scale = 1
.param vdd = 1.8
.include stage.inc
.include settle_body.inc
.end
