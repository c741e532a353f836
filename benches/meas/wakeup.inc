* ==============================================================================
* wakeup.inc  delay and time constant of a supply current's wake-up
* ==============================================================================
* Control lines. Needs isup (supply current, A), trel (release time, s) and
* tend (end of the run, s) in the current plot. The final current is the mean
* of the last tenth before tend. With t50 and t90 the first times after trel
* at 50 % and 90 % of it, an approach 1 - exp(-(t - trel - t_wake) / tau_wake)
* gives tau_wake = (t90 - t50) / ln 5 and t_wake = t50 - trel - tau_wake ln 2.
* Prints t_wake and tau_wake (s).
let wakeup_from = trel + 0.9*(tend - trel)
unlet wakeup_fin
meas tran wakeup_fin avg isup from=$&wakeup_from to=$&tend
let wakeup_l50 = 0.5*wakeup_fin
let wakeup_l90 = 0.9*wakeup_fin
unlet wakeup_t50
unlet wakeup_t90
meas tran wakeup_t50 when isup=$&wakeup_l50 rise=1 from=$&trel
meas tran wakeup_t90 when isup=$&wakeup_l90 rise=1 from=$&trel
* A level never reached leaves no vector, and the next line then stops the
* run with an error.
let tau_wake = (wakeup_t90 - wakeup_t50)/ln(5)
let t_wake = wakeup_t50 - trel - tau_wake*ln(2)
if wakeup_fin <= 0
  echo "error: wakeup: final current $&wakeup_fin A is not positive"
  set failed = 1
else
  echo "t_wake = $&t_wake"
  echo "tau_wake = $&tau_wake"
end
