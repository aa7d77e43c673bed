#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# Late D with CLK high for the table's minimum raises ERR, with 0.7 of it not
holds "full width: ERR $figure(pulse_full) V" {$figure(pulse_full) > 0.9}
holds "0.7 of it: ERR $figure(pulse_short) V" {$figure(pulse_short) < 0.9}
exit [expr {$failures != 0}]
TCL
