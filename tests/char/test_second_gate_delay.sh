#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh gate) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# A to X with B, C and D low, at the second slew and third load
within "A to X rise" $figure(rise) [expr {$figure(stated_rise) * 1e-9}] 0.03 2e-12
within "A to X fall" $figure(fall) [expr {$figure(stated_fall) * 1e-9}] 0.03 2e-12
exit [expr {$failures != 0}]
TCL
