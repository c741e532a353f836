open-loop measure, one pole: gain at 10 kHz
* expect: a0_db = 59.9996
* 1000 with its pole at 1 MHz; 10 kHz is a hundredth of the pole.
vin in 0 dc 0 ac 1
e1 x 0 in 0 1000
r1 x out 1k
c1 out 0 159.155p
.control
ac dec 20 1k 10G
let gain = v(out)
.endc
.include ../../benches/meas/openloop.inc
.end
