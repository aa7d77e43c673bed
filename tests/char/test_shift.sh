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
fails "edges out of order" {spice::wave 0 {2e-10 1e-11 1e-10 1e-11} 1.8} {comes before}
# Edges apart reach the rail; a pulse shorter than its ramps (0.5 ns high,
# 1 ns ramps) adds them and peaks at half of VDD.
set apart [spice::wave 0 {1e-9 0.12e-9 2e-9 0.12e-9} 1.8]
near "apart: top of the pulse" [lindex $apart 5] 1.8
near "apart: end of the rise" [lindex $apart 4] 1.1e-9 1e-6
set short [spice::wave 0 {1e-9 0.6e-9 1.5e-9 0.6e-9} 1.8]
near "short pulse: peak" [measure::greatest [lmap {t v} $short {set v}]] 0.9 1e-6
near "short pulse: back at 0" [lindex $short end] 0
fails "edge before the run" {spice::wave 0 {0.05e-9 0.12e-9} 1.8} {starts before the run}

# OWNER
set handle [open $runFolder/owner w]
puts $handle 1
close $handle
fails "another process owns the folder" {errflop::run q0 {0 {100e-12 0.01e-9}} {1 {200e-12 0.01e-9}} {1e-15 1e-15} 1e-9} {took over}
file delete $runFolder/owner
fails "owner file gone" {errflop::run q0 {0 {100e-12 0.01e-9}} {1 {200e-12 0.01e-9}} {1e-15 1e-15} 1e-9} {lost its owner}

# PULSE PROBES
near "no CLK pulse, no pass" [errflop::high_probe rise hold 0.01e-9 1e-10 -5e-11] 0
near "no CLK low phase, no pass" [errflop::low_probe rise hold 0.01e-9 -175e-12 0.0] 0

# LOW PHASE STIMULUS
# Edge centres of a source's points: one edge gives two break points.
proc centres {points} {
    set times {}
    foreach {time level} [lrange $points 2 end-2] { lappend times $time }
    set result {}
    foreach {start end} $times { lappend result [expr {0.5 * ($start + $end)}] }
    return $result
}
proc errflop::use_state {name} { set ::started $name }
set handle [open $runFolder/owner w]
puts $handle [pid]
close $handle
set corner {window 0.5e-9 tail 0.3e-9}
# Q's settled delay, which the low-phase probe would otherwise simulate
dict set errflop::references "rise 0.01e-9" 300e-12
dict set errflop::references "fall 0.01e-9" 300e-12
set ramp [expr {0.01e-9 / 0.6}]
set base [expr {20e-12 + 0.5 * $ramp + 2 * 0.5e-9 + $ramp + 0.2e-9}]
# CLK fall, CLK rise and the D edge of one low-phase run
proc low_edges {width} {
    errflop::low_probe rise hold 0.01e-9 -175e-12 $width
    lassign [centres [dict get $::sources vclk]] first fall rise
    return [list $fall $rise [lindex [centres [dict get $::sources vd]] 0]]
}
lassign [low_edges 300e-12] fall rise data
near "low phase of 300 ps" [expr {$rise - $fall}] 300e-12 1e-6
near "D 175 ps before the edge" [expr {$data - $rise}] -175e-12 1e-6
near "CLK falls at the base time" $fall $base 1e-6
check "hold history of a rising D starts from q0" $started q0
lassign [low_edges 100e-12] fall rise data
near "low phase of 100 ps" [expr {$rise - $fall}] 100e-12 1e-6
near "D still 175 ps before the edge" [expr {$data - $rise}] -175e-12 1e-6
near "D in the high phase at the base time" $data $base 1e-6
errflop::low_probe fall switch 0.01e-9 -175e-12 300e-12
check "switch history of a falling D starts from q0" $started q0
check "falling D starts high" [lindex [dict get $sources vd] 1] 1.8
finish
TCL
