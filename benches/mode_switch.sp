mode_switch  Towpath-MDAC mode changes with their clock changes
* ==============================================================================
* mode_switch.sp  full to low-power mode and back, written by gen_mode_switch.py
* ==============================================================================
* Generated file: edit gen_mode_switch.py and run it again.
.param iref_scale = 1
.param vdd = 1.8
.include stage.inc
.option klu

.include supplies.inc

vclk_s clk_s 0 pwl(0.0n 0 0.2n {vdd} 25.0n {vdd} 25.2n 0
+ 50.0n 0 50.2n {vdd} 75.0n {vdd} 75.2n 0
+ 100.0n 0 100.2n {vdd} 125.0n {vdd} 125.2n 0
+ 150.0n 0 150.2n {vdd} 175.0n {vdd} 175.2n 0
+ 200.0n 0 200.2n {vdd} 225.0n {vdd} 225.2n 0
+ 250.0n 0 250.2n {vdd} 275.0n {vdd} 275.2n 0
+ 300.0n 0 300.2n {vdd} 325.0n {vdd} 325.2n 0
+ 350.0n 0 350.2n {vdd} 375.0n {vdd} 375.2n 0
+ 400.0n 0 400.2n {vdd} 425.0n {vdd} 425.2n 0
+ 450.0n 0 450.2n {vdd} 475.0n {vdd} 475.2n 0
+ 575.0n 0 575.2n {vdd} 675.0n {vdd} 675.2n 0
+ 775.0n 0 775.2n {vdd} 875.0n {vdd} 875.2n 0
+ 975.0n 0 975.2n {vdd} 1075.0n {vdd} 1075.2n 0
+ 1175.0n 0 1175.2n {vdd} 1275.0n {vdd} 1275.2n 0
+ 1375.0n 0 1375.2n {vdd} 1475.0n {vdd} 1475.2n 0
+ 1575.0n 0 1575.2n {vdd} 1675.0n {vdd} 1675.2n 0
+ 1775.0n 0 1775.2n {vdd} 1875.0n {vdd} 1875.2n 0
+ 1975.0n 0 1975.2n {vdd} 2075.0n {vdd} 2075.2n 0
+ 2175.0n 0 2175.2n {vdd} 2200.0n {vdd} 2200.2n 0
+ 2225.0n 0 2225.2n {vdd} 2250.0n {vdd} 2250.2n 0
+ 2275.0n 0 2275.2n {vdd} 2300.0n {vdd} 2300.2n 0
+ 2325.0n 0 2325.2n {vdd} 2350.0n {vdd} 2350.2n 0
+ 2375.0n 0 2375.2n {vdd} 2400.0n {vdd} 2400.2n 0
+ 2425.0n 0 2425.2n {vdd} 2450.0n {vdd} 2450.2n 0
+ 2475.0n 0 2475.2n {vdd} 2500.0n {vdd} 2500.2n 0
+ 2525.0n 0 2525.2n {vdd})
rclk   clk_s clk 50
vpd_s  pd_s  0 pwl(0 {vdd} 75n {vdd} 75.2n 0)
rpd    pd_s  pd 50
vmode_s mode_s 0 pwl(0.0n 0 425.0n 0 425.2n {vdd} 1875.0n {vdd}
+ 1875.2n 0)
rmode  mode_s mode 50
vinp_s inp_s 0 pwl(0.0n 0.9 227.0n 0.9 227.2n 1 277.0n 1
+ 277.2n 0.8 327.0n 0.8 327.2n 1.1 377.0n 1.1
+ 377.2n 0.7 427.0n 0.7 427.2n 1 1077.0n 1
+ 1077.2n 0.8 1277.0n 0.8 1277.2n 1.1 1477.0n 1.1
+ 1477.2n 0.7 1677.0n 0.7 1677.2n 1 1877.0n 1
+ 1877.2n 0.8 2302.0n 0.8 2302.2n 1.1 2352.0n 1.1
+ 2352.2n 0.7 2402.0n 0.7 2402.2n 1 2452.0n 1
+ 2452.2n 0.8)
vinn_s inn_s 0 pwl(0.0n 0.9 227.0n 0.9 227.2n 0.8 277.0n 0.8
+ 277.2n 1 327.0n 1 327.2n 0.7 377.0n 0.7
+ 377.2n 1.1 427.0n 1.1 427.2n 0.8 1077.0n 0.8
+ 1077.2n 1 1277.0n 1 1277.2n 0.7 1477.0n 0.7
+ 1477.2n 1.1 1677.0n 1.1 1677.2n 0.8 1877.0n 0.8
+ 1877.2n 1 2302.0n 1 2302.2n 0.7 2352.0n 0.7
+ 2352.2n 1.1 2402.0n 1.1 2402.2n 0.8 2452.0n 0.8
+ 2452.2n 1)
rinp   inp_s inp 50
rinn   inn_s inn 50
vup0_s up0_s 0 pwl(0.0n 0 375.5n 0 375.7n {vdd} 425.5n {vdd}
+ 425.7n 0 1475.5n 0 1475.7n {vdd} 1675.5n {vdd}
+ 1675.7n 0 2350.5n 0 2350.7n {vdd} 2400.5n {vdd}
+ 2400.7n 0)
rup0 up0_s up0 50
vdn0_s dn0_s 0 pwl(0.0n 0 425.5n 0 425.7n {vdd} 475.5n {vdd}
+ 475.7n 0 1675.5n 0 1675.7n {vdd} 1875.5n {vdd}
+ 1875.7n 0 2400.5n 0 2400.7n {vdd} 2450.5n {vdd}
+ 2450.7n 0)
rdn0 dn0_s dn0 50
vup1_s up1_s 0 pwl(0.0n 0)
rup1 up1_s up1 50
vdn1_s dn1_s 0 pwl(0.0n 0)
rdn1 dn1_s dn1 50
vup2_s up2_s 0 pwl(0.0n 0)
rup2 up2_s up2 50
vdn2_s dn2_s 0 pwl(0.0n 0)
rdn2 dn2_s dn2 50
vup3_s up3_s 0 pwl(0.0n 0)
rup3 up3_s up3 50
vdn3_s dn3_s 0 pwl(0.0n 0)
rdn3 dn3_s dn3 50

.include dut.inc

.csparam vhalf = {vdd/2}

.control
save v(outp) v(outn) v(ready) v(xdut.p2)
tran 0.1n 2535n 0 1n
let tsample = vector(14)
let switch_k = 0
while switch_k < 14
  let switch_n = switch_k + 1
  unlet switch_rise
  unlet switch_fall
  unlet switch_ready
  meas tran switch_rise when v(xdut.p2)=$&vhalf rise=$&switch_n
  meas tran switch_fall when v(xdut.p2)=$&vhalf fall=$&switch_n
  let switch_t = switch_rise + 1n
  meas tran switch_ready find v(ready) at=$&switch_t
  if switch_ready < vhalf
    echo "Error: mode_switch: phase 2 number $&switch_n ran with ready low"
  end
  let tsample[switch_k] = switch_fall - 0.3n
  let switch_k = switch_k + 1
end
compose ideal values 0.8 (-0.8) 0.8 (-0.8) 0.8 (-0.8) 0.8 (-0.8) 0.8 (-0.8) 0.8 (-0.8) 0.8 (-0.8)
let vres = v(outp) - v(outn)
.endc
.include meas/residue.inc
.end
