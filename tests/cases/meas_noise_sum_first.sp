noise measure, total with the closed-loop term the larger
* expect: vt_low_uv = 130
* 120 uV closed-loop and 50 uV sampled add to 130 uV rms.
v1 a 0 1
r1 a 0 1k
.control
op
let onoise_low = 120u
let sumnoise_low = 10u
let cx_low = 750f
let cf = 150f
set noise_modes = ( low )
.endc
.include ../../benches/meas/noise.inc
.end
