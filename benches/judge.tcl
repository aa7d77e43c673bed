#!/usr/bin/env tclsh
# usage: judge.tcl LOG FIGURE>=BOUND|FIGURE<=BOUND ...

proc fail {message} {
    puts stderr "judge: $message"
    exit 1
}

if {[llength $argv] < 2} { fail "usage: judge.tcl LOG FIGURE>=BOUND ..." }
set log [lindex $argv 0]
if {![file readable $log]} { fail "$log: no such log" }
set handle [open $log]
set text [read $handle]
close $handle

# FIGURES
# ngspice prints "name = value"; a figure printed twice must agree.
array set figure {}
foreach line [split $text \n] {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} continue
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$log: $name has no number ($value)"
    }
    if {[info exists figure($name)] && $figure($name) != $value} {
        fail "$log: $name printed as $figure($name) and $value"
    }
    set figure($name) $value
}

# BOUNDS
set failures 0
foreach bound [lrange $argv 1 end] {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)(>=|<=)(\S+)$} $bound -> name sense limit]
            || ![string is double -strict $limit]} {
        fail "bound $bound is not FIGURE>=NUMBER or FIGURE<=NUMBER"
    }
    if {![info exists figure($name)]} { fail "$log: no figure $name" }
    set value $figure($name)
    set ok [expr {$sense eq ">=" ? $value >= $limit : $value <= $limit}]
    puts [format "%-4s %s = %s (%s %s)" [expr {$ok ? "ok" : "FAIL"}] $name $value $sense $limit]
    if {!$ok} { incr failures }
}
exit [expr {$failures > 0}]
