* ==============================================================================
* stress.inc  largest gate-terminal voltage of the bootstrapped switches
* ==============================================================================
* Needs gate, terminal pairs as vectors boot_gK and boot_tK (K = 0 .. boot_n-1)
* in the current plot, boot_n and vsup. Prints boot_vmax_v and boot_vmax_rel
* (over vsup).
.control
if boot_n < 1
  echo "Error: stress: no switch listed"
end
let stress_worst = 0
let stress_k = 0
while stress_k < boot_n
  let stress_v = vecmax(abs(boot_g{$&stress_k} - boot_t{$&stress_k}))
  if stress_v > stress_worst
    let stress_worst = stress_v
  end
  let stress_k = stress_k + 1
end
let boot_vmax_v = stress_worst
let boot_vmax_rel = stress_worst / vsup
echo "boot_vmax_v = $&boot_vmax_v"
echo "boot_vmax_rel = $&boot_vmax_rel"
.endc
