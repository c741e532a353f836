* ==============================================================================
* wake.inc  release-to-ready time and first-conversion error
* ==============================================================================
* Needs vpd, vready, vphase2 (the phase-2 signal), vres, vhalf (logic
* threshold), tdelay (read time after phase 2 rises) and nlater (the steady
* conversion to compare with the first) in the current plot. Prints
* t_ready_ns and err_mv.
.control
unlet wake_rel
unlet wake_ready
meas tran wake_rel when vpd=$&vhalf fall=last
meas tran wake_ready when vready=$&vhalf rise=1 from=$&wake_rel
let t_ready_ns = 1e9 * (wake_ready - wake_rel)
unlet wake_first
unlet wake_later
meas tran wake_first when vphase2=$&vhalf rise=1 from=$&wake_ready
meas tran wake_later when vphase2=$&vhalf rise=$&nlater from=$&wake_ready
let wake_t1 = wake_first + tdelay
let wake_t2 = wake_later + tdelay
unlet wake_v1
unlet wake_v2
meas tran wake_v1 find vres at=$&wake_t1
meas tran wake_v2 find vres at=$&wake_t2
let err_mv = 1000 * abs(wake_v1 - wake_v2)
echo "t_ready_ns = $&t_ready_ns"
echo "err_mv = $&err_mv"
.endc
