#!/usr/bin/env tclsh
# usage: silent.tcl CELL, run by signoff once per corner

source [file join [file dirname [info script]] window.tcl]

namespace eval silent {
    variable load 10e-15                ;# on Q
    variable longest 50e-12             ;# largest time step, as in the characteriser
    variable closest 10e-12             ;# largest time step of the fine arrivals
    variable lead 25e-12                ;# pulses start this long before the latest captured arrival
    variable missing -1000              ;# a measure that did not run
    variable coarse 25e-12
    variable fine 2e-12
    variable near 20e-12                ;# fine steps this close to t_open and t_close
    variable before 200e-12             ;# first arrival before t_open
    variable after 100e-12              ;# last arrival after t_close
    # Pulse widths. The main flop takes no pulse under about 230 ps at ss,
    # because a pulse must reach from its setup to past the edge, so the list
    # goes on past 200 ps until every corner captures one.
    variable widths {20e-12 40e-12 60e-12 80e-12 100e-12 120e-12 140e-12 160e-12 180e-12 200e-12
        250e-12 300e-12 350e-12 400e-12}
}

# LIBERTY
# Table entry at (first, second) by bilinear interpolation, inside the table.
proc silent::lookup {table first second} {
    set rows {}
    foreach name {index_1 index_2} value [list $first $second] {
        set points {}
        for {set i 0} {![catch {libread::index $table $name $i} point]} {incr i} { lappend points $point }
        if {[llength $points] < 2} { error "silent: table [lindex $table 0] has [llength $points] $name points" }
        if {$value < [lindex $points 0] || $value > [lindex $points end]} {
            error "silent: $value lies outside $name of table [lindex $table 0]"
        }
        set i 0
        while {$i < [llength $points] - 2 && $value > [lindex $points [expr {$i + 1}]]} { incr i }
        set low [lindex $points $i]
        set high [lindex $points [expr {$i + 1}]]
        lappend rows $i [expr {($value - $low) / ($high - $low)}]
    }
    lassign $rows row rowShare column columnShare
    set value 0.0
    foreach r [list $row [expr {$row + 1}]] rWeight [list [expr {1 - $rowShare}] $rowShare] {
        foreach c [list $column [expr {$column + 1}]] cWeight [list [expr {1 - $columnShare}] $columnShare] {
            set value [expr {$value + $rWeight * $cWeight * [libread::entry $table $r $c]}]
        }
    }
    return $value
}

# The window of each D edge (window::limits) and CLK to Q for each Q edge at
# the constraint slew and the bench's load, in seconds.
proc silent::limits {cellName corner} {
    variable load
    set limits [window::limits $cellName $corner]
    lassign [libread::load lib/almon__$corner.lib] attributes groups
    set cell [libread::only [lindex $groups 0] cell $cellName]
    set arc [window::arc $cell Q rising_edge]
    foreach edge {rise fall} {
        set table [libread::only $arc cell_$edge]
        set delay [lookup $table [expr {[dict get $limits clock_slew] * 1e9}] [expr {$load * 1e12}]]
        dict set limits delay_$edge [expr {$delay * 1e-9}]
    }
    return $limits
}

# CASES
# Arrivals of one D edge, rounded to 0.1 ps. A coarse arrival closer than
# 1 ps to a fine one is dropped.
proc silent::arrivals {open close} {
    variable coarse
    variable fine
    variable near
    variable before
    variable after
    set times {}
    set first [expr {$open - $before}]
    set last [expr {$close + $after}]
    for {set i 0} {$first + $i * $coarse <= $last + 1e-15} {incr i} {
        lappend times [expr {$first + $i * $coarse}]
    }
    foreach edge [list $open $close] {
        set count [expr {int(round(2 * $near / $fine))}]
        for {set i 0} {$i <= $count} {incr i} { lappend times [expr {$edge - $near + $i * $fine}] }
    }
    set result {}
    foreach time [lsort -real $times] {
        if {[llength $result] && $time - [lindex $result end] < 1e-12} continue
        lappend result [expr {round($time * 1e13) * 1e-13}]
    }
    return $result
}

