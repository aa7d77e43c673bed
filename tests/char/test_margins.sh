#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl

# Probes with a margin: fails below limit, margin zero at limit + offset,
# slope 0.02 per unit and flat at +-flat.
proc margin {limit offset flat x} {
    return [list [expr {$x >= $limit}] [expr {$flat * tanh(0.02 * ($x - $limit - $offset) / $flat)}]]
}
proc above {limit x} { return [expr {$x >= $limit}] }
proc inside {name found limit} {
    if {$found < $limit || $found > $limit + 1.0} {
        puts "FAIL $name: $found for a limit of $limit"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}

# MARGIN SEARCH
# A margin flat beyond one unit of its zero tells little more than the 0 or
# 1, and may cost a quarter more probes than bisection.
foreach {offset flat allowed} {0 1e9 1.0 0 0.5 1.0 0.6 0.5 1.0 -0.6 0.5 1.0 3.0 0.5 1.0 0 0.02 1.25} {
    set total 0
    set plain 0
    foreach guess {-40.0 0.0 36.0 37.0 39.0 80.0 120.0} {
        lassign [measure::boundary [list margin 37.3 $offset $flat] $guess 4.0 1.0] found used
        inside "margin zero $offset off, flat at $flat, from $guess" $found 37.3
        lassign [measure::boundary [list above 37.3] $guess 4.0 1.0] found plainUsed
        incr total $used
        incr plain $plainUsed
    }
    if {$total > $allowed * $plain} {
        puts "FAIL margins $offset off, flat at $flat took $total probes, bisection $plain"
        incr failures
    } else {
        puts "ok   $total probes against $plain"
    }
}
lassign [measure::boundary {margin 37.3 0 1e9} 0.0 4.0 1.0 40 {} 0.02 16] found used
inside "slope of an earlier search" $found 37.3
if {$used > 3} { puts "FAIL a straight margin with its slope took $used probes"; incr failures } else { puts "ok   straight margin with its slope, $used probes" }
lassign [measure::boundary {margin 37.3 0 1e9} 0.0 4.0 1.0 40 {} 50.0] found
inside "slope far too steep" $found 37.3
lassign [measure::boundary {margin 37.3 0 1e9} 0.0 4.0 1.0 40 {} -0.02] found
inside "slope of the wrong sign" $found 37.3
proc falling {limit x} { return [list [expr {$x >= $limit}] [expr {$limit - $x}]] }
lassign [measure::boundary {falling 37.3} 0.0 4.0 1.0] found
inside "margin that shrinks as x grows" $found 37.3
lassign [measure::boundary {margin 37.3 0 1e9} 37.3 4.0 1.0] found
near "margin limit exactly at the guess" $found 37.3

# A probe that passes again far below its boundary, as the high phase does.
# The earlier slope puts the first step into the lower pass region, which
# reach 1 keeps it out of.
proc twice {x} {
    set verdict [expr {($x >= 30.0 && $x <= 40.0) || $x >= 100.0}]
    return [list $verdict [expr {$x < 100.0 ? 0.9 : 0.9 + 0.001 * ($x - 100.0)}]]
}
lassign [measure::boundary twice 140.0 16.0 1.0 40 {0 200} 0.0088 1] found
inside "reach 1 keeps the upper boundary" $found 100.0
lassign [measure::boundary twice 140.0 16.0 1.0 40 {0 200} 0.0088 16] found
inside "reach 16 lands on the lower one" $found 30.0

# Span and limit
fails "margin points past the span" {measure::boundary {margin 1e6 0 1e9} 0.0 1.0 1.0 40 {-10 10} 0.02} {still fails at 10}
fails "margin probes past the limit" {measure::boundary {margin 1e6 0 1e9} 0.0 1.0 1.0 5} {within 5 probes}

# Garbled answers
proc garbled {x} { return [list 1 0.2x] }
fails "garbled margin" {measure::boundary garbled 0.0 1.0 1.0} {margin '0.2x'}
proc infinite {x} { return [list 0 -Inf] }
fails "infinite margin" {measure::boundary infinite 0.0 1.0 1.0} {margin '-Inf'}
proc three {x} { return [list 1 0.2 0.3] }
fails "three words" {measure::boundary three 0.0 1.0 1.0} {not 0 or 1 and a margin}
proc brace {x} { return "1 \{0.2" }
fails "unbalanced brace" {measure::boundary brace 0.0 1.0 1.0} {not 0 or 1 and a margin}

# STEPS
near "jump to the zero and 0.45 past" [measure::jump 50.0 0.2 40.0 0.0 {} -1 1.0 100.0] 39.55
near "jump on the given slope" [measure::jump 50.0 0.2 "" "" 0.02 -1 1.0 100.0] 39.55
near "jump just inside its cap" [measure::jump 50.0 0.2 "" "" 0.02 -1 1.0 10.5] 39.55
near "jump just past its cap" [measure::jump 50.0 0.2 "" "" 0.02 -1 1.0 10.4] 39.6
near "jump no shorter than 0.9" [measure::jump 50.0 0.001 "" "" 0.02 -1 1.0 100.0] 49.1
near "jump upwards from a failing end" [measure::jump 10.0 -0.2 "" "" 0.02 1 1.0 100.0] 20.45
near "no jump when the zero lies behind" [string length [measure::jump 50.0 -0.2 "" "" 0.02 -1 1.0 100.0]] 0
near "no jump for a flat pair" [string length [measure::jump 50.0 0.2 40.0 0.2 {} -1 1.0 100.0]] 0
near "no jump without a margin" [string length [measure::jump 50.0 "" "" "" 0.02 -1 1.0 100.0]] 0

near "estimate between the ends" [measure::estimate 10.0 -0.2 20.0 0.2] 15.0
near "estimate at the failing end" [measure::estimate 10.0 0.1 20.0 0.2] 10.0
near "estimate at the passing end" [measure::estimate 10.0 -0.2 20.0 -0.1] 20.0
near "no estimate for a margin that falls" [string length [measure::estimate 10.0 0.2 20.0 -0.2]] 0
near "no estimate without a margin" [string length [measure::estimate 10.0 "" 20.0 0.2]] 0

# The two margins nearest zero, in either order
near "nearest zero, nearest first" [measure::nearest_zero {{12.0 -0.04} {14.0 0.04} {30.0 0.3}} 10.0 20.0] 13.0
near "nearest zero, nearest last" [measure::nearest_zero {{30.0 0.3} {14.0 0.04} {12.0 -0.04}} 10.0 20.0] 13.0
near "nearest zero just inside the bracket" [measure::nearest_zero {{12.0 -0.04} {14.0 0.04}} 12.99 20.0] 13.0
near "nearest zero just outside the bracket" [string length [measure::nearest_zero {{12.0 -0.04} {14.0 0.04}} 13.01 20.0]] 0
near "nearest zero of one point" [string length [measure::nearest_zero {{12.0 -0.04}} 10.0 20.0]] 0

near "slope of the points in reach" [measure::fitted_slope {{10.0 0.0} {12.0 0.04} {30.0 5.0}} 11.0 10.0] 0.02
near "slope with a point just inside reach" [measure::fitted_slope {{10.0 0.0} {21.0 0.22}} 11.0 10.0] 0.02
near "no slope with a point just outside reach" [string length [measure::fitted_slope {{10.0 0.0} {21.1 0.22}} 11.0 10.0]] 0
near "no slope that falls" [string length [measure::fitted_slope {{10.0 0.0} {12.0 -0.04}} 11.0 10.0]] 0
finish
TCL
