Towpath-MDAC loop gains in a held phase 2, full mode
* ==============================================================================
* loop_full.sp  loop gains, A0 and phase margins, full mode
* ==============================================================================
.param vdd        = 1.8
.param iref_scale = 1
.param lowmode    = 0
.param tpre       = 12n
.param ncyc       = 6
.param tcyc       = 50n
.param tp1        = {25n + ncyc*tcyc}
.param tseg       = 40n
.param tstep      = 0.5n
.include loop_body.inc
.end
