* ==============================================================================
* settle.inc  1 mV settling time after each step, worst
* ==============================================================================
* Needs vd (differential output), tedge (decision edges, s), target (final
* values, V) and tfinal (s after each edge where the final value is read) in
* the current plot. Prints t_settle_ns and each final value.
.control
if length(tedge) <> length(target)
  echo "Error: settle: tedge and target differ in length"
end
let settle_n = length(tedge)
let settle_worst = 0
let settle_i = 0
while settle_i < settle_n
  let settle_t0 = tedge[settle_i]
  let settle_t1 = tedge[settle_i] + tfinal
  unlet settle_fin
  meas tran settle_fin find vd at=$&settle_t1
  let settle_goal = target[settle_i]
  if abs(settle_fin - settle_goal) > 0.01
    echo "Error: settle: final value $&settle_fin V is more than 10 mV from $&settle_goal V"
  end
  let settle_err = abs(vd - settle_fin)
  unlet settle_last
  meas tran settle_last when settle_err=1m cross=last from=$&settle_t0 to=$&settle_t1
  let settle_time = settle_last - settle_t0
  if settle_time > settle_worst
    let settle_worst = settle_time
  end
  echo "settle_final_v = $&settle_fin"
  let settle_i = settle_i + 1
end
let t_settle_ns = 1e9 * settle_worst
echo "t_settle_ns = $&t_settle_ns"
.endc
