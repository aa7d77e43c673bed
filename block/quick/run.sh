#!/bin/bash
# Places and detail-routes eight almon__shadowff_1 wired to kit cells with
# OpenROAD-flow-scripts on sky130hd. It passes only when detailed routing
# ends with no violation and the finished block passes the sign-off's
# routed check. Views default to build/; the run is under build/quick/.
cd "$(dirname "$0")/../.."
root=$PWD
flow=${FLOW_HOME:-/opt/orfs/flow}
export QUICK_DIR=$root/block/quick
export ALMON_LEF=${ALMON_LEF:-$root/build/lef/almon__shadowff_1.lef}
export ALMON_LIB=${ALMON_LIB:-$root/build/lib/almon__tt_025C_1v80.lib}
export ALMON_GDS=${ALMON_GDS:-$root/build/gds/almon__shadowff_1.gds}
for view in "$ALMON_LEF" "$ALMON_LIB" "$ALMON_GDS"; do
    [ -s "$view" ] || { echo "quick: no $view"; exit 1; }
done
[ -f "$flow/Makefile" ] || { echo "quick: no OpenROAD-flow-scripts at $flow"; exit 1; }

work=$root/build/quick
rm -rf "$work"
mkdir -p "$work"
timeout 1800 make -C "$flow" DESIGN_CONFIG="$QUICK_DIR/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=2 finish </dev/null >"$work/flow.log" 2>&1
status=$?
log=$work/logs/sky130hd/quick/base/5_2_route.log
if [ $status -ne 0 ]; then
    echo "quick: the flow failed (exit $status), see $work/flow.log"
    tail -5 "$work/flow.log"
    exit 1
fi

# The last count that detailed routing prints is the final one.
count=$(grep -o 'Number of violations = [0-9]*' "$log" 2>/dev/null | tail -1 | grep -o '[0-9]*$')
if [ -z "$count" ]; then
    echo "quick: $log gives no violation count"
    exit 1
fi
echo "quick: detailed routing ended with $count violations"
[ "$count" -eq 0 ] || exit 1

# ROUTED CHECK
results=$work/results/sky130hd/quick/base
grep -o 'almon__shadowff_1 + PLACED ( [0-9]* [0-9]* ) [A-Z]*' "$results/6_final.def" |
    awk '{count[$NF]++} END {for (flip in count) print "quick: " count[flip] " cells placed " flip}'
printf 'include = "signoff/almon.toml"\n\n[routed]\nodb = "%s"\ngds = "%s"\n' \
    "$results/6_final.odb" "$results/6_final.gds" >"$work/almon_routed.toml"
timeout 1800 signoff run "$work/almon_routed.toml" -j 2 --only routed --out "$work/signoff" </dev/null >"$work/routed.log" 2>&1
grep -E '^(PASS|FAIL|OPEN)|^ +(fail|note)' "$work/routed.log"
grep -q '^PASS  routed' "$work/routed.log"
