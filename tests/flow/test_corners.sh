#!/usr/bin/env bash
# The flow takes its corners from char/corners.tcl, which must agree with the limits.
set -u
cd "$(dirname "$0")/../.."
failures=0
refuse() {
  local name=$1 pattern=$2; shift 2
  output=$("$@" 2>&1 </dev/null)
  status=$?
  echo "$name: $(tail -n 1 <<<"$output")"
  (( status != 0 )) || { echo "FAIL $name: exit 0"; failures=$((failures + 1)); }
  grep -q -- "$pattern" <<<"$output" || { echo "FAIL $name: no line matching '$pattern'"; failures=$((failures + 1)); }
}

# LIMITS
tclsh tests/flow/corners.tcl signoff/almon.limits.toml || failures=$((failures + 1))

for case in temp no_vdd two other process garbled; do
  refuse "$case" "^FAIL " tclsh tests/flow/corners.tcl tests/cases/flow/corners_$case.toml
done
refuse missing "^FAIL no limits file" tclsh tests/flow/corners.tcl tests/cases/flow/corners_none.toml

# MAKE
refuse sim_corner 'CORNER "tt_999C_1v80" is not one of tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95' \
  make -n sim CORNER=tt_999C_1v80
refuse lib_corner 'CORNER "nokit" is not one of' make -n sim CORNER="tt_025C_1v80 nokit"
refuse sim_bench 'no testbench benches/tb_nosuch.spice' make -n sim BENCH=nosuch
refuse corner_name "is not one of" tclsh char/corners.tcl tt_999C_1v80
(( failures == 0 ))
