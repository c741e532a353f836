* ==============================================================================
* held_start.inc  pins of a held .op set to the transient
* ==============================================================================
* Control lines. Needs held_tran and held_at, as meas/held.inc does, the
* list held_nodes with a pin (Rnp, Vnp, Lnp and the parameter hn) for each
* net, in that order, and the parameters held_r, held_l, held_bleed and
* held_start. The reset drops every alter and the save list, so the
* deck sets its phase and decision sources after this file and before
* meas/held.inc.

* ---- Every pin at its net's transient value --------------------------------------
let heldk = 0
foreach held_node $held_nodes
  let heldk = heldk + 1
  let heldv = {$held_tran}.v($held_node)[$held_at]
  alterparam hn$&heldk = $&heldv
end

* ---- Held circuit ----------------------------------------------------------------
alterparam held_r = 1
alterparam held_l = 1G
alterparam held_bleed = 1e15
alterparam held_start = 1
reset
