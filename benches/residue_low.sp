residue_low  Towpath-MDAC residue at 5 MS/s, low-power mode
* ==============================================================================
* residue_low.sp  whole stage, eight conversions at 5 MS/s
* ==============================================================================
.param per = 200n
.param lowmode = 1
.param iref_scale = 1
.param vdd = 1.8
.include residue_body.inc
.end
