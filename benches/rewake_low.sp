rewake_low  Towpath-MDAC wake from a short power-down, released with clk low
* ==============================================================================
* rewake_low.sp  short power-down released with clk low
* ==============================================================================
.param per = 50n
.param relphase = 0.75
.param iref_scale = 1
.param vdd = 1.8
.include rewake_body.inc
.end
