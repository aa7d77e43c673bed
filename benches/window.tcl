#!/usr/bin/env tclsh
# usage: window.tcl CELL [first|last], run by signoff once per corner

source [file join [file dirname [info script]] .. char libread.tcl]
source [file join [file dirname [info script]] .. char measure.tcl]
source [file join [file dirname [info script]] .. char spice.tcl]

namespace eval window {
    variable period 4e-9
    variable sampleBefore 0.15e-9       ;# ERR is read this long before the next edge
    # Cases of each set of slews, and the figure each case kind feeds
    variable kinds {
        first {before_open after_open before_close before_close_turn after_close after_close_turn min_high short_high min_low}
        last {before_close before_close_turn after_close after_close_turn}
    }
    variable feeds {
        before_open {err_before greatest} after_open {err_open least}
        before_close {err_close least} before_close_turn {err_close least}
        after_close {err_after greatest} after_close_turn {err_after greatest}
        min_high {err_minhigh least} short_high {err_shorthigh greatest}
        min_low {glitch_minlow greatest}
    }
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

# LEVELS holds each case's ERR share of the supply as KIND_EDGE, read at the
# end of the cycle, or for min_low its peak. Every kind of the set must be
# there for both D edges.
proc window::figures {levels {set first}} {
    variable kinds
    variable feeds
    if {![dict exists $kinds $set]} { error "window: no set of slews '$set', only [dict keys $kinds]" }
    set wanted [dict get $kinds $set]
    foreach name [dict keys $levels] {
        if {![regexp {^(\w+)_(rise|fall)$} $name -> kind] || $kind ni $wanted} {
            error "window: unknown case $name"
        }
    }
    set decided [dict create]
    foreach kind $wanted {
        lassign [dict get $feeds $kind] figure pick
        foreach edge {rise fall} {
            set name ${kind}_$edge
            if {![dict exists $levels $name]} { error "window: no result for $name" }
            set level [dict get $levels $name]
            if {$kind eq "min_low"} {
                set value [expr {$level > 0.1 ? 1 : 0}]
            } else {
                set value [decide $name $level]
            }
            dict lappend decided $figure $pick $value
        }
    }
    set result [dict create]
    dict for {figure entries} $decided {
        set values {}
        foreach {pick value} $entries { lappend values $value }
        dict set result $figure [measure::$pick $values]
    }
    return $result
}

# Entry of a constraint table at the first or last slews, in seconds, with
# the CLK and D slews it was taken at.
proc window::constraint {timing edge {set first}} {
    set table [libread::only $timing ${edge}_constraint]
    set position [expr {$set eq "first" ? 0 : "end"}]
    set value [libread::entry $table $position $position]
    set clockSlew [libread::index $table index_1 $position]
    set dataSlew [libread::index $table index_2 $position]
    return [list [expr {$value * 1e-9}] [expr {$clockSlew * 1e-9}] [expr {$dataSlew * 1e-9}]]
}

# The arc of PIN of one type, which must be related to CLK.
proc window::arc {cell pin type} {
    set timing [libread::timing [libread::only $cell pin $pin] $type]
    set related [dict get [lindex $timing 2] related_pin]
    if {$related ne "CLK"} { error "window: $type on $pin is related to $related" }
    return $timing
}

# The constraints the bench checks, from the committed Liberty of the corner.
proc window::limits {cellName corner {set first}} {
    lassign [libread::load lib/almon__$corner.lib] attributes groups
    set cell [libread::only [lindex $groups 0] cell $cellName]
    set setup [arc $cell D setup_rising]
    set hold [arc $cell D hold_rising]
    set pulse [arc $cell CLK min_pulse_width]
    set limits {}
    foreach edge {rise fall} {
        lassign [constraint $setup $edge $set] value clockSlew dataSlew
        dict set limits open_$edge [expr {-$value}]
        dict set limits clock_slew $clockSlew
        dict set limits data_slew $dataSlew
        lassign [constraint $hold $edge $set] value
        dict set limits close_$edge $value
    }
    foreach key {high low} edge {rise fall} {
        dict set limits $key [expr {[libread::entry [libread::only $pulse ${edge}_constraint] 0 0] * 1e-9}]
    }
    return $limits
}

proc window::pwl {name node points} {
    set text "$name $node 0 PWL("
    foreach {time level} $points { append text [format "%.6fn %.4g " [expr {$time * 1e9}] $level] }
    return "[string trimright $text])\n"
}

# Ramps of MOVES, a list of time and level (0 or 1), each centred on its time
# from the level before; a ramp that would start before the last one ends is
# refused.
proc window::ramps {moves ramp vdd} {
    set points [list 0 0]
    set level 0
    set free 0
    foreach {time next} $moves {
        if {$next == $level} continue
        set begin [expr {$time - $ramp / 2}]
        if {$begin < $free - 1e-15} { error "window: D edge at [format %.4g $time] s starts before the one before it ends" }
        lappend points $begin [expr {$level * $vdd}] [expr {$time + $ramp / 2}] [expr {$next * $vdd}]
        set free [expr {$time + $ramp / 2}]
        set level $next
    }
    return $points
}

# Each case takes a reset edge and a test edge one period later, at which D
# moves to the new level at the case's arrival. After the hold history the
# reset edge stores the old level. After the turn history it stores the new
# one and D returns to the old level half a period before the test edge, so
# that Q and the shadow latch turn over at the test edge. With the low phase
# at its minimum, D comes at t_open - m, the latest on-time arrival, which
# lies in the high phase before when the low phase is shorter.
proc window::deck {cell limits vdd header netlist {set first}} {
    variable period
    variable sampleBefore
    variable kinds
    set clockRamp [expr {[dict get $limits clock_slew] / 0.6}]
    set dataRamp [expr {[dict get $limits data_slew] / 0.6}]
    set windowRise [expr {[dict get $limits close_rise] - [dict get $limits open_rise]}]
    set windowFall [expr {[dict get $limits close_fall] - [dict get $limits open_fall]}]
    set window [measure::least [list $windowRise $windowFall]]
    set margin [expr {max(10e-12, 0.05 * $window)}]

    # A period long enough for the latest arrival to settle before D moves
    # again half a period later
    set latest [measure::greatest [list [dict get $limits close_rise] [dict get $limits close_fall]]]
    set half [expr {max($period / 2, ceil(($latest + $margin + $dataRamp + $clockRamp / 2 + 0.3e-9) / 0.5e-9) * 0.5e-9)}]
    set cycle [expr {2 * $half}]

    set edges {}                        ;# rise time, high time
    set moves {}                        ;# D: time, level
    set measures {}
    lappend edges [list 2e-9 $half]
    set reset [expr {2e-9 + $cycle}]
    foreach edge {rise fall} {
        set old [expr {$edge eq "rise" ? 0 : 1}]
        set open [dict get $limits open_$edge]
        set close [dict get $limits close_$edge]
        foreach kind [dict get $kinds $set] {
            set high {}
            set low {}
            switch $kind {
                before_open { set arrival [expr {$open - $margin}] }
                after_open { set arrival [expr {$open + $margin}] }
                before_close - before_close_turn { set arrival [expr {$close - $margin}] }
                after_close - after_close_turn { set arrival [expr {$close + $margin}] }
                min_high {
                    set arrival [expr {$close - $margin}]
                    set high [dict get $limits high]
                }
                short_high {
                    set arrival [expr {$close - $margin}]
                    set high [expr {0.7 * [dict get $limits high]}]
                }
                min_low {
                    set arrival [expr {$open - $margin}]
                    set low [dict get $limits low]
                }
            }
            set test [expr {$reset + $cycle}]
            set resetHigh [expr {$low eq "" ? $half : $cycle - $low}]
            lappend edges [list $reset $resetHigh]
            lappend edges [list $test [expr {$high eq "" ? $half : $high}]]

            # level stored at the reset edge, then the new level at the arrival
            if {[string match *_turn $kind]} {
                lappend moves [expr {$reset - $half}] [expr {1 - $old}] [expr {$test - $half}] $old
            } else {
                lappend moves [expr {$reset - $half}] $old
            }
            lappend moves [expr {$test + $arrival}] [expr {1 - $old}]

            set sample [expr {$test + $cycle - $sampleBefore - $clockRamp / 2}]
            if {$kind eq "min_low"} {
                lappend measures [format ".meas tran %s_%s max v(ERR) from=%.5gn to=%.5gn" $kind $edge [expr {$test * 1e9}] [expr {$sample * 1e9}]]
            } else {
                lappend measures [format ".meas tran %s_%s find v(ERR) at=%.5gn" $kind $edge [expr {$sample * 1e9}]]
            }
            set reset [expr {$test + $cycle}]
        }
    }
    set stop [expr {$reset + $half}]

    set clockPoints [list 0 0]
    foreach entry $edges {
        lassign $entry rise high
        lappend clockPoints [expr {$rise - $clockRamp / 2}] 0 [expr {$rise + $clockRamp / 2}] $vdd \
            [expr {$rise + $high - $clockRamp / 2}] $vdd [expr {$rise + $high + $clockRamp / 2}] 0
    }

    set text "* window bench for $cell\n.include $header\n[join [spice::netlist_lines $netlist] \n]\n"
    append text "Vdd VPWR 0 $vdd\nXdut CLK D 0 0 VPWR VPWR Q ERR $cell\nCq Q 0 5f\nCe ERR 0 2f\n"
    append text [pwl Vclk CLK $clockPoints] [pwl Vd D [ramps $moves $dataRamp $vdd]]
    append text [format ".tran 2p %.5gn\n" [expr {$stop * 1e9}]]
    append text [join $measures \n] "\n.control\nset num_threads=1\nrun\n.endc\n.end\n"
    return [list $text [expr {$window * 1e12}] $windowRise $windowFall]
}

proc window::main {cell {set first}} {
    variable kinds
    if {![dict exists $kinds $set]} { error "window: no set of slews '$set', only [dict keys $kinds]" }
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} { error "window: $name is not set" }
    }
    set vdd $::env(SIGNOFF_VDD)
    set limits [limits $cell $::env(SIGNOFF_CORNER) $set]
    lassign [deck $cell $limits $vdd $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $set] text window windowRise windowFall
    set path [file join $::env(SIGNOFF_DIR) window.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle

    set cpu [children_cpu]
    if {[catch {spice::batch $path} output]} { error "window: $output" }
    puts [format "run: one transient in %.1f CPU seconds" [expr {[children_cpu] - $cpu}]]
    set levels {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+_(rise|fall))\s*=\s*(\S+)} $line -> name edge value]} {
            dict set levels $name [expr {$value / $vdd}]
        }
    }
    dict for {name value} [figures $levels $set] { puts "$name = $value" }
    if {$set eq "first"} {
        puts [format "window_ps = %.1f" [expr {$windowRise * 1e12}]]
        puts [format "window_ps = %.1f" [expr {$windowFall * 1e12}]]
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] ni {1 2}} { puts stderr "usage: window.tcl CELL \[first|last\]"; exit 2 }
    if {[catch {window::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
