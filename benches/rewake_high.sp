rewake_high  Towpath-MDAC wake from a short power-down, released with clk high
* ==============================================================================
* rewake_high.sp  short power-down released with clk high
* ==============================================================================
.param per = 50n
.param relphase = 0.25
.param iref_scale = 1
.param vdd = 1.8
.include rewake_body.inc
.end
