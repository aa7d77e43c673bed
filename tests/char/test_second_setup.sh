#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# D rising 2 ps before the table's setup keeps within the 10% push-out, 3 ps after it does not
set limit [expr {1.1 * $figure(setup_reference)}]
holds "2 ps early: [format %.1f [expr {$figure(setup_early) * 1e12}]] ps within [format %.1f [expr {$limit * 1e12}]] ps" {$figure(setup_early) <= $limit + 0.5e-12}
holds "3 ps late: [format %.1f [expr {$figure(setup_late) * 1e12}]] ps past [format %.1f [expr {$limit * 1e12}]] ps" {$figure(setup_late) > $limit}
exit [expr {$failures != 0}]
TCL
