* ==============================================================================
* residue.inc  worst residue error, mean error removed
* ==============================================================================
* Needs vres (differential output), tsample (sampling instants, s) and ideal
* (ideal residues, V) in the current plot. Prints err_mv and err_mean_mv.
.control
if length(tsample) <> length(ideal)
  echo "Error: residue: tsample and ideal differ in length"
end
let residue_n = length(ideal)
let residue_got = ideal * 0
let residue_i = 0
while residue_i < residue_n
  let residue_t = tsample[residue_i]
  unlet residue_v
  meas tran residue_v find vres at=$&residue_t
  * A measure that failed leaves no vector, and the line below then stops the run.
  let residue_got[residue_i] = residue_v
  let residue_i = residue_i + 1
end
let residue_err = residue_got - ideal
let residue_mean = mean(residue_err)
let residue_dev = abs(residue_err - residue_mean)
let err_mv = 1000 * vecmax(residue_dev)
let err_mean_mv = 1000 * residue_mean
echo "err_mv = $&err_mv"
echo "err_mean_mv = $&err_mean_mv"
.endc
