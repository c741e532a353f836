* ==============================================================================
* power.inc  supply power over a window of whole periods
* ==============================================================================
* Needs isup (current drawn from the supplies, A, positive when drawn), vsup
* (V), tp0 and tp1 (s) in the current plot. Prints p_mw.
.control
if tp1 <= tp0
  echo "Error: power: the window from $&tp0 to $&tp1 is empty"
end
unlet power_avg
meas tran power_avg avg isup from=$&tp0 to=$&tp1
let p_mw = 1000 * vsup * power_avg
echo "p_mw = $&p_mw"
.endc
