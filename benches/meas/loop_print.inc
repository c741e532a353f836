* ==============================================================================
* loop_print.inc  the worst figures that meas/loop.inc kept
* ==============================================================================
* Control lines, included inside the deck's .control block after every point.
if $gemax < 0
  echo "error: loop: no point at +-0.8 V gave a gain error"
  quit 1
end
echo "a0_db = $a0min"
echo "gain_err_pct = $gemax"
echo "pm_dm_deg = $pmdmmin"
echo "pm_cm_deg = $pmcmmin"
