* ==============================================================================
* wakeup.inc  delay and time constant of a supply current's wake-up
* ==============================================================================
* Control lines. Needs isup (supply current, A), trel (release time, s) and
* tend (end of the run, s) in the current plot. The final current is the mean
* of the last tenth before tend. With t50 and t90 the last times after trel
* at which the current is 50 % and 10 % away from it, an approach
* 1 - exp(-(t - trel - t_wake) / tau_wake) gives tau_wake = (t90 - t50) / ln 5
* and t_wake = t50 - trel - tau_wake ln 2. The last crossings pass over the
* charging spike at the release, which can exceed the final current in
* low-power mode. Prints t_wake and tau_wake (s).
let wakeup_from = trel + 0.9*(tend - trel)
unlet wakeup_fin
meas tran wakeup_fin avg isup from=$&wakeup_from to=$&tend
let wakeup_away = abs(isup - wakeup_fin)
let wakeup_l50 = 0.5*wakeup_fin
let wakeup_l90 = 0.1*wakeup_fin
unlet wakeup_t50
unlet wakeup_t90
meas tran wakeup_t50 when wakeup_away=$&wakeup_l50 cross=last from=$&trel to=$&tend
meas tran wakeup_t90 when wakeup_away=$&wakeup_l90 cross=last from=$&trel to=$&tend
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
