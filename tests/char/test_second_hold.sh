#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# D rising 3 ps after the table's hold raises no ERR, 3 ps before it does (Q holding)
holds "3 ps after: ERR peak $figure(hold_after) V" {$figure(hold_after) < 0.9}
holds "3 ps before: ERR peak $figure(hold_before) V" {$figure(hold_before) > 0.9}
exit [expr {$failures != 0}]
TCL
