noise measure, kT/C of an RC
* expect: vn_full_uv = 64.34
* 100 kohm into 1 pF at 27 C integrates to sqrt(kT/C) = 64.37 uV. The band of
* 1 kHz to 10 GHz keeps 99.95 % of it.
v1 a 0 dc 0 ac 1
r1 a out 100k
c1 out 0 1p
.control
noise v(out) v1 dec 20 1k 10G
let onoise_full = onoise_total
let sumnoise_full = onoise_total
let cx_full = 1p
let cf = 1p
set noise_modes = ( full )
.endc
.include ../../benches/meas/noise.inc
.end
