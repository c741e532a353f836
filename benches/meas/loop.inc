* ==============================================================================
* loop.inc  loop gain, A0, gain error and phase margins of one held point
* ==============================================================================
* Control lines, included inside the deck's .control block after each point's
* analyses. Needs, in the current AC plot: loop_dm and loop_cm (differential and
* common-mode return ratios from the Tian probes), loop_fb (feedback factor,
* magnitude) and loop_swing (1 where the point is at +-0.8 V, else 0). Keeps
* the worst over every call in the variables a0min, gemax, pmdmmin and
* pmcmmin, which the deck sets before its first call; meas/loop_print.inc
* prints them.
unlet loop_t0
unlet loop_f
unlet loop_fudm
unlet loop_phdm
unlet loop_fucm
unlet loop_phcm
let loop_dmdb = db(loop_dm)
let loop_cmdb = db(loop_cm)
let loop_dmph = 180/pi*cph(loop_dm)
let loop_cmph = 180/pi*cph(loop_cm)
meas ac loop_t0 find loop_dmdb at=10k
meas ac loop_f find loop_fb at=10meg
meas ac loop_fudm when loop_dmdb=0 fall=1
meas ac loop_phdm find loop_dmph when loop_dmdb=0 fall=1
meas ac loop_fucm when loop_cmdb=0 fall=1
meas ac loop_phcm find loop_cmph when loop_cmdb=0 fall=1
* A measure that found nothing leaves no vector, and these lines then stop the run.
let loop_a0 = loop_t0 - db(loop_f)
let loop_gerr = 100/(1 + exp(ln(10)*loop_t0/20))
let loop_pmdm = 180 + loop_phdm
let loop_pmcm = 180 + loop_phcm
let loop_fum = loop_fudm/1e6
let loop_fucmm = loop_fucm/1e6
echo "held point: T0 $&loop_t0 dB, F $&loop_f, A0 $&loop_a0 dB, f_u $&loop_fum MHz, pm $&loop_pmdm deg, cm f_u $&loop_fucmm MHz, cm pm $&loop_pmcm deg"
let loop_best = $a0min
if loop_a0 < loop_best
  set a0min = "$&loop_a0"
end
let loop_best = $gemax
if loop_swing > 0.5
  if loop_gerr > loop_best
    set gemax = "$&loop_gerr"
  end
end
let loop_best = $pmdmmin
if loop_pmdm < loop_best
  set pmdmmin = "$&loop_pmdm"
end
let loop_best = $pmcmmin
if loop_pmcm < loop_best
  set pmcmmin = "$&loop_pmcm"
end
