open-loop measure, no gain vector
* expect: error
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1.59155n
.control
ac dec 20 1k 10G
.endc
.include ../../benches/meas/openloop.inc
.end
