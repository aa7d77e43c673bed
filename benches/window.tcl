#!/usr/bin/env tclsh
# usage: window.tcl CELL [first|last|arc], run by signoff once per corner

source [file join [file dirname [info script]] .. char libread.tcl]
source [file join [file dirname [info script]] .. char measure.tcl]
source [file join [file dirname [info script]] .. char spice.tcl]

namespace eval window {
    variable period 4e-9
    variable sampleBefore 0.15e-9       ;# ERR is read this long before the next edge
    # Largest time step, as the silent sweep's near the window edges (review
    # row B9). Against 2 ps steps every case gives the same ERR level at
    # every corner, and CLK to ERR moves by at most 2.4 ps.
    variable maxStep 10e-12
    # Cases of each set of slews, and the figure each case kind feeds
    variable kinds {
        first {before_open after_open before_close before_close_turn after_close after_close_turn min_high short_high min_low}
        last {before_close before_close_turn after_close after_close_turn min_high min_high_turn min_high_kit min_high_kit_turn}
    }
    # Kit cell that drives D in the *_kit cases
    variable kit sky130_fd_sc_hd__buf_1
    variable feeds {
        before_open {err_before greatest} after_open {err_open least}
        before_close {err_close least} before_close_turn {err_close least}
        after_close {err_after greatest} after_close_turn {err_after greatest}
        min_high {err_minhigh least} min_high_turn {err_minhigh least}
        min_high_kit {err_minhigh least} min_high_kit_turn {err_minhigh least}
        short_high {err_shorthigh greatest}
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

# Row of a constraint table at the first or last CLK slew: the D slews of
# index_2 and the entries, in seconds.
proc window::row {timing edge set} {
    set table [libread::only $timing ${edge}_constraint]
    set position [expr {$set eq "first" ? 0 : "end"}]
    libread::index $table index_2 0
    set slews {}
    set values {}
    set count [llength [split [lindex [dict get [lindex $table 2] index_2] 0] ,]]
    for {set k 0} {$k < $count} {incr k} {
        lappend slews [expr {[libread::index $table index_2 $k] * 1e-9}]
        lappend values [expr {[libread::entry $table $position $k] * 1e-9}]
    }
    return [list $slews $values]
}

# Late arrival of a D edge of slew DATASLEW at the set's CLK slew: t_close
# less m, m the larger of 10 ps and 5% of the lesser of the two edges'
# windows there, as the characteriser takes it.
proc window::late {limits edge dataSlew} {
    set windows {}
    foreach each {rise fall} {
        lassign [dict get $limits rows $each] slews holds setups
        lappend windows [expr {[measure::interpolate $slews $holds $dataSlew] + [measure::interpolate $slews $setups $dataSlew]}]
    }
    lassign [dict get $limits rows $edge] slews holds
    set margin [expr {max(10e-12, 0.05 * [measure::least $windows])}]
    return [expr {[measure::interpolate $slews $holds $dataSlew] - $margin}]
}

# The arc of PIN of one type, which must be related to CLK.
proc window::arc {cell pin type} {
    set timing [libread::timing [libread::only $cell pin $pin] $type]
    set related [dict get [lindex $timing 2] related_pin]
    if {$related ne "CLK"} { error "window: $type on $pin is related to $related" }
    return $timing
}

proc window::cell {cellName corner} {
    lassign [libread::load lib/almon__$corner.lib] attributes groups
    return [libread::only [lindex $groups 0] cell $cellName]
}

# The constraints the bench checks, from the committed Liberty of the corner,
# at the first or last CLK slew.
proc window::limits {cellName corner {set first}} {
    set cell [cell $cellName $corner]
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
        lassign [row $setup $edge $set] slews setups
        lassign [row $hold $edge $set] unused holds
        dict set limits rows $edge [list $slews $holds $setups]
    }
    set position [expr {$set eq "first" ? 0 : "end"}]
    foreach key {high low} edge {rise fall} {
        set table [libread::only $pulse ${edge}_constraint]
        set slew [expr {[libread::index $table index_1 $position] * 1e-9}]
        if {abs($slew - [dict get $limits clock_slew]) > 1e-15} {
            error "window: min_pulse_width is at CLK slew $slew s where the constraints are at [dict get $limits clock_slew] s"
        }
        dict set limits $key [expr {[libread::entry $table 0 $position] * 1e-9}]
    }
    return $limits
}

proc window::pwl {name node points} {
    set text "$name $node 0 PWL("
    foreach {time level} $points { append text [format "%.6fn %.4g " [expr {$time * 1e9}] $level] }
    return "[string trimright $text])\n"
}

# Ramps of MOVES, a list of time, level (0 or 1) and ramp, each centred on
# its time from the level before; a ramp that would start before the last
# one ends is refused.
proc window::ramps {moves vdd} {
    set points [list 0 0]
    set level 0
    set free 0
    foreach {time next ramp} $moves {
        if {$next == $level} continue
        set begin [expr {$time - $ramp / 2}]
        if {$begin < $free - 1e-15} { error "window: D edge at [format %.4g $time] s starts before the one before it ends" }
        lappend points $begin [expr {$level * $vdd}] [expr {$time + $ramp / 2}] [expr {$next * $vdd}]
        set free [expr {$time + $ramp / 2}]
        set level $next
    }
    return $points
}

# The kit cell's subcircuit, from the kit's SPICE.
proc window::kit_subckt {name} {
    if {![info exists ::env(PDK_ROOT)]} { error "window: PDK_ROOT is not set" }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} { error "window: no kit SPICE $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set begin [string first "\n.subckt $name " $text]
    set end [string first "\n.ends" $text $begin]
    if {$begin < 0 || $end < 0} { error "window: $path has no $name" }
    set found [string range $text [expr {$begin + 1}] [expr {$end + 5}]]
    return $found
}

# Cases of one deck, each a list of kind, D edge, arrival at the D pin, D
# slew, and the CLK high and low phases of the test edge ("" for half a
# period). The *_kit cases, whose D comes from the kit cell, make a deck of
# their own. The pulse cases take the first D slew, as the characteriser
# does, or the kit cell's own.
proc window::cases {limits set driver} {
    variable kinds
    set windowRise [expr {[dict get $limits close_rise] - [dict get $limits open_rise]}]
    set windowFall [expr {[dict get $limits close_fall] - [dict get $limits open_fall]}]
    set margin [expr {max(10e-12, 0.05 * [measure::least [list $windowRise $windowFall]])}]
    set result {}
    foreach edge {rise fall} {
        set open [dict get $limits open_$edge]
        set close [dict get $limits close_$edge]
        foreach kind [dict get $kinds $set] {
            if {[string match *_kit* $kind] != ($driver eq "kit")} continue
            set slew [dict get $limits data_slew]
            set high {}
            set low {}
            switch -glob $kind {
                before_open { set arrival [expr {$open - $margin}] }
                after_open { set arrival [expr {$open + $margin}] }
                before_close* { set arrival [expr {$close - $margin}] }
                after_close* { set arrival [expr {$close + $margin}] }
                min_high* {
                    set slew [expr {$driver eq "kit" ? [dict get $limits kit_slew_$edge] : [lindex [dict get $limits rows $edge] 0 0]}]
                    set arrival [late $limits $edge $slew]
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
                default { error "window: no case kind $kind" }
            }
            lappend result [list $kind $edge $arrival $slew $high $low]
        }
    }
    return $result
}

# Each case takes a reset edge and a test edge one period later, at which D
# moves to the new level at the case's arrival. After the hold history the
# reset edge stores the old level. After the turn history it stores the new
# one and D returns to the old level half a period before the test edge, so
# that Q and the shadow latch turn over at the test edge. With the low phase
# at its minimum, D comes at t_open - m, the latest on-time arrival, which
# lies in the high phase before when the low phase is shorter. The kit
# cell's input moves its own delay before the arrival, with the first D
# slew's ramp.
proc window::deck {cell limits vdd header netlist {set first} {driver linear}} {
    variable period
    variable sampleBefore
    variable maxStep
    variable kit
    set clockRamp [spice::ramp [dict get $limits clock_slew]]
    set windowRise [expr {[dict get $limits close_rise] - [dict get $limits open_rise]}]
    set windowFall [expr {[dict get $limits close_fall] - [dict get $limits open_fall]}]
    set window [measure::least [list $windowRise $windowFall]]
    set cases [cases $limits $set $driver]
    if {![llength $cases]} { error "window: no $driver cases in set $set" }

    # A period long enough for the latest arrival to settle before D moves
    # again half a period later
    set latest 0
    foreach entry $cases {
        lassign $entry kind edge arrival slew
        set latest [expr {max($latest, $arrival + [spice::ramp $slew])}]
    }
    set half [expr {max($period / 2, ceil(($latest + $clockRamp / 2 + 0.3e-9) / 0.5e-9) * 0.5e-9)}]
    set cycle [expr {2 * $half}]
    set inputRamp [spice::ramp [lindex [dict get $limits rows rise] 0 0]]

    set edges {}                        ;# rise time, high time
    set moves {}                        ;# D or the kit cell's input: time, level, ramp
    set measures {}
    set expected {}                     ;# kit cases: measure name, D pin arrival
    lappend edges [list 2e-9 $half]
    set reset [expr {2e-9 + $cycle}]
    foreach entry $cases {
        lassign $entry kind edge arrival slew high low
        set old [expr {$edge eq "rise" ? 0 : 1}]
        set ramp [expr {$driver eq "kit" ? $inputRamp : [spice::ramp $slew]}]
        set lead [expr {$driver eq "kit" ? [dict get $limits kit_delay_$edge] : 0.0}]
        set test [expr {$reset + $cycle}]
        set resetHigh [expr {$low eq "" ? $half : $cycle - $low}]
        lappend edges [list $reset $resetHigh]
        lappend edges [list $test [expr {$high eq "" ? $half : $high}]]

        # level stored at the reset edge, then the new level at the arrival
        if {[string match *_turn $kind]} {
            lappend moves [expr {$reset - $half - $lead}] [expr {1 - $old}] $ramp [expr {$test - $half - $lead}] $old $ramp
        } else {
            lappend moves [expr {$reset - $half - $lead}] $old $ramp
        }
        lappend moves [expr {$test + $arrival - $lead}] [expr {1 - $old}] $ramp

        set sample [expr {$test + $cycle - $sampleBefore - $clockRamp / 2}]
        if {$kind eq "min_low"} {
            lappend measures [format ".meas tran %s_%s max v(ERR) from=%.5gn to=%.5gn" $kind $edge [expr {$test * 1e9}] [expr {$sample * 1e9}]]
        } else {
            lappend measures [format ".meas tran %s_%s find v(ERR) at=%.5gn" $kind $edge [expr {$sample * 1e9}]]
        }
        if {$driver eq "kit"} {
            lappend measures [format ".meas tran at_%s_%s when v(D)=%.4g td=%.5gn %s=1" $kind $edge [expr {$vdd / 2}] [expr {$test * 1e9}] $edge]
            dict set expected at_${kind}_$edge [expr {$test + $arrival}]
        }
        set reset [expr {$test + $cycle}]
    }
    set stop [expr {$reset + $half}]

    # A CLK pulse shorter than its ramps is drawn as the characteriser draws
    # it, the two ramps added.
    set clockEdges {}
    foreach entry $edges {
        lassign $entry rise high
        lappend clockEdges $rise [dict get $limits clock_slew] [expr {$rise + $high}] [dict get $limits clock_slew]
    }
    set clockPoints [spice::wave 0 $clockEdges $vdd]

    set text "* window bench for $cell, D from the $driver driver\n.include $header\n[join [spice::netlist_lines $netlist] \n]\n"
    append text "Vdd VPWR 0 $vdd\nXdut CLK D 0 0 VPWR VPWR Q ERR $cell\nCq Q 0 5f\nCe ERR 0 2f\n"
    append text [pwl Vclk CLK $clockPoints]
    if {$driver eq "kit"} {
        append text [kit_subckt $kit] "\n" "Xdrive DIN 0 0 VPWR VPWR D $kit\n" [pwl Vd DIN [ramps $moves $vdd]]
    } else {
        append text [pwl Vd D [ramps $moves $vdd]]
    }
    append text [format ".tran 2p %.5gn 0 %.5gp\n" [expr {$stop * 1e9}] [expr {$maxStep * 1e12}]]
    append text [join $measures \n] "\n.control\nset num_threads=1\nrun\n.endc\n.end\n"
    return [list $text [expr {$window * 1e12}] $windowRise $windowFall $expected]
}

# The kit cell driving the D pin with CLK held high, as at a late arrival:
# its delay from input to D and the D pin's 20% to 80% slew, for each edge.
proc window::calibration {cell vdd header netlist slew} {
    variable kit
    set ramp [spice::ramp $slew]
    set points [list 0 0 [expr {1e-9 - $ramp / 2}] 0 [expr {1e-9 + $ramp / 2}] $vdd \
        [expr {3e-9 - $ramp / 2}] $vdd [expr {3e-9 + $ramp / 2}] 0]
    set text "* $kit driving D of $cell\n.include $header\n[join [spice::netlist_lines $netlist] \n]\n"
    append text [kit_subckt $kit] "\n"
    append text "Vdd VPWR 0 $vdd\nVclk CLK 0 $vdd\nXdrive DIN 0 0 VPWR VPWR D $kit\n"
    append text "Xdut CLK D 0 0 VPWR VPWR Q ERR $cell\nCq Q 0 5f\nCe ERR 0 2f\n" [pwl Vd DIN $points]
    append text ".tran 1p 5n\n"
    set half [expr {$vdd / 2}]
    foreach edge {rise fall} {
        append text [format ".meas tran delay_%s trig v(DIN) val=%.4g %s=1 targ v(D) val=%.4g %s=1\n" $edge $half $edge $half $edge]
    }
    append text [format ".meas tran slew_rise trig v(D) val=%.4g rise=1 targ v(D) val=%.4g rise=1\n" [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]]
    append text [format ".meas tran slew_fall trig v(D) val=%.4g fall=1 targ v(D) val=%.4g fall=1\n" [expr {0.8 * $vdd}] [expr {0.2 * $vdd}]]
    append text ".control\nset num_threads=1\nrun\n.endc\n.end\n"
    return $text
}

# The number that ngspice printed as NAME = VALUE.
proc window::printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "window: ngspice gave no $name"
    }
    return $value
}

