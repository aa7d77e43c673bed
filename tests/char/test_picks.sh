#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
source char/errflop.tcl

# WORST AND MEAN
near "greatest, larger first" [measure::greatest {0.7 0.5}] 0.7
near "greatest, larger last" [measure::greatest {0.5 0.7}] 0.7
near "least, smaller first" [measure::least {-0.2 0.3}] -0.2
near "least, smaller last" [measure::least {0.3 -0.2}] -0.2
near "mean" [measure::mean {1.0 2.0 6.0}] 3.0
fails "greatest of nothing" {measure::greatest {}} {no values}
fails "mean of nothing" {measure::mean {}} {no values}

# t_close over the two histories, entry by entry
set table [errflop::greatest_table {{1 5} {3 2}} {{4 2} {3 7}}]
near "table (0,0) from the second" [lindex $table 0 0] 4
near "table (0,1) from the first" [lindex $table 0 1] 5
near "table (1,1) from the second" [lindex $table 1 1] 7
finish
TCL
