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

# TABLES, read along a line through the two entries around a point
near "interpolate inside" [measure::interpolate {1 2 4} {10 20 0} 3] 10
near "interpolate below the first" [measure::interpolate {1 2 4} {10 20 0} 0.5] 5
near "interpolate past the last" [measure::interpolate {1 2 4} {10 20 0} 5] -10
near "interpolate at an entry" [measure::interpolate {1 2 4} {10 20 0} 2] 20
fails "interpolate one entry" {measure::interpolate {1} {10} 1} {no table}
fails "interpolate unequal lists" {measure::interpolate {1 2} {10} 1} {no table}

# FINITE NUMBERS
near "finite at the bound" [measure::finite -1e30] 1
near "finite just past the bound" [measure::finite 1.0001e30] 0
near "nan" [measure::finite nan] 0
near "inf" [measure::finite -Inf] 0
near "garbled" [measure::finite 0.4e-9x] 0
near "empty" [measure::finite {}] 0
fails "after an error past the bound" {errflop::slower {418e-12 67e-12 174e-15 1.5e-9} {1e31 72e-12}} {not a delay}

# t_close over the two histories, entry by entry, less the resolution
set table [errflop::flagged_table {{1 5} {3 2}} {{4 2} {3 7}} 0.5]
near "table (0,0) from the first" [lindex $table 0 0] 0.5
near "table (0,1) from the second" [lindex $table 0 1] 1.5
near "table (1,0) equal" [lindex $table 1 0] 2.5
near "table (1,1) from the first" [lindex $table 1 1] 1.5
fails "table entry garbled" {errflop::flagged_table {{1 x}} {{4 2}} 0.5} {}

# Q arc over the error-free state and the cycle after an error
set clean {418e-12 67e-12 174e-15 1.5e-9}
set after [errflop::slower $clean {471e-12 72e-12}]
near "after an error slower: delay" [lindex $after 0] 471e-12
near "after an error slower: transition" [lindex $after 1] 72e-12
near "after an error slower: charge kept" [lindex $after 2] 174e-15
near "after an error slower: interval kept" [lindex $after 3] 1.5e-9
set kept [errflop::slower $clean {401e-12 80e-12}]
near "after an error faster: delay" [lindex $kept 0] 418e-12
near "after an error faster: transition" [lindex $kept 1] 67e-12
near "after an error faster: charge" [lindex $kept 2] 174e-15
fails "after an error garbled" {errflop::slower $clean {nan 72e-12}} {not a delay}
fails "after an error missing" {errflop::slower $clean {}} {not a point}
fails "error-free point garbled" {errflop::slower {418e-12 67e-12} {471e-12 72e-12}} {not a point}

# ERR rise over a late rising and a late falling D, in both orders
set rising {1114e-12 122e-12 150e-15 1.5e-9}
set falling {1252e-12 123e-12 160e-15 1.5e-9}
near "ERR rise, falling D later: delay" [lindex [errflop::later $rising $falling] 0] 1252e-12
near "ERR rise, falling D later: charge" [lindex [errflop::later $rising $falling] 2] 160e-15
near "ERR rise, rising D later: delay" [lindex [errflop::later $falling $rising] 0] 1252e-12
near "ERR rise, equal: first kept" [lindex [errflop::later $rising [lreplace $falling 0 0 1114e-12]] 2] 150e-15
fails "ERR rise garbled" {errflop::later $rising {nan 1e-10 1e-13 1e-9}} {not a point}
fails "ERR rise missing" {errflop::later $rising {}} {not a point}
finish
TCL
