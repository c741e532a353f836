* ==============================================================================
* wake_readout.inc  wake benches: vectors for the wake measurement
* ==============================================================================
.control
let vpd = v(pd)
let vready = v(ready)
let vphase2 = v(xdut.p2)
let vres = v(outp) - v(outn)
let vhalf = vhalfv
let tdelay = 20n
let nlater = 4
.endc
.include meas/wake.inc
