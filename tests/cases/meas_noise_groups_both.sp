noise groups, both resistors in one group add to kT/C
* expect: vn_test_all_uv = 64.37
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
set noise_groups = ( all )
set noise_devs = ( all onoise_total_r1 all onoise_total_r.x1.r2 )
.include ../../benches/meas/noise_groups.inc
.endc
.end
