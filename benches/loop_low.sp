Towpath-MDAC loop gains in a held phase 2, low-power mode
* ==============================================================================
* loop_low.sp  loop gains, A0 and phase margins, low-power mode
* ==============================================================================
.param vdd        = 1.8
.param iref_scale = 1
.param lowmode    = 1
.param tpre       = 50n
.param ncyc       = 6
.param tcyc       = 200n
.param tp1        = {100n + ncyc*tcyc}
.param tseg       = 70n
.param tstep      = 1n
.include loop_body.inc
.end
