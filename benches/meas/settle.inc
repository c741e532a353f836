* ==============================================================================
* settle.inc  1 mV settling time after each step, worst
* ==============================================================================
* Needs vd (differential output), tedge (decision edges, s), target (final
* values, V, both signs) and tfinal (s after each edge where the final value
* is read) in the current plot. Prints each final value and their common
* offset, each step's settling time (settle_step_ns, also kept in the vector
* settle_times, s) and t_settle_ns only when every check has passed.
.control

* ---- Inputs ------------------------------------------------------------------
* A missing vector only warns and makes its condition false, so each input is
* proved present rather than tested for absence.
let settle_ok = 0
if length(vd) > 2 and length(tedge) >= 2 and length(target) = length(tedge) and length(tfinal) = 1
  let settle_ok = 1
end
if settle_ok = 0
  echo "Error: settle: needs vd, tedge (two edges or more), target (one per edge) and tfinal"
end
if settle_ok
  if vecmax(target) - vecmin(target) < 0.1
    echo "Error: settle: the targets need steps to both finals"
    let settle_ok = 0
  end
end

if settle_ok
  let settle_n = length(tedge)

* ---- Final values ------------------------------------------------------------
  * A failed measure keeps its old value, so each starts from an impossible one.
  let settle_fin = vector(settle_n)
  let settle_i = 0
  while settle_i < settle_n
    let settle_t1 = tedge[settle_i] + tfinal
    let settle_at = 1e3
    meas tran settle_at find vd at=$&settle_t1
    if abs(settle_at) > 10
      echo "Error: settle: no final value at $&settle_t1 s"
      let settle_ok = 0
    end
    let settle_fin[settle_i] = settle_at
    echo "settle_final_v = $&settle_at"
    let settle_i = settle_i + 1
  end

* ---- Clipping guard ----------------------------------------------------------
  * A mismatch offset moves every final the same way and is accepted. What is
  * left of each final once the common offset is taken out must be within
  * 10 mV of its target, which a clipped output is not. For steps to +0.8 and
  * -0.8 V this is half the difference of the finals within 10 mV of 0.8 V.
  let settle_offset = mean(settle_fin - target)
  echo "settle_offset_v = $&settle_offset"
  let settle_i = 0
  while settle_i < settle_n
    let settle_left = settle_fin[settle_i] - settle_offset
    let settle_goal = target[settle_i]
    if abs(settle_left - settle_goal) > 0.01
      echo "Error: settle: final value $&settle_left V, offset removed, is more than 10 mV from $&settle_goal V"
      let settle_ok = 0
    end
    let settle_i = settle_i + 1
  end

* ---- Settling, each step to its own final ------------------------------------
  let settle_worst = 0
  let settle_times = vector(settle_n)
  let settle_i = 0
  while settle_i < settle_n
    let settle_t0 = tedge[settle_i]
    let settle_t1 = tedge[settle_i] + tfinal
    let settle_err = abs(vd - settle_fin[settle_i])
    let settle_last = 0
    meas tran settle_last when settle_err=1m cross=last from=$&settle_t0 to=$&settle_t1
    let settle_time = settle_last - settle_t0
    let settle_times[settle_i] = settle_time
    if settle_last <= settle_t0
      echo "Error: settle: no 1 mV crossing after the edge at $&settle_t0 s"
      let settle_ok = 0
    else
      let settle_step = 1e9 * settle_time
      echo "settle_step_ns = $&settle_step"
    end
    if settle_time > settle_worst
      let settle_worst = settle_time
    end
    let settle_i = settle_i + 1
  end
end

if settle_ok
  let t_settle_ns = 1e9 * settle_worst
  echo "t_settle_ns = $&t_settle_ns"
end
.endc
