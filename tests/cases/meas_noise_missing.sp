noise measure, summing-node noise missing
* expect: error
v1 a 0 1
r1 a 0 1k
.control
op
let onoise_full = 300u
let cx_full = 750f
let cf = 150f
set noise_modes = ( full )
.endc
.include ../../benches/meas/noise.inc
.end
