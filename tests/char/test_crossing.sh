#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
set times {0 1 2 3 4}
set ramp {0 0.5 1.0 0.5 0}

# LEVELS
near "rise at half" [measure::crossing $times $ramp 0.25 rise] 0.5
near "fall at half" [measure::crossing $times $ramp 0.25 fall] 3.5
near "rise just under the top" [measure::crossing $times $ramp 0.999 rise] 1.998 1e-6
fails "level just past the top" {measure::crossing $times $ramp 1.001 rise} {no rising crossing}
fails "fall never reached" {measure::crossing $times {1 1 1 1 1} 0.5 fall} {no falling crossing}
near "second rise after from" [measure::crossing {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5 rise 1.6] 2.5
fails "edge name" {measure::crossing $times $ramp 0.5 up} {rise or fall}
fails "lengths differ" {measure::crossing $times {0 1} 0.5 rise} {times}

# DELAY AND SLEW
set input {0 0 1 1 1 1}
set output {0 0 0 0.2 0.8 1}
lassign [measure::arc {0 1 2 3 4 5} $input rise $output rise 1.0 0] delay slew
near "delay from 50% to 50%" $delay [expr {3.5 - 1.5}]
near "slew 20% to 80%" $slew 1.0
lassign [measure::arc {0 1 2 3 4 5} $input rise {1 1 1 0.8 0.2 0} fall 1.0 0] delay slew
near "falling output delay" $delay 2.0
near "falling output slew" $slew 1.0
fails "output never moves" {measure::arc {0 1 2 3 4 5} $input rise {0 0 0 0 0 0} rise 1.0 0} {no rising crossing}
finish
TCL