# Test edge and half period. The high phase holds the latest arrival and two
# CLK to Q delays, and is never shorter than either CLK minimum.
proc silent::timing {limits} {
    set latest [measure::greatest [list [dict get $limits close_rise] [dict get $limits close_fall]]]
    set delay [measure::greatest [list [dict get $limits delay_rise] [dict get $limits delay_fall]]]
    set half [measure::greatest [list [dict get $limits high] [dict get $limits low] \
        [expr {$latest + 100e-12 + 2 * $delay}]]]
    set half [expr {ceil($half / 0.5e-9 - 1e-6) * 0.5e-9}]
    return $half
}

# Largest time step of each run. Near t_close the shadow latch decides within
# a few ps, and at 50 ps steps the ff close edge came 10 ps early against
# 2 ps steps, so the fine arrivals of the steps take 10 ps.
proc silent::steps {kind times open close} {
    variable longest
    variable closest
    variable near
    set result {}
    foreach time $times {
        set fine [expr {$kind eq "step" && (abs($time - $open) <= $near + 1e-15 || abs($time - $close) <= $near + 1e-15)}]
        lappend result [expr {$fine ? $closest : $longest}]
    }
    return $result
}

# DECKS
# compose reads "-1e-10 -2e-10" as one difference, so every value is bracketed.
proc silent::values {list} {
    set text {}
    foreach value $list { lappend text [format (%.6e) $value] }
    return [join $text]
}

