#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# Q rise from CLK at the first slew and load: supply charge times VDD less half CV2
within "Q rise energy" $figure(energy_q_rise) [expr {$figure(stated_energy_q_rise) * 1e-12}] 0.10 1e-16
exit [expr {$failures != 0}]
TCL
