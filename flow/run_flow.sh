#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh  controller through OpenROAD-flow-scripts, timed per corner
# ---------------------------------------------------------------------------

set -euo pipefail
: "${FLOW_HOME:?must point at the flow folder of OpenROAD-flow-scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=$root/build/flow
work=$run_dir/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/controller/base
logs=$work/logs/ihp-sg13g2/controller/base
reports=$work/reports/ihp-sg13g2/controller/base
cores=2

# ---------------------------------------------------------------------------
# Stock flow, from scratch
# ---------------------------------------------------------------------------

# Old results are removed first, so a failed step can never leave a stale
# 6_final.odb to be timed.
rm -rf "$work" "$run_dir"/sta_*
mkdir -p "$work"

start=$(date +%s.%N)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$cores finish > "$run_dir/flow.log" 2>&1; then
    tail -n 40 "$run_dir/flow.log" >&2
    echo "run_flow.sh: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi
finish=$(date +%s.%N)

# ---------------------------------------------------------------------------
# Sign-off timing, one corner at a time
# ---------------------------------------------------------------------------

# Each corner is loaded alone. Its RC is scaled 11% towards it.
declare -A libraries=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A rc_scales=([slow]=1.11 [fast]=0.89)

for corner in slow fast; do
    if ! FLOW_ODB=$results/6_final.odb \
         FLOW_LIB=${libraries[$corner]} \
         FLOW_SDC=$root/flow/constraint.sdc \
         FLOW_RCX=$platform/rcx_patterns.rules \
         FLOW_RC_SCALE=${rc_scales[$corner]} \
         FLOW_SPEF=$run_dir/sta_$corner.spef \
         FLOW_REPORT=$run_dir/sta_$corner.rpt \
         openroad -no_init -exit -threads $cores "$root/flow/corner_sta.tcl" \
             > "$run_dir/sta_$corner.log" 2>&1; then
        tail -n 20 "$run_dir/sta_$corner.log" >&2
        echo "run_flow.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 "$root/scripts/flow_report.py" \
    --route-metrics "$logs/5_2_route.json" \
    --route-drc "$reports/5_route_drc.rpt" \
    --final-metrics "$logs/6_report.json" \
    --sta slow="$run_dir/sta_slow.rpt" \
    --sta fast="$run_dir/sta_fast.rpt" \
    --flow-seconds "$(awk "BEGIN { print $finish - $start }")"
