* ==============================================================================
* supplies.inc  supplies, references and bench reference current
* ==============================================================================
* The bench reference comes from its own supply, so vdda and vddd carry the
* stage's current alone.
vdda     vdda    0  {vdd}
vddd     vddd    0  {vdd}
vrefsup  refsup  0  {vdd}
vrefp_s  refp_s  0  1.3
vrefn_s  refn_s  0  0.5
vvcm_s   vcm_s   0  0.9
rrefp    refp_s  refp  20
rrefn    refn_s  refn  20
rvcm     vcm_s   vcm   20
iref     refsup  iref  {20u*iref_scale}
