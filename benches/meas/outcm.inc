* ==============================================================================
* outcm.inc  output common-mode error at the sampling instants
* ==============================================================================
* Needs vcm_err (output common mode less vcm, V), tsample (sampling instants,
* s) and outcm_first (index of the first instant judged) in the current plot.
* Prints out_cm_mv, the largest magnitude from outcm_first on.
.control
let outcm_n = length(tsample)
let outcm_bad = 0
if outcm_first >= outcm_n
  echo "Error: outcm: no sampling instant from index $&outcm_first on"
  let outcm_bad = 1
end
let outcm_worst = 0
let outcm_i = outcm_first
while outcm_i < outcm_n
  let outcm_t = tsample[outcm_i]
  * A failed measure keeps the old value, so a marker shows it.
  let outcm_v = 1e9
  meas tran outcm_v find vcm_err at=$&outcm_t
  if outcm_v > 1e8
    echo "Error: outcm: no output at $&outcm_t s"
    let outcm_bad = 1
  end
  let outcm_abs = abs(outcm_v)
  if outcm_abs > outcm_worst
    let outcm_worst = outcm_abs
  end
  let outcm_i = outcm_i + 1
end
if outcm_bad = 0
  let out_cm_mv = 1000 * outcm_worst
  echo "out_cm_mv = $&out_cm_mv"
end
.endc
