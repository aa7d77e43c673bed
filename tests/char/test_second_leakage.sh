#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# !CLK&D&!Q at gmin 1e-15, a DC operating point of its own (W against nW)
within "leakage" $figure(leakage) [expr {$figure(stated_leakage) * 1e-9}] 0.05 0
exit [expr {$failures != 0}]
TCL
