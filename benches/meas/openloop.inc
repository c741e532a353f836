* ==============================================================================
* openloop.inc  DC gain and unity-gain frequency from an .ac sweep
* ==============================================================================
* Needs gain (complex output over input) in the current plot, swept from at
* most 10 kHz. Prints a0_db (at 10 kHz) and ugf_mhz.
.control
let ol_db = db(gain)
unlet ol_a0
meas ac ol_a0 find ol_db at=10k
unlet ol_ugf
meas ac ol_ugf when ol_db=0 fall=1
let a0_db = ol_a0
let ugf_mhz = ol_ugf / 1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
