open-loop measure, one pole inverted: unity-gain frequency
* expect: ugf_mhz = 316.2
* -3162 (70 dB) with its pole at 100 kHz crosses unity at 316.2 MHz.
vin in 0 dc 0 ac 1
e1 x 0 in 0 -3162
r1 x out 1k
c1 out 0 1.59155n
.control
ac dec 20 1k 10G
let gain = v(out)
.endc
.include ../../benches/meas/openloop.inc
.end
