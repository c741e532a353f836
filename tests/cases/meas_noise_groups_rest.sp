noise groups, a resistor left out of every group is the rest
* expect: vn_test_other_uv = 32.18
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
set noise_groups = ( first )
set noise_devs = ( first onoise_total_r1 )
.include ../../benches/meas/noise_groups.inc
.endc
.end
