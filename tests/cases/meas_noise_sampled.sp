noise measure, sampled kT/C referred to the output
* expect: vs_full_uv = 321.7
* The summing node is 100 kohm into C_X = 1 pF, so its noise is sqrt(kT/C_X)
* and the sampled term sqrt(kT*C_X)/Cf with Cf = 200 fF, 321.9 uV at 27 C
* (321.7 uV in the band of 1 kHz to 10 GHz).
v1 a 0 dc 0 ac 1
r1 a sum 100k
c1 sum 0 1p
.control
noise v(sum) v1 dec 20 1k 10G
let sumnoise_full = onoise_total
let onoise_full = 100u
let cx_full = 1p
let cf = 200f
set noise_modes = ( full )
.endc
.include ../../benches/meas/noise.inc
.end
