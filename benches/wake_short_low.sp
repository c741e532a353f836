wake_short_low  Towpath-MDAC wake from the power-down DC point, released with clk low
* ==============================================================================
* wake_short_low.sp  power-down DC point, released with clk low
* ==============================================================================
.param per = 50n
.param relphase = 0.75
.param iref_scale = 1
.param vdd = 1.8
.include wake_short_body.inc
.end