# One .control loop per D edge and history. Every run has three CLK edges,
# e0, e1 and the test edge e2, and D moves from the old to the new level at
# the arrival after e2. The hold history keeps D at the old level from the
# start, so Q and the shadow latch hold it at e2. The turn history stores the
# new level at e0 and e1 and moves D to the old one in the low phase before
# e2, so Q and the shadow latch turn over at e2 before the late D comes.
proc silent::deck {cell limits vdd header netlist blocks} {
    variable load
    variable missing
    set half [timing $limits]
    set period [expr {2 * $half}]
    set ramp [expr {[dict get $limits clock_slew] / 0.6}]
    set e0 0.5e-9
    set test [expr {$e0 + 2 * $period}]
    set sample [expr {$test + $period - 150e-12}]
    set stop [expr {$sample + 50e-12}]
    set turn [expr {$e0 + 1.75 * $period}]

    set clock [list 0 0]
    foreach k {0 1 2} {
        set rise [expr {$e0 + $k * $period}]
        lappend clock [expr {$rise - $ramp / 2}] 0 [expr {$rise + $ramp / 2}] $vdd \
            [expr {$rise + $half - $ramp / 2}] $vdd [expr {$rise + $half + $ramp / 2}] 0
    }
    set text "* silent sweep for $cell\n.include $header\n[join [spice::netlist_lines $netlist] \n]\n"
    append text "Vdd VPWR 0 $vdd\nXdut CLK D 0 0 VPWR VPWR Q ERR $cell\n"
    append text [format "Cq Q 0 %.4g\nCe ERR 0 2f\n" $load]
    append text [window::pwl Vclk CLK $clock] "Vd D 0 PWL(0 0 1n 0)\n"
    append text ".control\nset num_threads=1\nlet missing = $missing\nlet run = 0\n"
    append text [format "let test = %.6e\nlet ramp = %.6e\n" $test $ramp]

    foreach block $blocks {
        lassign $block edge history kind times widths
        set old [expr {$edge eq "rise" ? 0 : $vdd}]
        set new [expr {$edge eq "rise" ? $vdd : 0}]
        set start [expr {$history eq "hold" ? $old : $new}]
        append text "\n* $kind $edge $history\n"
        append text "compose arrivals values [values $times]\n"
        append text "compose steps values [values [steps $kind $times [dict get $limits open_$edge] [dict get $limits close_$edge]]]\n"
        if {$kind eq "pulse"} { append text "compose widths values [values $widths]\n" }
        append text "let k = 0\nwhile k lt length(arrivals)\n"
        append text "  let d0 = test + arrivals\[k\] - ramp/2\n  let d1 = d0 + ramp\n"
        set points [format "0 %g %.6e %g %.6e %g" $start [expr {$turn - $ramp / 2}] $start [expr {$turn + $ramp / 2}] $old]
        if {$kind eq "pulse"} {
            append text "  let p0 = d0 + widths\[k\]\n  let p1 = p0 + ramp\n"
            append text "  alter @vd\[pwl\] = \[ $points \$&d0 $old \$&d1 $new \$&p0 $new \$&p1 $old \]\n"
        } else {
            append text "  alter @vd\[pwl\] = \[ $points \$&d0 $old \$&d1 $new \]\n"
        }
        append text "  let hmax = steps\[k\]\n"
        append text [format "  tran 1p %.6e 0 \$&hmax\n" $stop]
        append text "  let q_before = missing\n  let q_end = missing\n  let err_end = missing\n  let tcq = missing\n"
        append text [format "  meas tran q_before find v(Q) at=%.6e\n" [expr {$test - 50e-12}]]
        append text [format "  meas tran q_end find v(Q) at=%.6e\n" $sample]
        append text [format "  meas tran err_end find v(ERR) at=%.6e\n" $sample]

        # A measure that finds no crossing voids the run, so CLK to Q is
        # measured only when Q ends past the middle on the new side after
        # holding the old level.
        if {$kind eq "step" && $history eq "hold"} {
            set side [expr {$edge eq "rise" ? "gt" : "lt"}]
            append text [format "  if q_end %s %g\n" $side [expr {$vdd / 2}]]
            append text [format "    meas tran tcq trig v(CLK) val=%g td=%.6e rise=1 targ v(Q) val=%g td=%.6e %s=1\n" \
                [expr {$vdd / 2}] [expr {$test - 100e-12}] [expr {$vdd / 2}] [expr {$test - 100e-12}] $edge]
            append text "  end\n"
        }
        append text "  echo run \$&run \$&q_before \$&q_end \$&err_end \$&tcq\n"
        append text "  destroy all\n  let run = run + 1\n  let k = k + 1\nend\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# RESULTS
# Each "run" line of OUTPUT, in order, with its five numbers.
proc silent::runs {output count} {
    set runs {}
    foreach line [split $output \n] {
        if {![regexp {^run\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} { error "silent: unparsed line '$line'" }
        foreach field [lrange $fields 1 end] {
            if {![measure::finite $field]} { error "silent: unparsed line '$line'" }
        }
        if {[lindex $fields 1] != [llength $runs]} { error "silent: run [lindex $fields 1] out of order" }
        lappend runs [lrange $fields 2 end]
    }
    if {[llength $runs] != $count} { error "silent: [llength $runs] runs of $count" }
    return $runs
}

# A level as 0 or 1; a level in between or a missing one is no answer.
proc silent::level {name volts vdd} {
    variable missing
    if {$volts == $missing} { error "silent: $name has no level" }
    set share [expr {$volts / $vdd}]
    if {$share <= 0.1 && $share >= -0.1} { return 0 }
    if {$share >= 0.9 && $share <= 1.1} { return 1 }
    error "silent: $name left at [format %.2f $share] of the supply"
}

# Judges one run. CASE is a dict of kind (step or pulse), edge, history,
# arrival and width; RUN holds Q before the test edge, Q and ERR at the end and
# CLK to Q. Q must start at the old level after the hold history and at the
# new one after the turn history. A step must leave the new level up to
# t_close and the old one after it; a pulse must leave the old level. Only a
# step after the hold history moves Q to the new level, so only it can be
# late. Returns the verdict (ok, flagged, silent or late), the Q level and
# CLK to Q.
proc silent::judge {case run limits vdd} {
    variable missing
    lassign $run before after err tcq
    set edge [dict get $case edge]
    set name "[dict get $case kind] $edge [dict get $case history] [format %.1f [expr {[dict get $case arrival] * 1e12}]] ps"
    if {[dict get $case kind] eq "pulse"} { append name [format " wide %.0f ps" [expr {[dict get $case width] * 1e12}]] }
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set first [expr {[dict get $case history] eq "hold" ? $old : 1 - $old}]
    if {[level "Q before the $name" $before $vdd] != $first} { error "silent: $name found Q at [expr {$first ? 0 : 1}] before the edge" }
    set q [level "Q of the $name" $after $vdd]
    set e [level "ERR of the $name" $err $vdd]
    set moved [expr {$q != $first && $first == $old}]
    if {[dict get $case kind] eq "pulse"} {
        set want $old
    } else {
        set want [expr {[dict get $case arrival] <= [dict get $limits close_$edge] + 1e-15 ? 1 - $old : $old}]
    }
    if {$moved && [dict get $case kind] eq "step"} {
        if {$tcq == $missing || $tcq <= 0} { error "silent: $name has no CLK to Q" }
    } else {
        set tcq $missing
    }
    if {$q != $want} {
        return [list [expr {$e ? "flagged" : "silent"}] $q $tcq]
    }
    if {$moved && [dict get $case kind] eq "step" && !$e && $tcq > 1.1 * [dict get $limits delay_$edge]} {
        return [list late $q $tcq]
    }
    return [list [expr {$e ? "flagged" : "ok"}] $q $tcq]
}

# Counts and worst cases over every case and its run. The worst late case
# has the largest ratio of CLK to Q to Liberty. Silent cases are grouped by
# kind, edge and history, each group with its first and last arrival (steps)
# or width (pulses).
proc silent::figures {cases runs limits vdd} {
    set counts [dict create silent 0 late 0]
    set worst {}
    set groups {}
    set lines {}
    foreach case $cases run $runs {
        lassign [judge $case $run $limits $vdd] verdict q tcq
        set key "[dict get $case kind] [dict get $case edge] [dict get $case history]"
        if {$verdict in {silent late}} { dict incr counts $verdict }
        if {$verdict eq "silent"} {
            set arrival [dict get $case [expr {[dict get $case kind] eq "pulse" ? "width" : "arrival"}]]
            if {[dict exists $groups $key]} {
                lassign [dict get $groups $key] count first last
                dict set groups $key [list [incr count] [expr {min($first, $arrival)}] [expr {max($last, $arrival)}]]
            } else {
                dict set groups $key [list 1 $arrival $arrival]
            }
        }
        if {$verdict eq "late"} {
            set ratio [expr {$tcq / [dict get $limits delay_[dict get $case edge]]}]
            if {$worst eq "" || $ratio > [lindex $worst 0]} {
                set worst [list $ratio $key [dict get $case arrival] $tcq]
            }
        }
    }
    dict for {key group} $groups {
        lassign $group count first last
        set what [expr {[string match pulse* $key] ? "pulses of widths" : "arrivals"}]
        lappend lines [format "silent %s: %d %s from %.1f to %.1f ps" $key $count $what [expr {$first * 1e12}] [expr {$last * 1e12}]]
    }
    if {$worst ne ""} {
        lassign $worst ratio key arrival tcq
        lappend lines [format "worst late %s: arrival %.1f ps, CLK to Q %.1f ps, %.3f of Liberty" \
            $key [expr {$arrival * 1e12}] [expr {$tcq * 1e12}] $ratio]
    }
    return [list $counts $lines]
}

# Latest arrival of each step edge and history that the main flop captured.
proc silent::captured {cases runs vdd} {
    set latest {}
    foreach case $cases run $runs {
        set edge [dict get $case edge]
        set old [expr {$edge eq "rise" ? 0 : 1}]
        if {[level "Q of the step $edge [dict get $case history]" [lindex $run 1] $vdd] == $old} continue
        set key "$edge [dict get $case history]"
        set arrival [dict get $case arrival]
        if {![dict exists $latest $key] || $arrival > [dict get $latest $key]} { dict set latest $key $arrival }
    }
    foreach edge {rise fall} {
        foreach history {hold turn} {
            if {![dict exists $latest "$edge $history"]} { error "silent: no $edge D after $history was captured" }
        }
    }
    return $latest
}

# Narrowest captured pulse of each polarity and history; none is no answer.
proc silent::narrowest {cases runs vdd} {
    set least {}
    foreach case $cases run $runs {
        set edge [dict get $case edge]
        set old [expr {$edge eq "rise" ? 0 : 1}]
        set key "$edge [dict get $case history]"
        if {[level "Q of the pulse $key" [lindex $run 1] $vdd] == $old} continue
        set width [dict get $case width]
        if {![dict exists $least $key] || $width < [dict get $least $key]} { dict set least $key $width }
    }
    foreach edge {rise fall} {
        foreach history {hold turn} {
            if {![dict exists $least "$edge $history"]} { error "silent: no $edge pulse after $history was captured" }
        }
    }
    return $least
}

# Pulses up to 200 ps, or up to the narrowest captured one where that is
# wider. The wider ones only search for a captured pulse, and their trailing
# edge falls where the steps are judged already.
proc silent::counted {cases runs least} {
    set keptCases {}
    set keptRuns {}
    foreach case $cases run $runs {
        set key "[dict get $case edge] [dict get $case history]"
        if {[dict get $case width] > max(200e-12, [dict get $least $key]) + 1e-15} continue
        lappend keptCases $case
        lappend keptRuns $run
    }
    return [list $keptCases $keptRuns]
}

# SWEEPS
proc silent::run {cell limits vdd dir name blocks} {
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts -nonewline $handle [deck $cell $limits $vdd $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $blocks]
    close $handle
    if {[catch {spice::batch $path [file join $dir $name.log]} output]} { error "silent: $output" }
    return $output
}

proc silent::main {cell} {
    variable widths
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} { error "silent: $name is not set" }
    }
    set vdd $::env(SIGNOFF_VDD)
    set dir $::env(SIGNOFF_DIR)
    set limits [limits $cell $::env(SIGNOFF_CORNER)]

    # steps
    set cases {}
    set blocks {}
    foreach edge {rise fall} {
        set times [arrivals [dict get $limits open_$edge] [dict get $limits close_$edge]]
        foreach history {hold turn} {
            lappend blocks [list $edge $history step $times {}]
            foreach time $times { lappend cases [dict create kind step edge $edge history $history arrival $time] }
        }
    }
    set cpu [window::children_cpu]
    set output [run $cell $limits $vdd $dir steps $blocks]
    set runs [runs $output [llength $cases]]

    # Pulses start a little before the latest captured arrival of their
    # leading edge, because CLK to Q there is already several times its
    # Liberty value and would hide a pulse the main flop can take.
    variable lead
    set latest [captured $cases $runs $vdd]
    dict for {key time} $latest { dict set latest $key [expr {$time - $lead}] }
    set pulseCases {}
    set blocks {}
    foreach edge {rise fall} {
        foreach history {hold turn} {
            set start [dict get $latest "$edge $history"]
            lappend blocks [list $edge $history pulse [lrepeat [llength $widths] $start] $widths]
            foreach width $widths {
                lappend pulseCases [dict create kind pulse edge $edge history $history arrival $start width $width]
            }
        }
    }
    set output [run $cell $limits $vdd $dir pulses $blocks]
    set pulseRuns [runs $output [llength $pulseCases]]
    set cpu [expr {[window::children_cpu] - $cpu}]
    set least [narrowest $pulseCases $pulseRuns $vdd]
    lassign [counted $pulseCases $pulseRuns $least] pulseCases pulseRuns

    lassign [figures [concat $cases $pulseCases] [concat $runs $pulseRuns] $limits $vdd] counts lines
    foreach line $lines { puts $line }
    dict for {key width} $least {
        puts [format "narrowest captured pulse %s: %.0f ps from %.1f ps" $key [expr {$width * 1e12}] \
            [expr {[dict get $latest $key] * 1e12}]]
    }
    puts [format "runs: %d steps and %d pulses in %.1f CPU seconds, %d pulses counted" [llength $cases] \
        [expr {4 * [llength $widths]}] $cpu [llength $pulseCases]]
    dict for {name value} $counts { puts "$name = $value" }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: silent.tcl CELL"; exit 2 }
    if {[catch {silent::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
