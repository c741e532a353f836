#!/usr/bin/env bash
# ==============================================================================
# model_records.sh  real-number model records at one corner
# ==============================================================================
set -u
cd "$(dirname "$0")/.."
corner=${CORNER:-tt}
signoff=${SIGNOFF:-signoff}
step_uv=${STEP_UV:-1000}
conversions=${CONVERSIONS:-4096}
vin_seed=7
noise_seed=1
limit_mv=3.5
out=build/model_records
doc=doc/model_records.rst
fail() { echo "model-records: $*" >&2; exit 1; }

case " tt ss_cold ss_hot ff_hot ff_cold " in
  *" $corner "*) ;;
  *) fail "unknown corner '$corner' (tt ss_cold ss_hot ff_hot ff_cold)" ;;
esac
for tool in "$signoff" iverilog vvp awk git; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
rm -rf "$out"
mkdir -p "$out"

# ---- Commit of the sources ---------------------------------------------------
. mk/record_lib.sh
record_commit

# ---- Model bench on the transistors ------------------------------------------
record_bench model-records $signoff sim signoff/towpath.toml model --corner $corner --out $out/sim
log=$out/sim/spec/model/$corner/command.log
[ -s "$log" ] || fail "the model bench wrote no $log (exit $bench_code, see $out/sim.log)"
if ! mk/model_params.sh "$log" > "$out/params.txt"; then
  grep -E '^error' "$log" | sed 's/^/model-records: bench: /' >&2
  fail "the model bench's log lacks parameters (exit $bench_code, see $log)"
fi
param() { awk -v key="$1" '$1 == key { print $2 }' "$out/params.txt"; }

# ---- Plusargs ----------------------------------------------------------------
# The model takes the first match of each plusarg, so the noise-free list has
# its zero noise in place of the measured one rather than ahead of it.
quiet=() noisy=()
while read -r key value; do
  noisy+=("+$key=$value")
  case $key in
    *_vn_rms) quiet+=("+$key=0") ;;
    *) quiet+=("+$key=$value") ;;
  esac
done < "$out/params.txt"
noisy+=("+seed=$noise_seed")

# ---- Testbench runs, two at a time -------------------------------------------
iverilog -g2012 -Wall -o "$out/records.vvp" model/tp_stage.sv model/tp_stage_records_tb.sv \
  > "$out/build.log" 2>&1 || fail "testbench build failed (see $out/build.log)"

record() {
  local test=$1 mode=$2 low=0
  [ "$mode" = low ] && low=1
  if [ "$test" = transfer ]; then
    vvp -n "$out/records.vvp" "${quiet[@]}" +test=transfer +low=$low +step_uv="$step_uv"
  else
    vvp -n "$out/records.vvp" "${noisy[@]}" +test=noise +low=$low +conversions="$conversions" \
      +vin_seed=$vin_seed
  fi > "$out/${test}_$mode.log" 2>&1
  echo "exit = $?" >> "$out/${test}_$mode.log"
}

echo "model-records: testbench runs in $out"
start=$SECONDS
( record noise low; record transfer full ) &
( record transfer low; record noise full ) &
wait
icarus_s=$((SECONDS - start))

