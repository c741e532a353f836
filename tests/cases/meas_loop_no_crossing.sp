loop measure, a loop gain that never reaches 0 dB
* expect: error
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
set a0min = 1000
set gemax = -1
set pmdmmin = 1000
set pmcmmin = 1000
.endc
.control
ac dec 100 1 10G
let s = j(2*pi*real(frequency))
let loop_dm = 0.5/((1 + s/(2*pi*100k))*(1 + s/(2*pi*70.7107meg)))
let loop_cm = 2000/((1 + s/(2*pi*100k))*(1 + s/(2*pi*300meg)))
let loop_fb = 0.2 + 0*real(frequency)
let loop_swing = 1
.include ../../benches/meas/loop.inc
.endc
.control
.include ../../benches/meas/loop_print.inc
.endc
.end
