#!/usr/bin/env bash
# ==============================================================================
# run_model_params.sh  known-answer tests of mk/model_params.sh
# ==============================================================================
# Each log in tests/cases/model_params opens with "# expect: FILE", the exact output
# that the parser must print, or "# expect: error TEXT", a refusal whose
# message holds TEXT.
set -u
here=$(cd "$(dirname "$0")" && pwd)
parser="$here/../mk/model_params.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

passed=0 failed=0
for log in "$here"/cases/model_params/*.log; do
  name=$(basename "$log" .log)
  expect=$(sed -n '1s/^# expect: *//p' "$log")
  "$parser" "$log" > "$work/out" 2> "$work/err"
  code=$?

  case "$expect" in
    "")
      echo "FAIL $name: no expect line"; failed=$((failed + 1)) ;;
    error\ *)
      text=${expect#error }
      if [ "$code" -ne 0 ] && grep -qF "$text" "$work/err"; then
        echo "pass $name: refused"; passed=$((passed + 1))
      else
        echo "FAIL $name: expected a refusal holding '$text' (exit $code)"
        sed 's/^/  /' "$work/err"; failed=$((failed + 1))
      fi ;;
    *)
      if [ "$code" -eq 0 ] && diff -u "$here/cases/model_params/$expect" "$work/out" > "$work/diff"; then
        echo "pass $name: $(wc -l < "$work/out") parameters"; passed=$((passed + 1))
      else
        echo "FAIL $name: exit $code"
        cat "$work/err" "$work/diff" | sed 's/^/  /'; failed=$((failed + 1))
      fi ;;
  esac
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
