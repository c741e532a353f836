noise groups, 1k and 3k into 1 pF, the 1k resistor's share of kT/C
* expect: vn_test_first_uv = 55.75
* kT/C at 27 C is 64.37 uV rms, and each resistor takes Rpar/R of it.
.subckt half a b
r2 a b 3k
.ends half
vin in 0 dc 0 ac 1
r1 in out 1k
x1 out 0 half
c1 out 0 1p
.control
noise v(out) vin dec 100 1k 1T 1000
set noise_mode = test
set noise_groups = ( first second )
set noise_devs = ( first onoise_total_r1 second onoise_total_r.x1.r2 )
.include ../../benches/meas/noise_groups.inc
.endc
.end