# Figures NAME = VALUE printed by ngspice, each of them wanted, positive and
# under 10 ns.
proc window::read_times {output names} {
    set found {}
    foreach name $names {
        set value [printed $output $name]
        if {$value <= 0 || $value >= 10e-9} { error "window: $name is [format %.4g $value] s" }
        dict set found $name $value
    }
    return $found
}

# D at each kit case must cross half of VDD within 2 ps of its arrival.
proc window::arrived {output expected} {
    dict for {name time} $expected {
        set value [printed $output $name]
        if {abs($value - $time) > 2e-12} {
            error [format "window: %s came at %.1f ps from its arrival" $name [expr {($value - $time) * 1e12}]]
        }
    }
}

proc window::run {path} {
    set cpu [children_cpu]
    if {[catch {spice::batch $path} output]} { error "window: $output" }
    puts [format "run: [file rootname [file tail $path]] in %.1f CPU seconds" [expr {[children_cpu] - $cpu}]]
    return $output
}

proc window::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc window::main {cell {set first}} {
    variable kinds
    if {$set ne "arc" && ![dict exists $kinds $set]} { error "window: no set of slews '$set', only [dict keys $kinds] and arc" }
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} { error "window: $name is not set" }
    }
    set vdd $::env(SIGNOFF_VDD)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    if {$set eq "arc"} {
        set points [arc_points $cell $::env(SIGNOFF_CORNER)]
        lassign [arc_deck $cell $points $vdd $header $netlist] text count
        set output [run [write [file join $::env(SIGNOFF_DIR) arc.sp] $text]]
        set names {}
        for {set k 0} {$k < $count} {incr k} { lappend names arc_${k}_rise arc_${k}_fall }
        set delays [read_times $output $names]
        foreach name [string map {arc_ level_} $names] {
            if {[decide $name [expr {[printed $output $name] / $vdd}]] != 1} { error "window: ERR fell again before the next edge in $name" }
        }
        set k -1
        foreach ratio [arc_figures $delays $points] point [dict values $points] {
            incr k
            puts [format "arc: CLK slew %.0f ps, ERR after a rising D %.1f ps, a falling D %.1f ps, Liberty %.1f ps" \
                [expr {[dict get $point clock_slew] * 1e12}] [expr {[dict get $delays arc_${k}_rise] * 1e12}] \
                [expr {[dict get $delays arc_${k}_fall] * 1e12}] [expr {[dict get $point stated] * 1e12}]]
            puts [format "err_rise_ratio = %.4f" $ratio]
        }
        return
    }

    set limits [limits $cell $::env(SIGNOFF_CORNER) $set]
    set drivers linear
    if {[lsearch -glob [dict get $kinds $set] *_kit*] >= 0} {
        variable kit
        set text [calibration $cell $vdd $header $netlist [lindex [dict get $limits rows rise] 0 0]]
        set output [run [write [file join $::env(SIGNOFF_DIR) drive.sp] $text]]
        dict for {name value} [read_times $output {delay_rise delay_fall slew_rise slew_fall}] {
            dict set limits kit_$name $value
        }
        puts [format "drive: %s gives D %.1f / %.1f ps after its input with %.1f / %.1f ps slews (rise / fall)" $kit \
            [expr {[dict get $limits kit_delay_rise] * 1e12}] [expr {[dict get $limits kit_delay_fall] * 1e12}] \
            [expr {[dict get $limits kit_slew_rise] * 1e12}] [expr {[dict get $limits kit_slew_fall] * 1e12}]]
        lappend drivers kit
    }
    set levels {}
    foreach driver $drivers {
        lassign [deck $cell $limits $vdd $header $netlist $set $driver] text window windowRise windowFall expected
        set output [run [write [file join $::env(SIGNOFF_DIR) [expr {$driver eq "kit" ? "window_kit.sp" : "window.sp"}]] $text]]
        arrived $output $expected
        foreach line [split $output \n] {
            if {[regexp {^(\w+_(rise|fall))\s*=\s*(\S+)} $line -> name edge value] && ![string match at_* $name]} {
                dict set levels $name [expr {$value / $vdd}]
            }
        }
    }
    dict for {name value} $levels { puts [format "case %s: ERR at %.2f of VDD" $name $value] }
    dict for {name value} [figures $levels $set] { puts "$name = $value" }
    if {$set eq "first"} {
        puts [format "window_ps = %.1f" [expr {$windowRise * 1e12}]]
        puts [format "window_ps = %.1f" [expr {$windowFall * 1e12}]]
    }
}

