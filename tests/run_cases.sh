#!/usr/bin/env bash
# ==============================================================================
# run_cases.sh  known-answer tests of the project's own measurements
# ==============================================================================
# Each deck in tests/cases names its answer in a line "* expect: NAME = VALUE"
# (within 0.5 %) or "* expect: error". A case named in cases/known_misses with
# its reason is a listed miss: printed and counted, but it does not fail the run.
# An unlisted miss, or anything that cannot run, fails it.
set -u
here=$(cd "$(dirname "$0")" && pwd)
command -v ngspice >/dev/null || { echo "run_cases: ngspice not found"; exit 2; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set num_threads=1\n' > "$work/.spiceinit"

passed=0 failed=0 listed=0
miss() {
  if grep -q "^$1 " "$here/cases/known_misses" 2>/dev/null; then
    echo "listed miss $1: $2"; listed=$((listed + 1))
  else
    echo "FAIL $1: $2"; failed=$((failed + 1))
  fi
}
for deck in "$here"/cases/meas_*.sp; do
  name=$(basename "$deck" .sp)
  expect=$(sed -n 's/^\* expect: *//p' "$deck" | head -n 1)
  if [ -z "$expect" ]; then
    miss "$name" "no expect line"; continue
  fi
  log="$work/$name.log"
  (cd "$here/cases" && SPICE_USERINIT_DIR="$work" timeout 120 ngspice -b "$deck" >"$log" 2>&1)
  code=$?
  errors=$(grep -cE '^\s*(Error|error:)|failed!' "$log")
  if [ "$expect" = error ]; then
    if [ "$errors" -gt 0 ]; then
      echo "pass $name: refused"; passed=$((passed + 1))
    else
      miss "$name" "expected an error, got none"
    fi
    continue
  fi
  figure=${expect%% =*}
  want=${expect##*= }
  got=$(sed -n "s/^$figure = \([-0-9.eE+]*\)\$/\1/p" "$log" | tail -n 1)
  if [ "$code" -ne 0 ] || [ "$errors" -gt 0 ] || [ -z "$got" ]; then
    miss "$name" "no clean $figure (exit $code, $errors error lines)"; continue
  fi
  if awk -v g="$got" -v w="$want" 'BEGIN { d = g - w; if (d < 0) d = -d; m = w < 0 ? -w : w; exit !(d <= 0.005 * m + 1e-12) }'; then
    echo "pass $name: $figure = $got"; passed=$((passed + 1))
  else
    miss "$name" "$figure = $got, expected $want"
  fi
done
echo "listed misses: $listed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
