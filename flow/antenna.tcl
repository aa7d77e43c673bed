# Antenna areas of each signal pin in the LEF against Magic's extraction.
# Usage: tclsh flow/antenna.tcl CELL LEF NETLIST

namespace eval antenna {
    variable share 0.01         ;# allowed difference, as a share of the extracted area
    variable floor 0.0005       ;# and at least this, in um2
}

proc antenna::slurp {path} {
    if {![file readable $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Signal pins of CELL with their two areas, from the LEF.
proc antenna::lef_pins {text cell} {
    if {![regexp "MACRO $cell\\s*\\n(.*?)\\nEND $cell" $text -> body]} { error "the LEF has no MACRO $cell" }
    set pins {}
    foreach {-> name pin} [regexp -all -inline {\n\s*PIN (\S+)\s*\n(.*?)\n\s*END \1} $body] {
        if {![regexp {DIRECTION (INPUT|OUTPUT)} $pin]} continue
        if {[regexp {USE (POWER|GROUND)} $pin]} continue
        foreach key {ANTENNAGATEAREA ANTENNADIFFAREA} {
            set values [regexp -all -inline "$key (\\S+) ;" $pin]
            if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
                error "pin $name has no single $key"
            }
            dict set pins $name $key [lindex $values 1]
        }
    }
    if {![dict size $pins]} { error "the LEF gives $cell no signal pin" }
    return $pins
}

# Gate area (W times L) and diffusion area (ad, as) on each net of CELL.
proc antenna::extracted {text cell} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set areas {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt"} { set inside [string equal [lindex $words 1] $cell]; continue }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        if {[string index $first 0] eq "c"} continue
        if {[string index $first 0] ne "x" || [llength $words] < 6} { error "netlist line $number is no device: $line" }
        lassign $words name drain gate source
        set values {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
                error "netlist line $number: '$word' is not key=number"
            }
            dict set values [string tolower $key] $value
        }
        foreach key {w l ad as} {
            if {![dict exists $values $key]} { error "netlist line $number has no $key" }
        }
        add areas gate,$gate [expr {[dict get $values w] * [dict get $values l]}]
        foreach net [list $drain $source] key {ad as} {
            add areas diff,$net [dict get $values $key]
        }
    }
    if {![dict size $areas]} { error "the netlist has no device in $cell" }
    return $areas
}

proc antenna::add {name key value} {
    upvar 1 $name areas
    set old [expr {[dict exists $areas $key] ? [dict get $areas $key] : 0.0}]
    dict set areas $key [expr {$old + $value}]
}

# One line per pin and area; returns the number that differ.
proc antenna::compare {pins areas} {
    variable share
    variable floor
    set failures 0
    dict for {name pin} $pins {
        foreach key {ANTENNAGATEAREA ANTENNADIFFAREA} kind {gate diff} {
            set got [expr {[dict exists $areas $kind,$name] ? [dict get $areas $kind,$name] : 0.0}]
            set want [dict get $pin $key]
            set ok [expr {abs($got - $want) <= max($share * $got, $floor)}]
            puts [format "%s %-4s %s: LEF %.6f, extracted %.6f um2" [expr {$ok ? "ok  " : "FAIL"}] $name $key $want $got]
            if {!$ok} { incr failures }
        }
        if {![dict exists $areas gate,$name] && ![dict exists $areas diff,$name]} {
            puts "FAIL $name: no device on this pin in the netlist"
            incr failures
        }
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/antenna.tcl CELL LEF NETLIST"
        exit 2
    }
    lassign $argv cell lef netlist
    if {[catch {
        set failures [antenna::compare [antenna::lef_pins [antenna::slurp $lef] $cell] \
            [antenna::extracted [antenna::slurp $netlist] $cell]]
    } message]} {
        puts "FAIL $cell: $message"
        exit 1
    }
    exit [expr {$failures != 0}]
}
