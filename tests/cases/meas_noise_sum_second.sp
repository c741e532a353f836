noise measure, total with the sampled term the larger
* expect: vt_full_uv = 130
* 50 uV closed-loop and 120 uV sampled add to 130 uV rms. The low-mode entry
* comes first and must not leak into the full-mode figure.
v1 a 0 1
r1 a 0 1k
.control
op
let onoise_low = 300u
let sumnoise_low = 80u
let cx_low = 750f
let onoise_full = 50u
let sumnoise_full = 24u
let cx_full = 750f
let cf = 150f
set noise_modes = ( low full )
.endc
.include ../../benches/meas/noise.inc
.end
