#!/usr/bin/env bash
# ==============================================================================
# model_bench.sh  model parameters, model and transistor settling
# ==============================================================================
# Command bench of signoff/towpath.toml, run once for each corner. Every deck
# includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so tp_core is the extracted
# one wherever it is drawn.
set -u
root=$(pwd)
work=${SIGNOFF_DIR:-}
fail() { echo "error: model: $*" >&2; exit 1; }

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/build/tp_seq.spice"; do
  [ -s "$file" ] || fail "$file is missing"
done
for tool in ngspice iverilog vvp awk; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
[ -s "$cells" ] || fail "$cells is missing"
cd "$work" || fail "cannot enter $work"

# ---- ngspice set-up, as signoff's own ----------------------------------------------
cat > .spiceinit <<'EOF'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
EOF
export SPICE_USERINIT_DIR=$work

# One figure from a log: exactly one line "NAME = NUMBER", else the bench fails.
figure() {
  local value count
  count=$(grep -cE "^$2 = " "$1")
  value=$(sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$1")
  [ "$count" -eq 1 ] && [ -n "$value" ] || fail "$1 gives no single figure $2"
  awk -v x="$value" 'BEGIN { exit !(x == x + 0) }' || fail "$1 gives $2 = $value"
  echo "$value"
}

# Run a deck; any error line or a non-zero exit fails the bench.
run_deck() {
  ngspice -b "$1" > "$2" 2>&1
  local code=$?
  [ "$code" -eq 0 ] || fail "$1 exited $code (log $2)"
  ! grep -qE '^\s*(Error|error)|failed!' "$2" || fail "$1 reported an error (log $2)"
}

# ---- Sense net of the CMFB, as this view names it --------------------------------------
if grep -q '\bxcmfb_sense\b' "$SIGNOFF_NETLIST"; then
  sense=xcore.xcmfb_sense
elif grep -qE '^\.subckt tp_cmfb ' "$SIGNOFF_NETLIST"; then
  sense=xcore.xcmfb.sense
else
  fail "the netlist holds neither an extracted nor a schematic CMFB"
fi

# ---- Kit cells of the sequencer and the phase generator --------------------------------
stage="$SIGNOFF_NETLIST $root/build/tp_seq.spice $root/cells/tp_sc.spice $root/cells/towpath_mdac.spice"
used=$(awk 'toupper($1) == ".SUBCKT" { defined[$2] = 1 }
  $1 ~ /^[Xx]/ { for (i = NF; i > 1; i--) if ($i !~ /=/) { wanted[$i] = 1; break } }
  END { for (name in wanted) if (!(name in defined) && name ~ /^sky130_fd_sc_hd__/) print name }' $stage | sort)
awk -v used=" $(echo $used) " '
  toupper($1) == ".SUBCKT" { keep = index(used, " " $2 " ") > 0 }
  keep { print }
  toupper($1) == ".ENDS" { keep = 0 }
' "$cells" > std_cells.spice
for cell in $used; do
  grep -q "^\.subckt $cell " std_cells.spice || fail "the kit has no $cell"
done

# ---- Block decks: loop, noise and slew, then the wake-up ---------------------------------
# The holds are resistive: with 1 GH in their place the transients stopped at
# their first steps (timestep too small) at three of the five corners. In the
# wake-up deck they are 1 kohm, with the outputs at vcm and the summing nodes
# at vcmi through 1 kohm, as the precharge and sampling switches hold them in
# the wake count. Without those the outputs rested at vdda in power-down, the
# summing nodes were kicked below ground at the release, and the core woke
# with its input pair cut off.
block_deck() {
  cat <<EOF
model_$1_$2  Towpath-MDAC model parameters, $1 block, $2 mode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param lowmode = $3
.param wake = $4
.param tstep = $5
.param trel = 20n
.param tend = $6
eholdp   hp      $sense  vcm  vbcm  1
rholdp   hp      outp    $7 noisy=0
eholdn   hn      $sense  vcm  vbcm  1
rholdn   hn      outn    $7 noisy=0
$8
.include $root/benches/model_block.inc
.include $root/benches/model_$1.inc
.end
EOF
}

pins="rpinp    outp    vcm    1k noisy=0
rpinn    outn    vcm    1k noisy=0
rpinsp   sump    vcmi   1k noisy=0
rpinsn   sumn    vcmi   1k noisy=0"

# Core deck and wake-up deck of one mode
run_blocks() {
  local mode=$1 low=0 tstep=50n tend=600n
  [ "$mode" = low ] && { low=1; tstep=200n; tend=2400n; }
  block_deck core $mode $low 0 $tstep 1 1G "" > core_$mode.sp
  run_deck core_$mode.sp core_$mode.log
  block_deck wake $mode $low 1 1 $tend 1k "$pins" > wake_$mode.sp
  run_deck wake_$mode.sp wake_$mode.log
}

# settle_full's or settle_low's deck at this corner
run_tran() {
  local mode=$1
  {
    echo "settle_$mode  Towpath-MDAC 1.6 V step settling, transistors"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include std_cells.spice"
    echo ".include $root/build/tp_seq.spice"
    echo ".include $root/cells/tp_sc.spice"
    echo ".include $root/cells/towpath_mdac.spice"
    grep -E '^\.param ' "$root/benches/settle_$mode.sp" | grep -vE '^\.param (vdd|iref_scale) '
    echo ".include $root/benches/settle_body.inc"
    echo ".end"
  } > settle_$mode.sp
  run_deck settle_$mode.sp settle_$mode.log
}

# ---- Runs --------------------------------------------------------------------------------
# Two lanes: the block decks (0.8 GB each) one after another, and beside them
# the two transistor decks (2 GB each) one at a time. A corner then holds at
# most one whole-stage run and one block deck, and its span is the longer lane.
( run_blocks full && run_blocks low ) & blocks_pid=$!
( run_tran low && run_tran full ) & tran_pid=$!
status=0
for pid in $blocks_pid $tran_pid; do
  wait $pid || status=1
done
[ "$status" -eq 0 ] || fail "a deck failed (see the messages above)"

params=()
for mode in full low; do
  for name in a0_db fb fu_hz pm_deg sr_up sr_dn vn_rms; do
    value=$(figure core_$mode.log $name) || exit 1
    echo "${mode}_$name = $value"
    [ "$name" = vn_rms ] || params+=("+${mode}_$name=$value")
  done
  for name in t_wake tau_wake; do
    value=$(figure wake_$mode.log $name) || exit 1
    echo "${mode}_$name = $value"
    params+=("+${mode}_$name=$value")
  done
done
for mode in full low; do
  value=$(figure settle_$mode.log t_settle_ns) || exit 1
  echo "t_tran_${mode}_ns = $value"
  declare "t_tran_$mode=$value"
done

# ---- Model through the 1.6 V steps, noise off -------------------------------------------
iverilog -g2012 -Wall -o model_steps.vvp "$root/model/tp_stage.sv" \
  "$root/model/tp_stage_steps_tb.sv" > model_build.log 2>&1 || fail "model build failed (model_build.log)"
settle_deck() {
  cat <<EOF
model_settle_$1  settling of the model's output
.param te1 = $2
.param te2 = $3
.param tfin = $4
.model steps filesource (file="model_$1.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
astep %vd([vd 0]) steps
rvd vd 0 1k
.csparam tstop = {te2+tfin+4n}
.csparam te1v = {te1}
.csparam te2v = {te2}
.csparam tfinv = {tfin}
.control
tran 5p \$&tstop 0 5p
let tedge = vector(2)
let tedge[0] = te1v
let tedge[1] = te2v
compose target values 0.8 (-0.8)
let tfinal = tfinv
let vd = v(vd)
.endc
.include $root/benches/meas/settle.inc
.end
EOF
}

for mode in full low; do
  low=0
  [ "$mode" = low ] && low=1
  vvp -n model_steps.vvp "${params[@]}" +full_vn_rms=0 +low_vn_rms=0 +low=$low \
    +out=model_$mode.txt > model_$mode.log 2>&1 || fail "model run failed (model_$mode.log)"
  te1=$(figure model_$mode.log te1) || exit 1
  te2=$(figure model_$mode.log te2) || exit 1
  tfin=$(figure model_$mode.log tfin) || exit 1
  settle_deck $mode "$te1" "$te2" "$tfin" > model_settle_$mode.sp
  run_deck model_settle_$mode.sp model_settle_$mode.log
  value=$(figure model_settle_$mode.log t_settle_ns) || exit 1
  echo "t_model_${mode}_ns = $value"
  declare "t_model_$mode=$value"
done

# ---- Agreement -----------------------------------------------------------------------------
awk -v mf="$t_model_full" -v tf="$t_tran_full" -v ml="$t_model_low" -v tl="$t_tran_low" 'BEGIN {
  ef = 100 * (mf - tf) / tf; el = 100 * (ml - tl) / tl
  printf "err_full_pct = %.3f\n", ef
  printf "err_low_pct = %.3f\n", el
  ef = ef < 0 ? -ef : ef; el = el < 0 ? -el : el
  printf "settle_err_pct = %.3f\n", (ef > el ? ef : el)
}'
