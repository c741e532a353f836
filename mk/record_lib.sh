# ==============================================================================
# record_lib.sh  shared steps of the record scripts
# ==============================================================================
# Sourced by mk/model_records.sh, mk/settle_mismatch.sh and mk/crossings.sh,
# which set out and doc and define fail.

# ---- Commit of the sources ---------------------------------------------------
# The record itself is left out, so a rerun on a clean tree stays clean.
record_commit() {
  commit=$(git rev-parse --short HEAD) || fail "not in a git work tree"
  if [ -n "$(git status --porcelain -- . ":(exclude)$doc")" ]; then
    commit="$commit + changes"
  fi
}

# ---- One bench, timed --------------------------------------------------------
# Sets bench (the command, for the record), bench_code and bench_s.
record_bench() {
  local name=$1
  shift
  bench="$*"
  echo "$name: $bench"
  local start=$SECONDS
  $bench > "$out/sim.log" 2>&1
  bench_code=$?
  bench_s=$((SECONDS - start))
}

# ---- reStructuredText ----------------------------------------------------------
title() { echo "$1"; printf '%*s\n' ${#1} '' | tr ' ' "$2"; echo; }
# A tilde is a space that fmt must not break.
para() { echo "$*" | fmt -w 78 | tr '~' ' '; echo; }
duration() { echo "$(($1 / 60)) min $(($1 % 60)) s"; }
table_row() {
  local first=1 cell
  for cell in "$@"; do
    if [ $first = 1 ]; then echo "   * - $cell"; first=0; else echo "     - $cell"; fi
  done
}
