#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
proc above {limit x} { return [expr {$x >= $limit}] }

# BISECTION
foreach guess {0.0 37.0 37.3 80.0 -200.0} {
    lassign [measure::boundary {above 37.3} $guess 4.0 1.0] found used
    if {$found < 37.3 || $found > 38.3} {
        puts "FAIL boundary from $guess: $found"
        incr failures
    } else {
        puts "ok   boundary from $guess: $found in $used probes"
    }
}
lassign [measure::boundary {above 37.3} 37.0 2.0 1.0] found used
if {$used > 3} { puts "FAIL a close guess took $used probes"; incr failures } else { puts "ok   close guess, $used probes" }
lassign [measure::boundary {above 10.0} 10.0 4.0 1.0] found
near "limit exactly at the guess" $found 10.0
lassign [measure::boundary {above 10.0} 9.0 1.0 1.0] found
near "limit one step past the guess" $found 10.0
fails "probe limit" {measure::boundary {above 1e6} 0.0 1.0 1.0 5} {within 5 probes}
lassign [measure::boundary {above 0.5} 30.0 16.0 1.0 40 {0 100}] found
if {$found < 0.5 || $found > 1.5} { puts "FAIL boundary near the span's low end: $found"; incr failures } else { puts "ok   boundary near the span's low end" }
fails "runs away past the span" {measure::boundary {above 1e6} 0.0 1.0 1.0 40 {-10 10}} {still fails at 10}
fails "passes all through the span" {measure::boundary {above -1e6} 0.0 1.0 1.0 40 {-10 10}} {still passes at -10}
fails "guess outside the span" {measure::boundary {above 1.0} 20.0 1.0 1.0 40 {-10 10}} {outside}
proc garbled {x} { return maybe }
fails "probe gives no decision" {measure::boundary garbled 0.0 1.0 1.0} {not 0 or 1}
proc broken {x} { error "ngspice: timestep too small" }
fails "probe run fails" {measure::boundary broken 0.0 1.0 1.0} {timestep too small}
finish
TCL
