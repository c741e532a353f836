* ==============================================================================
* held.inc  held operating point from a transient, with its checks
* ==============================================================================
* Control lines, included inside a .control block after benches/held_start.inc
* has pinned the nets. Needs the variables held_tran (the transient's plot),
* held_at (an index into it) and held_window (seconds), and the lists
* held_nodes (the pinned nets), held_watch and held_refs (node pairs). Runs
* the .op and sets held_ok to 1 when the point is the transient's (every
* pinned net and every watched difference within 1 mV of it) and the
* transient had settled there (no watched difference moved by 1 mV or more
* over the held_window before held_at).

* ---- Operating point -------------------------------------------------------------
op

* ---- Checks against the transient -----------------------------------------------
* A failed .op falls back to a transient plot; its vectors are then longer than
* one point and the check refuses them. heldn and heldg count the comparisons
* made. A vector missing from the .op (a failed .op) or from the transient
* leaves its line undone, and the point is then refused.
let heldtb = {$held_tran}.time[$held_at] - $held_window
let heldback = length({$held_tran}.time)*mean({$held_tran}.time lt heldtb) - 1
set held_back = "$&heldback"
let helddout = 0
let helddrift = 0
let heldn = 0
let heldk = 0
foreach held_node $held_watch
  let heldk = heldk + 1
  set held_ref = $held_refs[$&heldk]
  let held_tv = {$held_tran}.v($held_node)[$held_at] - {$held_tran}.v($held_ref)[$held_at]
  let held_bv = {$held_tran}.v($held_node)[$held_back] - {$held_tran}.v($held_ref)[$held_back]
  let helddout = max(helddout, abs(v($held_node) - v($held_ref) - held_tv))
  let helddrift = max(helddrift, abs(held_tv - held_bv))
  let heldn = heldn + 1 + 0*abs(v($held_node) - v($held_ref) - held_tv) + 0*held_bv
end
let heldk_watch = heldk
let heldpin = 0
let heldg = 0
let heldk = 0
foreach held_node $held_nodes
  let heldk = heldk + 1
  let heldpin = max(heldpin, abs(v($held_node) - {$held_tran}.v($held_node)[$held_at]))
  let heldg = heldg + 1 + 0*abs(v($held_node) - {$held_tran}.v($held_node)[$held_at])
end
let heldk_pins = heldk
let heldpass = 0
if length(helddout) = 1
  if length(heldpin) = 1
    if heldback >= 0
      if helddout < 1m
        if heldpin < 1m
          if helddrift < 1m
            if heldn = heldk_watch
              if heldg = heldk_pins
                let heldpass = 1
              end
            end
          end
        end
      end
    end
  end
end
set held_ok = "$&heldpass"
let helddriftmv = 1000*helddrift
echo "held point: watched nodes $&helddout V and pinned nets $&heldpin V from the transient"
echo "held_drift_mv = $&helddriftmv"
let heldpinmv = 1000*heldpin
echo "held_pin_mv = $&heldpinmv"
if heldpass < 0.5
  echo "error: held point is not the transient's, or the transient had not settled there (limits 1 mV nodes, 1 mV pinned nets, 1 mV drift)"
end
