* ==============================================================================
* held.inc  held operating point from a transient, with its checks
* ==============================================================================
* Control lines, included inside a .control block after the transient. Needs
* the variables held_tran (the transient's plot) and held_at (an index into
* it), and these lists: held_top and held_bot (the plates of hold N, whose
* elements are rhN, lhN and vhN), held_use (the holds to close), held_watch and
* held_refs (node pairs whose difference must stay within 1 mV of the
* transient), held_gates and held_srcs (closed switches, whose Vgs must stay
* within 20 mV). Sets every hold inductor to 1 GH, runs the .op and sets
* held_ok to 1 when both checks pass.

* ---- Hold values from the transient --------------------------------------------
let heldk = 0
foreach held_node $held_top
  let heldk = heldk + 1
  set held_minus = $held_bot[$&heldk]
  let heldv = {$held_tran}.v($held_node)[$held_at] - {$held_tran}.v($held_minus)[$held_at]
  alter vh$&heldk dc = $&heldv
  alter rh$&heldk resistance = 1G
  alter lh$&heldk = 1G
end
foreach heldk $held_use
  alter rh$heldk resistance = 1
end

* ---- Operating point -------------------------------------------------------------
op

* ---- Checks against the transient -----------------------------------------------
* A failed .op falls back to a transient plot; its vectors are then longer than
* one point and the check refuses them.
* heldn and heldg count the comparisons made. A vector missing from the .op
* (a failed .op) or from the transient leaves its line undone, and the point
* is then refused.
let helddout = 0
let heldn = 0
let heldk = 0
foreach held_node $held_watch
  let heldk = heldk + 1
  set held_ref = $held_refs[$&heldk]
  let held_tv = {$held_tran}.v($held_node)[$held_at] - {$held_tran}.v($held_ref)[$held_at]
  let helddout = max(helddout, abs(v($held_node) - v($held_ref) - held_tv))
  let heldn = heldn + 1 + 0*abs(v($held_node) - v($held_ref) - held_tv)
end
let heldk_watch = heldk
let helddgs = 0
let heldg = 0
let heldk = 0
foreach held_node $held_gates
  let heldk = heldk + 1
  set held_ref = $held_srcs[$&heldk]
  let held_tv = {$held_tran}.v($held_node)[$held_at] - {$held_tran}.v($held_ref)[$held_at]
  let helddgs = max(helddgs, abs(v($held_node) - v($held_ref) - held_tv))
  let heldg = heldg + 1 + 0*abs(v($held_node) - v($held_ref) - held_tv)
end
let heldk_gates = heldk
let heldpass = 0
if length(helddout) = 1
  if length(helddgs) = 1
    if helddout < 1m
      if helddgs < 20m
        if heldn = heldk_watch
          if heldg = heldk_gates
            let heldpass = 1
          end
        end
      end
    end
  end
end
set held_ok = "$&heldpass"
echo "held point: nodes $&helddout V and switch vgs $&helddgs V from the transient"
if heldpass < 0.5
  echo "error: held point is not the transient's (limits 1 mV nodes, 20 mV vgs)"
end
