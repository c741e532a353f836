residue_full  Towpath-MDAC residue at 20 MS/s, full mode
* ==============================================================================
* residue_full.sp  whole stage, eight conversions at 20 MS/s
* ==============================================================================
.param per = 50n
.param lowmode = 0
.param iref_scale = 1
.param vdd = 1.8
.include residue_body.inc
.end
