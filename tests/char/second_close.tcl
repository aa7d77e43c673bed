# Second opinion on t_close of almon__shadowff_1 at one corner: an ngspice
# deck of its own, apart from the characteriser and the window bench. D moves
# to the new level a step before and a step after the stated t_close, after
# two histories and for both D edges, and ERR is read before the next edge.
# The step is half the window bench's margin, so a close edge that moves with
# the history by more than that fails on one side.
# Usage: tclsh second_close.tcl CORNER LIBERTY NETLIST WORK
# Prints "close EDGE HISTORY SIDE ERR_SHARE" lines and "verdict ok" or fails.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char libread.tcl]
source [file join $root char spice.tcl]

namespace eval close {
    variable edges {rise fall}
    variable histories {hold switch}
    variable sides {before after}
}

# t_close and t_open of each D edge and the first slew, in s, from Liberty.
proc close::stated {libertyPath} {
    lassign [libread::load $libertyPath] attributes groups
    set cell [libread::only [lindex $groups 0] cell almon__shadowff_1]
    set d [libread::only $cell pin D]
    set hold [libread::timing $d hold_rising]
    set setup [libread::timing $d setup_rising]
    set stated {}
    foreach edge {rise fall} {
        set table [libread::only $hold ${edge}_constraint]
        dict set stated close_$edge [expr {[libread::entry $table 0 0] * 1e-9}]
        dict set stated open_$edge [expr {-[libread::entry [libread::only $setup ${edge}_constraint] 0 0] * 1e-9}]
        dict set stated slew [expr {[libread::index $table index_1 0] * 1e-9}]
    }
    return $stated
}

# Half of the window bench's margin: the larger of 10 ps and 5% of the lesser
# window.
proc close::step {stated} {
    set least 1e99
    foreach edge {rise fall} {
        set least [expr {min($least, [dict get $stated close_$edge] - [dict get $stated open_$edge])}]
    }
    return [expr {0.5 * max(10e-12, 0.05 * $least)}]
}

# Three CLK edges, e0, e1 and the test edge. hold keeps D at the old level
# until the arrival; switch stores the new level at e0 and e1 and returns D to
# the old one a quarter period before the test edge, so that Q and the shadow
# latch turn over at the test edge.
proc close::deck {stated process temp vdd models netlist} {
    variable edges
    variable histories
    variable sides
    set step [step $stated]
    set latest [expr {max([dict get $stated close_rise], [dict get $stated close_fall])}]
    set half [expr {ceil(($latest + 0.6e-9) / 0.5e-9) * 0.5e-9}]
    set period [expr {2 * $half}]
    set ramp [expr {[dict get $stated slew] / 0.6}]
    set e0 0.5e-9
    set test [expr {$e0 + 2 * $period}]
    set sample [expr {$test + $period - 150e-12}]
    set turn [expr {$test - 0.25 * $period}]
    set clock {0 0}
    foreach k {0 1 2} {
        set rise [expr {$e0 + $k * $period}]
        lappend clock [expr {$rise - $ramp / 2}] 0 [expr {$rise + $ramp / 2}] $vdd \
            [expr {$rise + $half - $ramp / 2}] $vdd [expr {$rise + $half + $ramp / 2}] 0
    }
    set lines [list "* second opinion on t_close of almon__shadowff_1" ".lib $models $process" ".temp $temp" \
        {*}[spice::netlist_lines $netlist] \
        "vpwr vpwr 0 $vdd" "xdut clk d 0 0 vpwr vpwr q err almon__shadowff_1" "cq q 0 10f" "cerr err 0 2f" \
        "vclk clk 0 pwl([join [lmap value $clock {format %.6e $value}]])" "vd d 0 pwl(0 0 1 0)" \
        ".control" "set num_threads=1"]
    foreach edge $edges {
        set old [expr {$edge eq "rise" ? 0 : $vdd}]
        set new [expr {$vdd - $old}]
        foreach history $histories {
            set start [expr {$history eq "hold" ? $old : $new}]
            foreach side $sides {
                set arrival [expr {$test + [dict get $stated close_$edge] + ($side eq "before" ? -$step : $step)}]
                set points [list 0 $start [expr {$turn - $ramp / 2}] $start [expr {$turn + $ramp / 2}] $old \
                    [expr {$arrival - $ramp / 2}] $old [expr {$arrival + $ramp / 2}] $new]
                lappend lines "alter @vd\[pwl\] = \[ [join [lmap value $points {format %.6e $value}]] \]" \
                    [format "tran 1p %.6e 0 20p" [expr {$sample + 20e-12}]] \
                    [format "meas tran level find v(err) at=%.6e" $sample] \
                    "let share = level / $vdd" \
                    "echo close $edge $history $side \$&share" "destroy all"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Failures of the close lines in OUTPUT: one line for every edge, history
# and side, ERR at or over 0.9 of the supply before t_close and at or under
# 0.1 after it. A missing, doubled or garbled line is an error.
proc close::judge {output} {
    variable edges
    variable histories
    variable sides
    set shares {}
    foreach line [split $output \n] {
        if {![regexp {^close\s} $line]} continue
        if {![regexp {^close (rise|fall) (hold|switch) (before|after) (\S+)$} $line -> edge history side share] \
                || ![string is double -strict $share]} {
            error "second close: unparsed line '$line'"
        }
        if {[dict exists $shares "$edge $history $side"]} { error "second close: two lines for $edge $history $side" }
        dict set shares "$edge $history $side" $share
    }
    set failures {}
    foreach edge $edges {
        foreach history $histories {
            foreach side $sides {
                set key "$edge $history $side"
                if {![dict exists $shares $key]} { error "second close: no line for $key" }
                set share [dict get $shares $key]
                if {$side eq "before" && $share < 0.9} { lappend failures "$key: ERR at $share of the supply, not flagged" }
                if {$side eq "after" && $share > 0.1} { lappend failures "$key: ERR at $share of the supply, flagged" }
            }
        }
    }
    return $failures
}

proc close::main {corner libertyPath netlist work} {
    lassign [exec tclsh [file join $::root char corners.tcl] $corner] process temp vdd
    if {$vdd eq ""} { error "second close: no corner $corner" }
    if {![file readable $netlist]} { error "second close: no netlist $netlist" }
    set stated [stated $libertyPath]
    set work [file normalize $work]
    file mkdir $work
    set deck [file join $work close.spice]
    set handle [open $deck w]
    puts $handle [deck $stated $process $temp $vdd [spice::models] $netlist]
    close $handle
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle
    cd $work
    set output [spice::batch $deck [file join $work close.log]]
    foreach line [split $output \n] {
        if {[regexp {^close\s} $line]} { puts $line }
    }
    puts [format "step %.1f ps, t_close rise %.1f ps, fall %.1f ps" [expr {[step $stated] * 1e12}] \
        [expr {[dict get $stated close_rise] * 1e12}] [expr {[dict get $stated close_fall] * 1e12}]]
    set failures [judge $output]
    foreach failure $failures { puts "FAIL $failure" }
    if {[llength $failures]} { exit 1 }
    puts "verdict ok"
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 4} { puts stderr "usage: second_close.tcl CORNER LIBERTY NETLIST WORK"; exit 2 }
    if {[catch {close::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
