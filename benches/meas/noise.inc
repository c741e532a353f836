* ==============================================================================
* noise.inc  integrated output noise, sampled term and total
* ==============================================================================
* Needs the variable noise_modes (a list of labels such as full low), the
* vector cf (F) and, for each label M, the vectors onoise_M (integrated
* phase-2 output noise, V rms), sumnoise_M (integrated phase-1 noise of
* v(sump,sumn), V rms) and cx_M (F) in the current plot. Prints vn_M_uv,
* vs_M_uv, vt_M_uv and cx_M_ff, and quits with 1 when an input is missing.
.control
let noise_bad = 0
unlet noise_cf
let noise_cf = cf
if length(noise_cf) < 1
  let noise_bad = 1
end

foreach noise_m $noise_modes
  unlet noise_vn
  unlet noise_vsum
  unlet noise_cx
  let noise_vn = onoise_{$noise_m}
  let noise_vsum = sumnoise_{$noise_m}
  let noise_cx = cx_{$noise_m}
  let noise_have = 0
  if length(noise_vn) > 0
    if length(noise_vsum) > 0
      if length(noise_cx) > 0
        let noise_have = 1
      end
    end
  end
  if noise_have < 0.5
    echo "error: noise: an input of mode $noise_m is missing"
    let noise_bad = 1
  else
    if (noise_vn <= 0) | (noise_vsum <= 0) | (noise_cx <= 0)
      echo "error: noise: an input of mode $noise_m is not positive"
      let noise_bad = 1
    end
  end
  if noise_bad < 0.5

* ---- sampled charge referred to the output ----------------------------------
    let noise_vs = noise_vsum * noise_cx / noise_cf
    let noise_vt = sqrt(noise_vn^2 + noise_vs^2)
    let noise_vn_uv = 1e6 * noise_vn
    let noise_vs_uv = 1e6 * noise_vs
    let noise_vt_uv = 1e6 * noise_vt
    let noise_cx_ff = 1e15 * noise_cx
    echo "vn_{$noise_m}_uv = $&noise_vn_uv"
    echo "vs_{$noise_m}_uv = $&noise_vs_uv"
    echo "vt_{$noise_m}_uv = $&noise_vt_uv"
    echo "cx_{$noise_m}_ff = $&noise_cx_ff"
  end
end

if noise_bad > 0.5
  echo "error: noise: no figures"
  quit 1
end
.endc
