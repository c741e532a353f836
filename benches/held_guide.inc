* ==============================================================================
* held_guide.inc  guide targets for the held .op
* ==============================================================================
let guidek = 0
foreach guide_node $held_guide
  let guidek = guidek + 1
  let guidev = {$held_tran}.v($guide_node)[$held_at]
  alter vg$&guidek dc = $&guidev
end
alter vguide dc = 1

* The start-up pulls are turned off, because a held point can lie where they
* act (outp near 0.12 V at ss_cold, full mode, k = +1, against their 0.35 V).
alter vaid dc = 0
