#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# CLK to ERR for D falling at t_close - m with Q held, and CLK to Q, at the first slew and load
within "CLK to ERR rise" $figure(err_rise) [expr {$figure(stated_err_rise) * 1e-9}] 0.03 3e-12
within "CLK to Q rise" $figure(q_rise) [expr {$figure(stated_q_rise) * 1e-9}] 0.03 3e-12
exit [expr {$failures != 0}]
TCL
