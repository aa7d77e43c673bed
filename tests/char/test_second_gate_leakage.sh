#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh gate) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# Mean over the sixteen input states, and all inputs low, at gmin 1e-15 (W against nW)
within "leakage, mean" $figure(leakage) [expr {$figure(stated_leakage) * 1e-9}] 0.05 0
within "leakage, all low" $figure(leakage_low) [expr {$figure(stated_leakage_low) * 1e-9}] 0.05 0
exit [expr {$failures != 0}]
TCL
