#!/usr/bin/env bash
# Hold buffers in front of almon flops, counted from a netlist graph.
set -u
cd "$(dirname "$0")/../.."
failures=0
cases=tests/cases/block

output=$(tclsh block/window_cost.tcl $cases/graph_sample.txt 2>&1)
echo "$output"
# hold1 and hold2 chain into a D pin, hold6 feeds one, holdover is no resizer
# name, hold3 ends on a kit flop and hold4 on a clock pin; fill and tap are
# left out of the cell area.
want="$cases/graph_sample.txt cell_area_um2 291.53 holds 6 hold_area_um2 41.29 almon_holds 4 almon_hold_area_um2 27.53"
[[ $output == "$want" ]] || { echo "FAIL sample: expected '$want'"; failures=$((failures + 1)); }

for name in garbled negative empty loop unknown none; do
  output=$(tclsh block/window_cost.tcl $cases/graph_$name.txt 2>&1)
  status=$?
  echo "$name: $output"
  (( status == 1 )) && [[ $output == window_cost:* ]] || { echo "FAIL $name: exit $status"; failures=$((failures + 1)); }
done
(( failures == 0 ))
