* ==============================================================================
* slew.inc  slew rate of each large output step
* ==============================================================================
* Control lines. Needs vd (differential output), tedge (step edges, s) and
* target (final values, V) in the current plot. The rate of a step is its
* mean slope from 20 % to 60 % of the way from its start to its target,
* where a two-stage amplifier is still slewing. Prints sr_up and sr_dn (V/s)
* from the last rising and the last falling step, and sets failed to 1 when
* either is missing.
if length(tedge) <> length(target)
  echo "error: slew: tedge and target differ in length"
  set failed = 1
end
let slew_n = length(tedge)
let slew_up = -1
let slew_dn = -1
let slew_i = 0
while slew_i < slew_n
  let slew_t0 = tedge[slew_i]
  let slew_goal = target[slew_i]
  unlet slew_start
  meas tran slew_start find vd at=$&slew_t0
  let slew_span = slew_goal - slew_start
  let slew_l1 = slew_start + 0.2*slew_span
  let slew_l2 = slew_start + 0.6*slew_span
  unlet slew_t1
  unlet slew_t2
  meas tran slew_t1 when vd=$&slew_l1 cross=1 from=$&slew_t0
  meas tran slew_t2 when vd=$&slew_l2 cross=1 from=$&slew_t0
* A step that never reaches 60 % leaves no slew_t2, and the next line then
* stops the run with an error.
  let slew_rate = 0.4*abs(slew_span)/(slew_t2 - slew_t1)
  if slew_span > 0
    let slew_up = slew_rate
  else
    let slew_dn = slew_rate
  end
  let slew_i = slew_i + 1
end
if slew_up < 0 | slew_dn < 0
  echo "error: slew: no rising or no falling step"
  set failed = 1
else
  echo "sr_up = $&slew_up"
  echo "sr_dn = $&slew_dn"
end
