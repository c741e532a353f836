open-loop measure, gain below unity everywhere
* expect: error
vin in 0 dc 0 ac 1
e1 x 0 in 0 0.5
r1 x out 1k
c1 out 0 1.59155n
.control
ac dec 20 1k 10G
let gain = v(out)
.endc
.include ../../benches/meas/openloop.inc
.end
