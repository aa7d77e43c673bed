#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char/shift
rm -rf "$work"; mkdir -p "$work"
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
source char/errflop.tcl
source char/cells/almon__shadowff_1.tcl
set vdd 1.8
set runFolder [file normalize build/tests/char/shift]
set handle [open $runFolder/owner w]
puts $handle [pid]
close $handle

# The transient is replaced by one that records its sources and returns flat
# waves on the run's own time scale.
proc errflop::use_state {name} {}
proc spice::transient {sources loads stop probes path options} {
    set ::sources $sources
    set ::stop $stop
    set times [list 0.0 [expr {0.5 * $stop}] $stop]
    return [list $times {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0}]
}

# EDGES BEFORE THE RUN
set waves [errflop::run q0 {0 {100e-12 0.01e-9}} {1 {-50e-12 0.01e-9}} {1e-15 1e-15} 1e-9]
set first [lindex [dict get $sources vd] 2]
near "early D edge starts 20 ps into the run" $first 20e-12 1e-6
near "stop moved with the edges" $stop [expr {1e-9 + 20e-12 + 50e-12 + 0.5 * 0.01e-9 / 0.6}] 1e-6
near "times given back on the caller's scale" [lindex [dict get $waves time] end] 1e-9 1e-6
set waves [errflop::run q0 {0 {100e-12 0.01e-9}} {1 {200e-12 0.01e-9}} {1e-15 1e-15} 1e-9]
near "a run with no edge before time 0 is not moved" $stop 1e-9
set half [expr {0.5 * 0.01e-9 / 0.6}]
set waves [errflop::run q0 {0 {100e-12 0.01e-9}} [list 1 [list [expr {1e-12 + $half}] 0.01e-9]] {1e-15 1e-15} 1e-9]
near "D edge starting 1 ps after time 0 is not moved" $stop 1e-9
set waves [errflop::run q0 {0 {100e-12 0.01e-9}} [list 1 [list [expr {-1e-12 + $half}] 0.01e-9]] {1e-15 1e-15} 1e-9]
near "D edge starting 1 ps before time 0 moves the run 21 ps" $stop [expr {1e-9 + 21e-12}] 1e-6
near "and then starts 20 ps into the run" [lindex [dict get $sources vd] 2] 20e-12 1e-6
fails "edges out of order" {errflop::wave 0 {2e-10 1e-11 1e-10 1e-11} 1.8} {comes before}

# OWNER
set handle [open $runFolder/owner w]
puts $handle 1
close $handle
fails "another process owns the folder" {errflop::run q0 {0 {100e-12 0.01e-9}} {1 {200e-12 0.01e-9}} {1e-15 1e-15} 1e-9} {took over}
file delete $runFolder/owner
fails "owner file gone" {errflop::run q0 {0 {100e-12 0.01e-9}} {1 {200e-12 0.01e-9}} {1e-15 1e-15} 1e-9} {lost its owner}

# PULSE PROBES
near "no CLK pulse, no pass" [errflop::high_probe rise hold 0.01e-9 1e-10 -5e-11] 0
near "no CLK low phase, no pass" [errflop::low_probe rise 0.01e-9 0.0] 0
finish
TCL
