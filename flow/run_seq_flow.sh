#!/bin/sh
# ============================================================================
# run_seq_flow.sh  tp_seq through the stock OpenROAD flow, with figures
# ============================================================================
# Prints route_violations, setup_slack_ns and hold_slack_ns, the worst of the
# slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, each timed in
# its own session on the routed layout.

set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/seq_flow
results=$work/results/sky130hd/tp_seq/base
logs=$work/logs/sky130hd/tp_seq/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# ---- Stock flow -------------------------------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/tp_seq_config.mk" \
        SEQ_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log"
    echo "stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# ---- Timing, one corner a session ------------------------------------------------
for corner in ss_100C_1v60 ff_n40C_1v95; do
    SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
    SEQ_SDC=$root/flow/tp_seq.sdc SEQ_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib \
        openroad -exit -no_init -no_splash "$root/flow/tp_seq_sta.tcl" \
        > "$work/sta_$corner.log" 2>&1
done

# ---- Figures ---------------------------------------------------------------------
python3 - "$logs" "$work" <<'PY'
import json, re, sys
logs, work = sys.argv[1], sys.argv[2]
route = json.load(open(f"{logs}/5_2_route.json"))
violations = (route["detailedroute__route__drc_errors"]
              + route.get("detailedroute__antenna__violating__nets", 0))
setup, hold = [], []
for corner in ("ss_100C_1v60", "ff_n40C_1v95"):
    text = open(f"{work}/sta_{corner}.log").read()
    setup.append(float(re.search(r"^setup_slack = (\S+)", text, re.M).group(1)))
    hold.append(float(re.search(r"^hold_slack = (\S+)", text, re.M).group(1)))
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {min(setup):.3f}")
print(f"hold_slack_ns = {min(hold):.3f}")
PY
