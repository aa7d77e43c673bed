# Hold buffers in front of almon flops and the block's cell area, from the
# graphs that block/netlist_graph.tcl writes.
# Usage: tclsh block/window_cost.tcl GRAPH [GRAPH ...]

namespace eval cost {}

# Each line is NAME MASTER AREA SINKS, SINKS a list of INSTANCE/PIN.
proc cost::read_graph {path} {
    if {![file readable $path]} { error "no graph $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set graph {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 4
            || ![string is double -strict [lindex $line 2]] || [lindex $line 2] < 0} {
            error "$path:$number: not NAME MASTER AREA SINKS"
        }
        lassign $line name master area sinks
        dict set graph $name [dict create master $master area $area sinks $sinks]
    }
    if {[dict size $graph] == 0} { error "$path: no instances" }
    return $graph
}

# Hold buffers are the resizer's holdN instances. One counts for almon when a
# chain of hold buffers from it ends on the D pin of an almon flop.
proc cost::figures {graph} {
    set holds [dict keys [dict filter $graph key hold*]]
    set holds [lsearch -all -inline -regexp $holds {^hold[0-9]+$}]
    set cells 0.0
    foreach name [dict keys $graph] {
        set master [dict get $graph $name master]
        if {[string match sky130_fd_sc_hd__fill* $master] || [string match sky130_fd_sc_hd__tap* $master]} continue
        set cells [expr {$cells + [dict get $graph $name area]}]
    }
    set almon 0
    set almonArea 0.0
    set holdArea 0.0
    foreach name $holds {
        set holdArea [expr {$holdArea + [dict get $graph $name area]}]
        if {[feeds_almon $graph $name {}]} {
            incr almon
            set almonArea [expr {$almonArea + [dict get $graph $name area]}]
        }
    }
    return [dict create cell_area $cells holds [llength $holds] hold_area $holdArea \
        almon_holds $almon almon_hold_area $almonArea]
}

proc cost::feeds_almon {graph name visited} {
    if {$name in $visited} { error "hold buffers $visited loop back to $name" }
    lappend visited $name
    foreach sink [dict get $graph $name sinks] {
        set inst [join [lrange [split $sink /] 0 end-1] /]
        set pin [lindex [split $sink /] end]
        if {![dict exists $graph $inst]} { error "$name drives $inst, which the graph does not hold" }
        set master [dict get $graph $inst master]
        if {[string match almon__*ff_* $master] && $pin eq "D"} { return 1 }
        if {[regexp {^hold[0-9]+$} $inst] && [feeds_almon $graph $inst $visited]} { return 1 }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh block/window_cost.tcl GRAPH \[GRAPH ...\]"
        exit 2
    }
    foreach path $argv {
        if {[catch {cost::figures [cost::read_graph $path]} figures]} {
            puts stderr "window_cost: $figures"
            exit 1
        }
        puts [format "%s cell_area_um2 %.2f holds %d hold_area_um2 %.2f almon_holds %d almon_hold_area_um2 %.2f" $path \
            [dict get $figures cell_area] [dict get $figures holds] [dict get $figures hold_area] \
            [dict get $figures almon_holds] [dict get $figures almon_hold_area]]
    }
}