# CLK TO ERR
# Points of the ERR rise table at its first and last CLK slew and first
# loads, each with the late arrival of both D edges at the first D slew, as
# the characteriser takes it. Those CLK slews must be the constraints' own.
proc window::arc_points {cellName corner} {
    set cell [cell $cellName $corner]
    set table [libread::only [arc $cell ERR rising_edge] cell_rise]
    set qTable [libread::only [arc $cell Q rising_edge] cell_rise]
    set points {}
    foreach set {first last} position {0 end} {
        set limits [limits $cellName $corner $set]
        set slew [expr {[libread::index $table index_1 $position] * 1e-9}]
        if {abs($slew - [dict get $limits clock_slew]) > 1e-15} {
            error "window: the ERR arc is at CLK slew $slew s where the constraints are at [dict get $limits clock_slew] s"
        }
        set dataSlew [lindex [dict get $limits rows rise] 0 0]
        dict set points $set [dict create clock_slew $slew data_slew $dataSlew \
            stated [expr {[libread::entry $table $position 0] * 1e-9}] \
            load_err [expr {[libread::index $table index_2 0] * 1e-12}] \
            load_q [expr {[libread::index $qTable index_2 0] * 1e-12}] \
            late_rise [late $limits rise $dataSlew] late_fall [late $limits fall $dataSlew]]
    }
    return $points
}

