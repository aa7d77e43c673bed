#!/usr/bin/env bash
# flow/antenna.tcl on a made-up cell: the areas summed by hand, a case just
# past and just inside the 1% bound, areas on the wrong pin, and bad input.
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/flow
failures=0
run() {
  local name=$1 want=$2 pattern=$3 lef=$4 netlist=$5
  output=$(tclsh flow/antenna.tcl almon__probe_1 "$cases/$lef" "$cases/$netlist" 2>&1)
  status=$?
  echo "== $name (exit $status)"
  echo "$output" | grep -v '^ok'
  (( status == want )) || { echo "FAIL $name: exit $status, expected $want"; failures=$((failures + 1)); }
  [[ -z $pattern ]] || grep -q -- "$pattern" <<<"$output" || { echo "FAIL $name: no line matching '$pattern'"; failures=$((failures + 1)); }
}

# A: 0.42 x 0.15 + 1 x 0.25; Y: drains 0.2 + 0.3 and one gate 0.42 x 0.15
run sample 0 "^ok   A    ANTENNAGATEAREA: LEF 0.313000, extracted 0.313000" antenna.lef antenna.spice
run sample_y 0 "^ok   Y    ANTENNADIFFAREA: LEF 0.500000, extracted 0.500000" antenna.lef antenna.spice
run within 0 "" antenna_gate_within.lef antenna.spice
run past 1 "^FAIL A    ANTENNAGATEAREA: LEF 0.316200" antenna_gate_past.lef antenna.spice
run swapped 1 "^FAIL Y    ANTENNADIFFAREA" antenna_swapped.lef antenna.spice
run no_diff 1 "pin Y has no single ANTENNADIFFAREA" antenna_no_diff.lef antenna.spice
run garbled 1 "is not key=number" antenna.lef antenna_garbled.spice
run no_device 1 "^FAIL Y    ANTENNAGATEAREA" antenna.lef antenna_no_device.spice
run no_cell 1 "has no device in almon__probe_1" antenna.lef antenna_no_cell.spice
run no_file 1 "no file" antenna.lef antenna_none.spice
(( failures == 0 ))
