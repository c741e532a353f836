noise groups, the same two resistors listed in the other order
* expect: vn_test_first_uv = 32.18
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
set noise_devs = ( second onoise_total_r1 first onoise_total_r.x1.r2 )
.include ../../benches/meas/noise_groups.inc
.endc
.end