# A reset edge that stores the old level and a test edge with D at its late
# arrival, for each point and D edge; CLK to ERR is timed at half of VDD.
proc window::arc_deck {cell points vdd header netlist} {
    variable period
    variable sampleBefore
    variable maxStep
    set longest 0
    foreach point [dict values $points] {
        set longest [expr {max($longest, [spice::ramp [dict get $point clock_slew]] + 1.5 * [dict get $point stated])}]
        foreach edge {rise fall} {
            set longest [expr {max($longest, [dict get $point late_$edge] + [spice::ramp [dict get $point data_slew]])}]
        }
    }
    set half [expr {max($period / 2, ceil(($longest + 0.3e-9) / 0.5e-9) * 0.5e-9)}]
    set cycle [expr {2 * $half}]
    set clockEdges {}
    set moves {}
    set measures {}
    set time 2e-9
    set k -1
    foreach point [dict values $points] {
        incr k
        set clockRamp [spice::ramp [dict get $point clock_slew]]
        set dataRamp [spice::ramp [dict get $point data_slew]]
        foreach edge {rise fall} {
            set old [expr {$edge eq "rise" ? 0 : 1}]
            set reset $time
            set test [expr {$reset + $cycle}]
            foreach rise [list $reset $test] {
                lappend clockEdges $rise [dict get $point clock_slew] [expr {$rise + $half}] [dict get $point clock_slew]
            }
            lappend moves [expr {$reset - $half}] $old $dataRamp [expr {$test + [dict get $point late_$edge]}] [expr {1 - $old}] $dataRamp
            lappend measures [format ".meas tran arc_%d_%s trig v(CLK) val=%.4g td=%.5gn rise=1 targ v(ERR) val=%.4g td=%.5gn rise=1" \
                $k $edge [expr {$vdd / 2}] [expr {($test - $clockRamp) * 1e9}] [expr {$vdd / 2}] [expr {($test - $clockRamp / 2) * 1e9}]]
            lappend measures [format ".meas tran level_%d_%s find v(ERR) at=%.5gn" $k $edge \
                [expr {($test + $cycle - $sampleBefore - $clockRamp / 2) * 1e9}]]
            set time [expr {$test + $cycle}]
        }
    }
    set stop [expr {$time}]
    set loadQ [dict get [lindex [dict values $points] 0] load_q]
    set loadErr [dict get [lindex [dict values $points] 0] load_err]
    set text "* CLK to ERR of $cell for both D edges\n.include $header\n[join [spice::netlist_lines $netlist] \n]\n"
    append text "Vdd VPWR 0 $vdd\nXdut CLK D 0 0 VPWR VPWR Q ERR $cell\n"
    append text [format "Cq Q 0 %.6g\nCe ERR 0 %.6g\n" $loadQ $loadErr]
    append text [pwl Vclk CLK [spice::wave 0 $clockEdges $vdd]] [pwl Vd D [ramps $moves $vdd]]
    append text [format ".tran 2p %.5gn 0 %.5gp\n" [expr {$stop * 1e9}] [expr {$maxStep * 1e12}]]
    append text [join $measures \n] "\n.control\nset num_threads=1\nrun\n.endc\n.end\n"
    return [list $text [dict size $points]]
}

# Each point's CLK to ERR rise for the slower D edge over the Liberty's.
proc window::arc_figures {delays points} {
    set ratios {}
    set k -1
    foreach point [dict values $points] {
        incr k
        set both {}
        foreach edge {rise fall} {
            if {![dict exists $delays arc_${k}_$edge]} { error "window: no CLK to ERR for arc_${k}_$edge" }
            lappend both [dict get $delays arc_${k}_$edge]
        }
        lappend ratios [expr {[measure::greatest $both] / [dict get $point stated]}]
    }
    return $ratios
}

if {[info script] eq $::argv0} {
    if {[llength $argv] ni {1 2}} { puts stderr "usage: window.tcl CELL \[first|last|arc\]"; exit 2 }
    if {[catch {window::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
