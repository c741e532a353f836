* ==============================================================================
* noise_groups.inc  integrated output noise of each device group
* ==============================================================================
* Control lines, included inside a .control block with the integrated plot of
* a .noise run current. A run given a summary count keeps each device's
* integrated output noise there, as onoise_total_r1 for a resistor and as
* onoise_total.m.x1.m1 for a BSIM4 device. Needs the variables noise_mode (a
* label), noise_groups (group labels) and noise_devs (pairs of a group label
* and such a vector name). Prints vn_MODE_GROUP_uv for each group and
* vn_MODE_other_uv for what no group holds, and quits with 1 when a vector or
* a group is unknown.

let nzbad = 0
let nztotal = 0
let nztotal = onoise_total
foreach nzgroup $noise_groups
  let nzg_{$nzgroup} = 0
end

* ---- Sum of squares by group -------------------------------------------------------
let nzpair = 0
foreach nzword $noise_devs
  if nzpair < 0.5
    set nzlabel = $nzword
    let nzpair = 1
  else
    let nzhave = 0
    let nzhave = length({$nzword})
    let nzknown = 0
    let nzknown = length(nzg_{$nzlabel})
    if nzhave < 0.5
      echo "error: noise groups: no noise vector for $nzword"
      let nzbad = 1
    else
      if nzknown < 0.5
        echo "error: noise groups: $nzlabel is not a group"
        let nzbad = 1
      else
        let nzg_{$nzlabel} = nzg_{$nzlabel} + {$nzword}^2
      end
    end
    let nzpair = 0
  end
end
if nzpair > 0.5
  echo "error: noise groups: $nzlabel has no device"
  let nzbad = 1
end
if nztotal <= 0
  echo "error: noise groups: no total output noise"
  let nzbad = 1
end

* ---- Figures -----------------------------------------------------------------------
if nzbad > 0.5
  echo "error: noise groups: no figures"
  quit 1
end
let nzrest = nztotal^2
foreach nzgroup $noise_groups
  let nzrest = nzrest - nzg_{$nzgroup}
  let nzuv = 1e6*sqrt(nzg_{$nzgroup})
  echo "vn_{$noise_mode}_{$nzgroup}_uv = $&nzuv"
end
let nzuv = 0
if nzrest > 0
  let nzuv = 1e6*sqrt(nzrest)
end
echo "vn_{$noise_mode}_other_uv = $&nzuv"
