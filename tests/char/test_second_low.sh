#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# Q after CLK low for the table's minimum, D settled in the high phase before
set limit [expr {1.1 * $figure(q_rise)}]
holds "CLK to Q $figure(pulse_low_q) s after the stated low phase, limit $limit s" {$figure(pulse_low_q) <= $limit}
exit [expr {$failures != 0}]
TCL
