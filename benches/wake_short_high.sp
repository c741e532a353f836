wake_short_high  Towpath-MDAC wake from the power-down DC point, released with clk high
* ==============================================================================
* wake_short_high.sp  power-down DC point, released with clk high
* ==============================================================================
.param per = 50n
.param relphase = 0.25
.param iref_scale = 1
.param vdd = 1.8
.include wake_short_body.inc
.end
