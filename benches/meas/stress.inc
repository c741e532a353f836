* ==============================================================================
* stress.inc  largest terminal-pair voltages of the bootstrapped switches
* ==============================================================================
* Needs, from boot_pairs.inc or a deck of its own, boot_n switches of
* boot_width nodes each, their node names in the list boot_nodes (switch after
* switch) and their names in boot_switches, the pairs of one switch as node
* indices boot_pair_a and boot_pair_b with boot_pair_kind and the list
* boot_pair_names, and vsup. Kind 2 is the main switch's gate to a terminal,
* 1 any other pair across a gate or channel, 0 a pair to the body.
* boot_vmax is over kind 2, boot_pair_max over kinds 1 and 2, boot_body_max
* over kind 0, each _rel over vsup.
.control

* ---- inputs ----------------------------------------------------------------
let stress_count = length(boot_pair_a)
if boot_n < 1
  echo "Error: stress: no switch listed"
end
if length(boot_pair_b) <> stress_count | length(boot_pair_kind) <> stress_count
  echo "Error: stress: pair vectors of unequal length"
end
if $#boot_pair_names <> stress_count
  echo "Error: stress: $#boot_pair_names pair names for $&stress_count pairs"
end
if $#boot_nodes <> boot_n * boot_width | $#boot_switches <> boot_n
  echo "Error: stress: $#boot_nodes nodes and $#boot_switches switches for $&boot_n switches of $&boot_width"
end
if vecmax(boot_pair_a) >= boot_width | vecmax(boot_pair_b) >= boot_width
  echo "Error: stress: a pair names a node beyond boot_width"
end

* ---- every pair of every switch --------------------------------------------
* ngspice reads no underscore in a variable name inside a list index, so the
* indices into the lists are named without one.
let stress_worst = vector(3) - 1
let stress_switch = vector(3)
let stress_pair = vector(3)
let stress_k = 0
while stress_k < boot_n
  let stress_j = 0
  while stress_j < stress_count
    let stressa = boot_width * stress_k + boot_pair_a[stress_j] + 1
    let stressb = boot_width * stress_k + boot_pair_b[stress_j] + 1
    let stress_kind = boot_pair_kind[stress_j]
    set stress_node_a = $boot_nodes[$&stressa]
    set stress_node_b = $boot_nodes[$&stressb]
    unlet stress_v
    let stress_v = vecmax(abs(v($stress_node_a) - v($stress_node_b)))
    if stress_v > stress_worst[stress_kind]
      let stress_worst[stress_kind] = stress_v
      let stress_switch[stress_kind] = stress_k + 1
      let stress_pair[stress_kind] = stress_j + 1
    end
    let stress_j = stress_j + 1
  end
  let stress_k = stress_k + 1
end

* ---- figures ----------------------------------------------------------------
if stress_worst[2] < 0
  echo "Error: stress: no pair of the main switch's gate listed"
end
let boot_vmax_v = stress_worst[2]
let boot_pair_max_v = max(stress_worst[1], stress_worst[2])
let boot_body_max_v = stress_worst[0]
let boot_vmax_rel = boot_vmax_v / vsup
let boot_pair_max_rel = boot_pair_max_v / vsup
let boot_body_max_rel = boot_body_max_v / vsup
let stress_kind = 2
while stress_kind >= 0
  let stressk = stress_switch[stress_kind]
  let stressj = stress_pair[stress_kind]
  let stress_v = stress_worst[stress_kind]
  if stressk > 0
    echo "stress: worst of kind $&stress_kind: $boot_pair_names[$&stressj] of $boot_switches[$&stressk], $&stress_v V"
  end
  let stress_kind = stress_kind - 1
end
echo "boot_vmax_v = $&boot_vmax_v"
echo "boot_vmax_rel = $&boot_vmax_rel"
echo "boot_pair_max_v = $&boot_pair_max_v"
echo "boot_pair_max_rel = $&boot_pair_max_rel"
echo "boot_body_max_v = $&boot_body_max_v"
echo "boot_body_max_rel = $&boot_body_max_rel"
.endc
