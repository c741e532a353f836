* ==============================================================================
* held_start.inc  start of a held .op from the transient
* ==============================================================================
* Control lines. Needs held_tran and held_at, as meas/held.inc does. The reset
* drops every alter and the save list, so the deck sets its phase and decision
* sources after this file and before meas/held.inc.

* ---- Every net at its transient value --------------------------------------------
let heldk = 0
foreach held_node $held_nodes
  let heldk = heldk + 1
  let heldv = {$held_tran}.v($held_node)[$held_at]
  alterparam hn$&heldk = $&heldv
end

* ---- Held circuit ----------------------------------------------------------------
alterparam held_r = 1
alterparam held_start = 1
reset
