* ==============================================================================
* residue_body.inc  eight conversions of the whole stage after wake-up
* ==============================================================================
* The including deck sets per (clock period) and lowmode (0 or 1). The clock
* rises at every multiple of per and pd falls at 1.5 per. The wake count
* that starts at 2 per raises ready at nwake per (one period later in
* low-power mode, whose first count runs before mode is registered).
* Conversion j samples during [(nwake-1+j) per, (nwake-0.5+j) per] and is read
* 0.3 ns before phase 2 falls, near (nwake+j) per. At the fall itself the
* output is already moving with the opening switches, and the figure then
* follows the time step.

.include stage.inc
* KLU halves the run time of these transients; it is kept out of .noise decks.
.option klu
.param nwake = {5+lowmode}

* ---- Supplies, clock and power-down ----------------------------------------------
.include supplies.inc

.param nclk = 0
.include clock.inc

* ---- Differential input, held from a quarter period before each sampling phase ---
.param tin0 = {(nwake-1.25)*per}
vinp_s inp_s 0 pwl(0 0.9
+ {tin0+1*per} 0.9   {tin0+1*per+200p} 1.0
+ {tin0+2*per} 1.0   {tin0+2*per+200p} 0.8
+ {tin0+3*per} 0.8   {tin0+3*per+200p} 1.1
+ {tin0+4*per} 1.1   {tin0+4*per+200p} 0.7
+ {tin0+5*per} 0.7   {tin0+5*per+200p} 1.175
+ {tin0+6*per} 1.175 {tin0+6*per+200p} 0.625
+ {tin0+7*per} 0.625 {tin0+7*per+200p} 1.3
+ {tin0+8*per} 1.3   {tin0+8*per+200p} 0.575)
vinn_s inn_s 0 pwl(0 0.9
+ {tin0+1*per} 0.9   {tin0+1*per+200p} 0.8
+ {tin0+2*per} 0.8   {tin0+2*per+200p} 1.0
+ {tin0+3*per} 1.0   {tin0+3*per+200p} 0.7
+ {tin0+4*per} 0.7   {tin0+4*per+200p} 1.1
+ {tin0+5*per} 1.1   {tin0+5*per+200p} 0.625
+ {tin0+6*per} 0.625 {tin0+6*per+200p} 1.175
+ {tin0+7*per} 1.175 {tin0+7*per+200p} 0.5
+ {tin0+8*per} 0.5   {tin0+8*per+200p} 1.225)
rinp inp_s inp 50
rinn inn_s inn 50

* ---- Decisions: k = 0 0 +1 -1 +2 -2 +4 -3 -----------------------------------------
* Each is valid only in the window that the datasheet promises: it rises 0.5 ns
* after clk falls and resets on the next rising clk edge, so the hold is tested.
.param td0 = {(nwake-0.5)*per+0.5n}
.param tr0 = {nwake*per}
vup0_s up0_s 0 pwl(0 0
+ {td0+3*per} 0 {td0+3*per+200p} {vdd} {tr0+3*per} {vdd} {tr0+3*per+200p} 0
+ {td0+5*per} 0 {td0+5*per+200p} {vdd} {tr0+5*per} {vdd} {tr0+5*per+200p} 0
+ {td0+7*per} 0 {td0+7*per+200p} {vdd} {tr0+7*per} {vdd} {tr0+7*per+200p} 0)
vdn0_s dn0_s 0 pwl(0 0
+ {td0+4*per} 0 {td0+4*per+200p} {vdd} {tr0+4*per} {vdd} {tr0+4*per+200p} 0)
vup1_s up1_s 0 pwl(0 0
+ {td0+5*per} 0 {td0+5*per+200p} {vdd} {tr0+5*per} {vdd} {tr0+5*per+200p} 0
+ {td0+7*per} 0 {td0+7*per+200p} {vdd} {tr0+7*per} {vdd} {tr0+7*per+200p} 0)
vdn1_s dn1_s 0 pwl(0 0
+ {td0+8*per} 0 {td0+8*per+200p} {vdd} {tr0+8*per} {vdd} {tr0+8*per+200p} 0)
vup2_s up2_s 0 pwl(0 0
+ {td0+7*per} 0 {td0+7*per+200p} {vdd} {tr0+7*per} {vdd} {tr0+7*per+200p} 0)
vdn2_s dn2_s 0 pwl(0 0
+ {td0+6*per} 0 {td0+6*per+200p} {vdd} {tr0+6*per} {vdd} {tr0+6*per+200p} 0
+ {td0+8*per} 0 {td0+8*per+200p} {vdd} {tr0+8*per} {vdd} {tr0+8*per+200p} 0)
vup3_s up3_s 0 pwl(0 0
+ {td0+7*per} 0 {td0+7*per+200p} {vdd} {tr0+7*per} {vdd} {tr0+7*per+200p} 0)
vdn3_s dn3_s 0 pwl(0 0
+ {td0+6*per} 0 {td0+6*per+200p} {vdd} {tr0+6*per} {vdd} {tr0+6*per+200p} 0
+ {td0+8*per} 0 {td0+8*per+200p} {vdd} {tr0+8*per} {vdd} {tr0+8*per+200p} 0)
rup0 up0_s up0 50
rup1 up1_s up1 50
rup2 up2_s up2 50
rup3 up3_s up3 50
rdn0 dn0_s dn0 50
rdn1 dn1_s dn1 50
rdn2 dn2_s dn2 50
rdn3 dn3_s dn3 50

* ---- Stage and the next stage's sampling capacitors --------------------------------
.include dut.inc

.csparam tstop = {(nwake+8)*per+5n}
.csparam nwakev = {nwake}
.csparam perv  = {per}
.csparam vhalf = {vdd/2}
.csparam vsupv = {vdd}

.save v(outp) v(outn) v(vcm) v(ready) v(xdut.p2) i(vdda) i(vddd)

.control
tran 0.1n $&tstop 0 1n

* ---- Alignment with the sequence ----------------------------------------------------
unlet tready
meas tran tready when v(ready)=$&vhalf rise=1
if abs(tready - nwakev * perv) > 3n
  echo "Error: residue: ready rose at $&tready s, not near $&nwakev periods"
end
let tsample = vector(8)
let convert_k = 0
while convert_k < 8
  let convert_fall = convert_k + 1
  unlet convert_t
  meas tran convert_t when v(xdut.p2)=$&vhalf fall=$&convert_fall
  let tsample[convert_k] = convert_t - 0.3n
  if abs(convert_t - (nwakev + 1 + convert_k) * perv) > 3n
    echo "Error: residue: phase 2 of conversion $&convert_fall fell at $&convert_t s"
  end
  let convert_k = convert_k + 1
end
compose ideal values 0.8 (-0.8) 0.8 (-0.8) 0.6 (-0.6) 0 (-0.2)
let vres = v(outp) - v(outn)

* ---- Output common mode, conversions 4 to 8 -------------------------------------------
let vcm_err = (v(outp) + v(outn)) / 2 - v(vcm)
let outcm_first = 3

* ---- Power over the eight conversions --------------------------------------------------
let isup = -i(vdda) - i(vddd)
let tp0 = nwakev * perv
let tp1 = (nwakev + 8) * perv
let vsup = vsupv
.endc
.include meas/residue.inc
.include meas/outcm.inc
.include meas/power.inc

* ---- Gate-oxide stress of the bootstrapped switches ------------------------------------
.include boot_pairs.inc
.include meas/stress.inc
