#!/usr/bin/env tclsh
# usage: window.tcl CELL, run by signoff once per corner

source [file join [file dirname [info script]] .. char libread.tcl]
source [file join [file dirname [info script]] .. char measure.tcl]
source [file join [file dirname [info script]] .. char spice.tcl]

namespace eval window {
    variable period 4e-9
    variable sampleBefore 0.15e-9       ;# ERR is read this long before the next edge
}

# CPU seconds of the finished child processes of this Tcl, which exec waits for.
proc window::children_cpu {} {
    set handle [open /proc/[pid]/stat]
    set text [read $handle]
    close $handle
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# ERR as a share of the supply, decided to 0 or 1; a level in between is no answer.
proc window::decide {name level} {
    if {$level <= 0.1} { return 0 }
    if {$level >= 0.9} { return 1 }
    error "window: $name left ERR at [format %.2f $level] of the supply"
}

# LEVELS holds each case's ERR share of the supply: CASE_rise and CASE_fall
# for the cases before_open, after_open, before_close, after_close,
# min_high and short_high (read at the end of the cycle) and min_low (peak).
proc window::figures {levels} {
    foreach name [dict keys $levels] {
        if {![regexp {^(before_open|after_open|before_close|after_close|min_high|short_high|min_low)_(rise|fall)$} $name]} {
            error "window: unknown case $name"
        }
    }
    set get {{name} {
        upvar levels levels
        if {![dict exists $levels $name]} { error "window: no result for $name" }
        dict get $levels $name
    }}
    foreach edge {rise fall} {
        foreach kind {before_open after_open before_close after_close min_high short_high} {
            lappend decided($kind) [decide ${kind}_$edge [apply $get ${kind}_$edge]]
        }
        lappend decided(min_low) [expr {[apply $get min_low_$edge] > 0.1 ? 1 : 0}]
    }
    return [dict create \
        err_before [measure::greatest $decided(before_open)] \
        err_open [measure::least $decided(after_open)] \
        err_close [measure::least $decided(before_close)] \
        err_after [measure::greatest $decided(after_close)] \
        err_minhigh [measure::least $decided(min_high)] \
        err_shorthigh [measure::greatest $decided(short_high)] \
        glitch_minlow [measure::greatest $decided(min_low)]]
}

# First entry of a constraint table, in seconds, and its first slew.
proc window::constraint {timing edge} {
    set table [libread::only $timing ${edge}_constraint]
    set value [libread::entry $table 0 0]
    set slew [libread::index $table index_1 0]
    return [list [expr {$value * 1e-9}] [expr {$slew * 1e-9}]]
}

# The arc of PIN of one type, which must be related to CLK.
proc window::arc {cell pin type} {
    set timing [libread::timing [libread::only $cell pin $pin] $type]
    set related [dict get [lindex $timing 2] related_pin]
    if {$related ne "CLK"} { error "window: $type on $pin is related to $related" }
    return $timing
}

# The constraints the bench checks, from the committed Liberty of the corner.
proc window::limits {cellName corner} {
    lassign [libread::load lib/almon__$corner.lib] attributes groups
    set cell [libread::only [lindex $groups 0] cell $cellName]
    set setup [arc $cell D setup_rising]
    set hold [arc $cell D hold_rising]
    set pulse [arc $cell CLK min_pulse_width]
    set limits {}
    foreach edge {rise fall} {
        lassign [constraint $setup $edge] value slew
        dict set limits open_$edge [expr {-$value}]
        dict set limits slew $slew
        lassign [constraint $hold $edge] value
        dict set limits close_$edge $value
    }
    dict set limits high [lindex [constraint $pulse rise] 0]
    dict set limits low [lindex [constraint $pulse fall] 0]
    return $limits
}

proc window::pwl {name node points} {
    set text "$name $node 0 PWL("
    foreach {time level} $points { append text [format "%.6fn %.4g " [expr {$time * 1e9}] $level] }
    return "[string trimright $text])\n"
}

# Each case takes a reset edge that stores the old level and a test edge one
# period later, at which D moves to the new level at the case's arrival. With
# the low phase at its minimum, D comes at t_open - m, the latest on-time
# arrival, which lies in the high phase before when the low phase is shorter.
proc window::deck {cell limits vdd header netlist} {
    variable period
    variable sampleBefore
    set ramp [expr {[dict get $limits slew] / 0.6}]
    set window [measure::least [list \
        [expr {[dict get $limits close_rise] - [dict get $limits open_rise]}] \
        [expr {[dict get $limits close_fall] - [dict get $limits open_fall]}]]]
    set margin [expr {max(10e-12, 0.05 * $window)}]

    set edges {}                        ;# rise time, high time
    set dataPoints [list 0 0]
    set level 0
    set measures {}
    lappend edges [list 2e-9 [expr {$period / 2}]]
    set reset [expr {2e-9 + $period}]
    foreach edge {rise fall} {
        set old [expr {$edge eq "rise" ? 0 : 1}]
        set cases [list \
            before_open [expr {[dict get $limits open_$edge] - $margin}] {} {} \
            after_open [expr {[dict get $limits open_$edge] + $margin}] {} {} \
            before_close [expr {[dict get $limits close_$edge] - $margin}] {} {} \
            after_close [expr {[dict get $limits close_$edge] + $margin}] {} {} \
            min_high [expr {[dict get $limits close_$edge] - $margin}] [dict get $limits high] {} \
            short_high [expr {[dict get $limits close_$edge] - $margin}] [expr {0.7 * [dict get $limits high]}] {} \
            min_low [expr {[dict get $limits open_$edge] - $margin}] {} [dict get $limits low]]
        foreach {name arrival high low} $cases {
            set test [expr {$reset + $period}]
            set resetHigh [expr {$low eq "" ? $period / 2 : $period - $low}]
            lappend edges [list $reset $resetHigh]
            lappend edges [list $test [expr {$high eq "" ? $period / 2 : $high}]]

            # old level for the reset edge, new level at the arrival
            set start [expr {$reset - $period / 2}]
            if {$level != $old} {
                lappend dataPoints [expr {$start - $ramp / 2}] [expr {$level * $vdd}] [expr {$start + $ramp / 2}] [expr {$old * $vdd}]
            }
            set at [expr {$test + $arrival}]
            lappend dataPoints [expr {$at - $ramp / 2}] [expr {$old * $vdd}] [expr {$at + $ramp / 2}] [expr {(1 - $old) * $vdd}]
            set level [expr {1 - $old}]

            set sample [expr {$test + $period - $sampleBefore}]
            if {$name eq "min_low"} {
                lappend measures [format ".meas tran %s_%s max v(ERR) from=%.5gn to=%.5gn" $name $edge [expr {$test * 1e9}] [expr {$sample * 1e9}]]
            } else {
                lappend measures [format ".meas tran %s_%s find v(ERR) at=%.5gn" $name $edge [expr {$sample * 1e9}]]
            }
            set reset [expr {$test + $period}]
        }
    }
    set stop [expr {$reset + $period / 2}]

    set clockPoints [list 0 0]
    foreach edge $edges {
        lassign $edge rise high
        lappend clockPoints [expr {$rise - $ramp / 2}] 0 [expr {$rise + $ramp / 2}] $vdd \
            [expr {$rise + $high - $ramp / 2}] $vdd [expr {$rise + $high + $ramp / 2}] 0
    }

    set text "* window bench for $cell\n.include $header\n[join [spice::netlist_lines $netlist] \n]\n"
    append text "Vdd VPWR 0 $vdd\nXdut CLK D 0 0 VPWR VPWR Q ERR $cell\nCq Q 0 5f\nCe ERR 0 2f\n"
    append text [pwl Vclk CLK $clockPoints] [pwl Vd D $dataPoints]
    append text [format ".tran 2p %.5gn\n" [expr {$stop * 1e9}]]
    append text [join $measures \n] "\n.control\nset num_threads=1\nrun\n.endc\n.end\n"
    return [list $text [expr {$window * 1e12}] [expr {[dict get $limits close_rise] - [dict get $limits open_rise]}] \
        [expr {[dict get $limits close_fall] - [dict get $limits open_fall]}]]
}

proc window::main {cell} {
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} { error "window: $name is not set" }
    }
    set vdd $::env(SIGNOFF_VDD)
    set limits [limits $cell $::env(SIGNOFF_CORNER)]
    lassign [deck $cell $limits $vdd $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] text window windowRise windowFall
    set path [file join $::env(SIGNOFF_DIR) window.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle

    set cpu [children_cpu]
    if {[catch {spice::batch $path} output]} { error "window: $output" }
    puts [format "run: one transient in %.1f CPU seconds" [expr {[children_cpu] - $cpu}]]
    set levels {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+_(rise|fall))\s+=\s+(\S+)} $line -> name edge value]} {
            dict set levels $name [expr {$value / $vdd}]
        }
    }
    dict for {name value} [figures $levels] { puts "$name = $value" }
    puts [format "window_ps = %.1f" [expr {$windowRise * 1e12}]]
    puts [format "window_ps = %.1f" [expr {$windowFall * 1e12}]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: window.tcl CELL"; exit 2 }
    if {[catch {window::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
