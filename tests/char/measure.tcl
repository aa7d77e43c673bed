# Cases for char/measure.tcl and char/spice.tcl, run by the test_*.sh beside it.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char measure.tcl]
source [file join $root char spice.tcl]
set cases [file join $root tests cases char]
set failures 0

proc near {name got want {tolerance 1e-9}} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance * max(1.0, abs($want))} {
        puts "FAIL $name: $got, expected $want"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}

proc check {name got want} {
    if {$got ne $want} {
        puts "FAIL $name: got $got, want $want"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}

proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: no error, gave '$message'"
        incr ::failures
    } elseif {![regexp -- $pattern $message]} {
        puts "FAIL $name: error '$message' does not match '$pattern'"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}

proc finish {} {
    puts "$::failures failed"
    exit [expr {$::failures != 0}]
}
