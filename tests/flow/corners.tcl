# Compares char/corners.tcl with the [[corner]] tables of a limits file.
# Usage: tclsh tests/flow/corners.tcl LIMITS
source [file join [file dirname [info script]] .. .. char corners.tcl]

proc fail {message} {
    puts "FAIL $message"
    exit 1
}

lassign $argv path
if {![file readable $path]} { fail "no limits file $path" }
set handle [open $path]
set text [read $handle]
close $handle

# CORNER TABLES
set found {}
set current ""
set number 0
foreach line [split $text \n] {
    incr number
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line eq ""} continue
    if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
        if {$current ne ""} { lappend found $current }
        set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
        continue
    }
    if {$current eq ""} continue
    if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} { fail "$path:$number: '$line' is not key = value" }
    dict set current $key [string trim $value {"}]
}
if {$current ne ""} { lappend found $current }
if {[llength $found] == 0} { fail "$path has no \[\[corner\]\] table" }

# AGREEMENT
set names {}
foreach table $found {
    foreach key {name process temp vdd} {
        if {![dict exists $table $key]} { fail "$path:[dict get $table line]: corner has no $key" }
    }
    set name [dict get $table name]
    lappend names $name
    if {![dict exists $corners $name]} { fail "$path names corner $name, char/corners.tcl does not" }
    set ours [dict get $corners $name]
    if {[dict get $table process] ne [dict get $ours process]} {
        fail "$name: process [dict get $table process] in $path, [dict get $ours process] in char/corners.tcl"
    }
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $table $key]] || [dict get $table $key] != [dict get $ours $key]} {
            fail "$name: $key [dict get $table $key] in $path, [dict get $ours $key] in char/corners.tcl"
        }
    }
}
foreach name [dict keys $corners] {
    if {$name ni $names} { fail "char/corners.tcl has $name, $path does not" }
}
puts "ok: [llength $names] corners agree: [join $names]"
