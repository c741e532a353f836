#!/usr/bin/env bash
# ==============================================================================
# model_params.sh  model parameters from the model bench's log
# ==============================================================================
# Prints "MODE_NAME VALUE" for every parameter, or names each one that is
# missing, repeated or not a number and exits 1.
set -u
names="a0_db fb fu_hz pm_deg sr_up sr_dn vn_rms t_wake tau_wake"
log=${1:-}
[ -n "$log" ] && [ -s "$log" ] || { echo "model_params: no log '$log'" >&2; exit 1; }

if ! grep -qE "^[[:space:]]*(full|low)_[a-z0-9_]+[[:space:]]*=" "$log"; then
  echo "model_params: no model parameter in $log" >&2; exit 1
fi

status=0
for mode in full low; do
  for name in $names; do
    key=${mode}_$name
    count=$(grep -cE "^[[:space:]]*$key[[:space:]]*=" "$log")
    if [ "$count" -eq 0 ]; then
      echo "model_params: $key is missing from $log" >&2; status=1; continue
    fi
    if [ "$count" -gt 1 ]; then
      echo "model_params: $key is given $count times in $log" >&2; status=1; continue
    fi
    line=$(grep -E "^[[:space:]]*$key[[:space:]]*=" "$log")
    value=$(printf '%s\n' "$line" | sed -n "s/^$key = \([-+0-9.eE]*\)\$/\1/p")

    # A figure of zero or below is a failed measure, except the wake-up delay,
    # which can be zero.
    if [ -z "$value" ] || ! awk -v x="$value" -v name="$name" 'BEGIN {
         if (x != x + 0) exit 1
         exit !(name == "t_wake" ? x >= 0 : x > 0) }'; then
      echo "model_params: $key is garbled in $log: $line" >&2; status=1; continue
    fi
    echo "$key $value"
  done
done
exit $status
