#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
figures=$(bash tests/char/second_opinion.sh) || exit 1
tclsh /dev/stdin "$figures" <<'TCL'
source tests/char/check.tcl
# CLK to ERR for a late D at t_close - m with Q held, at the first slew and
# load: the table holds the slower of a rising D (Q at 0) and a falling D (Q at 1)
within "CLK to ERR rise, slower D edge" [expr {max($figure(err_rise), $figure(err_rise_fall))}] [expr {$figure(stated_err_rise) * 1e-9}] 0.03 3e-12
# Q rise is stated for the slower of the error-free cycle and the one after an error
holds "ERR high before the edge after an error: $figure(err_start) V" {$figure(err_start) > 0.9}
within "CLK to Q rise, slower start" [expr {max($figure(q_rise), $figure(q_rise_after))}] [expr {$figure(stated_q_rise) * 1e-9}] 0.03 3e-12
exit [expr {$failures != 0}]
TCL