# ---- Checks of each run ------------------------------------------------------
figure() { sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$out/$1.log" | tail -n 1; }

for run in transfer_full transfer_low noise_full noise_low; do
  [ "$(figure $run exit)" = 0 ] && [ -n "$(figure $run worst_mv)" ] ||
    fail "testbench run $run failed (see $out/$run.log)"
  mode=${run#*_}
  for name in a0_db fb fu_hz pm_deg sr_up sr_dn vn_rms t_wake tau_wake; do
    want=$(param "${mode}_$name")
    [ "$run" = "transfer_$mode" ] && [ "$name" = vn_rms ] && want=0
    awk -v got="$(figure $run $name)" -v want="$want" 'BEGIN {
      d = got - want; if (d < 0) d = -d; m = want < 0 ? -want : want
      exit !(got != "" && d <= 1e-6 * m) }' ||
      fail "run $run took ${mode}_$name = $(figure $run $name), not $want"
  done
done

# ---- Record ------------------------------------------------------------------
status() { awk -v x="$1" -v limit="$limit_mv" 'BEGIN { print (x <= limit ? "met" : "**miss**") }'; }
mv3() { awk -v x="$1" 'BEGIN { printf "%.3f", x }'; }
scaled() { awk -v x="$1" -v scale="$2" -v digits="$3" 'BEGIN { printf "%.*f", digits, x * scale }'; }
row() { awk -v k="$1" '$1 == "row" && $2 == "k=" k { sub("points=", "", $3); sub("worst_mv=", "", $4); print $3, $4 }' "$out/$2.log"; }

verdict() {
  local full low
  full=$(status "$1"); low=$(status "$2")
  if [ "$full" = met ] && [ "$low" = met ]; then echo met
  elif [ "$low" = met ]; then echo "**miss** (full)"
  elif [ "$full" = met ]; then echo "**miss** (low-power)"
  else echo "**miss** (both modes)"
  fi
}

misses=()
for mode in full low; do
  mode_name=$mode
  [ "$mode" = low ] && mode_name=low-power
  for k in -4 -3 -2 -1 0 1 2 3 4; do
    read -r points worst <<< "$(row "$k" transfer_$mode)"
    [ "$(status "$worst")" = met ] ||
      misses+=("Residue transfer, $mode_name mode, k = $k: worst error $(mv3 "$worst") mV over $points conversions.")
  done
  worst=$(figure noise_$mode worst_mv)
  [ "$(status "$worst")" = met ] ||
    misses+=("Noise record, $mode_name mode: worst error $(mv3 "$worst") mV over $conversions conversions.")
done
static() {
  awk -v a0="$(param "$1"_a0_db)" -v fb="$(param "$1"_fb)" 'BEGIN {
    t0 = 10 ^ (a0 / 20) * fb; printf "%.3f", 800 / (1 + t0) }'
}

table_head() {
  echo ".. list-table::"
  echo "   :header-rows: 1"
  echo
  table_row "$@"
}

{
  echo ".. Generated by mk/model_records.sh (make model-records CORNER=$corner): edit the script, not this file."
  echo
  title "Towpath-MDAC real-number model records, corner $corner" "="

  title "1. Runs" "-"
  para "The real-number model of the stage (model/tp_stage.sv) was run in Icarus" \
    "through model/tp_stage_records_tb.sv, with the parameters that the model bench" \
    "measured on the transistors at corner $corner. The record was made on commit" \
    "$commit by \`make model-records CORNER=$corner\`, which ran the bench with"
  echo "::"
  echo
  echo "   signoff sim signoff/towpath.toml model --corner $corner --out $out/sim"
  echo
  if [ "$bench_code" -eq 0 ]; then
    para "in $(duration $bench_s), and then the four testbench runs, two at a time," \
      "in $(duration $icarus_s)."
  else
    para "in $(duration $bench_s), and then the four testbench runs, two at a time," \
      "in $(duration $icarus_s). The bench exited with status $bench_code after it had" \
      "printed every parameter, so its own agreement figures are missing from that run."
  fi
  para "Full mode is clocked at 20 MS/s (50 ns period) and low-power mode at 5 MS/s" \
    "(200~ns). Phase~1 is high while clk is high and phase~2 while clk is low, with" \
    "1~ns of non-overlap between them. The stage is woken once and then converts" \
    "without a break. Each output is read where phase~2 falls and is compared with" \
    "the ideal residue Vres~=~4~Vin~-~k~Vref, Vref~=~0.8~V. The specification limits" \
    "the residue error to $limit_mv~mV, and every worst error below is judged against" \
    "that limit."

  title "2. Model parameters" "-"
  para "The model bench printed the parameters below, which were given to the model" \
    "as plusargs."
  table_head "Parameter" "Unit" "Full mode" "Low-power mode"
  for spec in "a0_db:Open-loop DC gain:dB:1:2" "fb:Feedback factor:-:1:4" \
              "fu_hz:Loop crossover:MHz:1e-6:2" "pm_deg:Phase margin:deg:1:2" \
              "sr_up:Slew rate, rising:V/us:1e-6:1" "sr_dn:Slew rate, falling:V/us:1e-6:1" \
              "vn_rms:Output noise of one conversion:uV rms:1e6:1" \
              "t_wake:Wake-up delay:ns:1e9:2" "tau_wake:Wake-up time constant:ns:1e9:2"; do
    IFS=: read -r name label unit scale digits <<< "$spec"
    table_row "$label ($name)" "$unit" "$(scaled "$(param full_$name)" "$scale" "$digits")" \
      "$(scaled "$(param low_$name)" "$scale" "$digits")"
  done
  echo

  title "3. Residue transfer" "-"
  para "Vin was swept from -0.8~V to +0.8~V in" \
    "$(awk -v x="$step_uv" 'BEGIN { print x / 1000 }')~mV steps with the output noise" \
    "off. Each input was converted with the ideal decision k~=~round(5~Vin), limited" \
    "to -4 to +4, and also with k~-~1 and k~+~1 wherever the residue stays within" \
    "+-0.8~V, the redundancy range of the next stage. The table gives the number of" \
    "conversions and the worst error for each decision."
  table_head "k" "Conversions" "Full mode (mV)" "Low-power mode (mV)" "Status"
  total_full=0 total_low=0
  for k in -4 -3 -2 -1 0 1 2 3 4; do
    read -r points_full worst_full <<< "$(row "$k" transfer_full)"
    read -r points_low worst_low <<< "$(row "$k" transfer_low)"
    total_full=$((total_full + points_full)) total_low=$((total_low + points_low))
    [ "$points_full" = "$points_low" ] || points_full="$points_full / $points_low"
    table_row "$k" "$points_full" "$(mv3 "$worst_full")" "$(mv3 "$worst_low")" \
      "$(verdict "$worst_full" "$worst_low")"
  done
  [ "$total_full" = "$total_low" ] || total_full="$total_full / $total_low"
  full=$(figure transfer_full worst_mv)
  low=$(figure transfer_low worst_mv)
  table_row "all" "$total_full" "$(mv3 "$full")" "$(mv3 "$low")" "$(verdict "$full" "$low")"
  echo
  para "Without noise the error is the loop's static gain error, a fraction" \
    "1~/~(1~+~A0~F) of the residue, plus any settling left at the end of phase~2." \
    "The gain error alone comes to $(static full)~mV in full mode and $(static low)~mV" \
    "in low-power mode at a residue of 0.8~V."

  title "4. Noise record" "-"
  para "Each mode converted $conversions inputs drawn uniformly from -0.8~V to +0.8~V" \
    "(testbench seed $vin_seed, model seed $noise_seed), each with its ideal decision" \
    "and with the output noise on. The errors against the ideal residue are given" \
    "below. The rms error contains the static gain error as well as the noise, and" \
    "the rms of $conversions draws lies within about $(awk -v n="$conversions" 'BEGIN { printf "%.0f", 200 / sqrt(2 * n) }')~% of vn_rms (two" \
    "standard deviations), so a ratio near one is expected."
  table_head "Figure" "Unit" "Full mode" "Low-power mode"
  table_row "Noise parameter vn_rms" "mV" "$(scaled "$(param full_vn_rms)" 1e3 3)" \
    "$(scaled "$(param low_vn_rms)" 1e3 3)"
  table_row "Mean error" "mV" "$(mv3 "$(figure noise_full mean_mv)")" "$(mv3 "$(figure noise_low mean_mv)")"
  table_row "Rms error" "mV" "$(mv3 "$(figure noise_full rms_mv)")" "$(mv3 "$(figure noise_low rms_mv)")"
  table_row "Rms error over vn_rms" "-" "$(mv3 "$(figure noise_full rms_over_vn)")" \
    "$(mv3 "$(figure noise_low rms_over_vn)")"
  table_row "Worst error" "mV" "$(mv3 "$(figure noise_full worst_mv)")" "$(mv3 "$(figure noise_low worst_mv)")"
  table_row "Worst error against $limit_mv mV" "-" "$(status "$(figure noise_full worst_mv)")" \
    "$(status "$(figure noise_low worst_mv)")"
  echo

  title "5. Misses" "-"
  if [ ${#misses[@]} -eq 0 ]; then
    para "None. Every worst error above is within the $limit_mv mV limit."
  else
    para "The records below miss the specification's $limit_mv mV limit on the residue" \
      "error."
    for miss in "${misses[@]}"; do echo "- $miss"; done
  fi
} > "$out/record.rst"
# Drop the blank line that the last paragraph leaves.
printf '%s\n' "$(cat "$out/record.rst")" > "$doc"
echo "model-records: wrote $doc"
