#!/bin/bash
# Judging, Liberty reading and deck of the silent sweep, on a stand-in for the cell without the PDK.
cd "$(dirname "$0")/../.."
work=build/tests/bench/silent
rm -rf "$work"; mkdir -p "$work/lib"
command -v ngspice > /dev/null || { echo "FAIL ngspice is not installed"; exit 1; }
tclsh /dev/stdin "$work" <<'TCL'
source tests/char/measure.tcl
source benches/silent.tcl
set work [file normalize [lindex $argv 0]]

# LIBERTY
foreach {case corner} {silent_sample tt_025C_1v80 silent_short_table ss_100C_1v60 silent_cut ff_n40C_1v95 window_sample nokit_q} {
    file copy -force tests/cases/bench/$case.lib $work/lib/almon__$corner.lib
}
cd $work
set limits [silent::limits almon__shadowff_1 tt_025C_1v80]
near delay_rise [dict get $limits delay_rise] 250e-12 1e-6
near delay_fall [dict get $limits delay_fall] 252.3e-12 1e-6
check close_rise [format %.3g [dict get $limits close_rise]] 6.4e-10
check open_fall [format %.3g [dict get $limits open_fall]] -1.6e-10
fails outside_table { silent::limits almon__shadowff_1 ss_100C_1v60 } {lies outside index_2 of table cell_fall}
fails cut_file { silent::limits almon__shadowff_1 ff_n40C_1v95 } {^liberty: }
fails no_q_arc { silent::limits almon__shadowff_1 nokit_q } {0 groups pin Q}
fails no_file { silent::limits almon__shadowff_1 nokit_corner } {no file lib/almon__nokit_corner.lib}
set table {cell_rise {} {index_1 {"0.01, 0.2"} index_2 {"0.005, 0.015, 0.035"} values {"0.2, 0.3, 0.7" "0.4, 0.5, 0.9"}} {}}
near corner_point [silent::lookup $table 0.01 0.005] 0.2
near middle [silent::lookup $table 0.105 0.025] 0.6
near last_point [silent::lookup $table 0.2 0.035] 0.9
fails below_table { silent::lookup $table 0.0099 0.01 } {lies outside index_1}
fails past_table { silent::lookup $table 0.1 0.0351 } {lies outside index_2}
fails garbled_table { silent::lookup [lreplace $table 2 2 {index_1 {"0.01, 0.2"} index_2 {"0.005, 0.015"} values {"0.2, x" "0.4, 0.5"}}] 0.1 0.01 } {has no entry}

# ARRIVALS
set times [silent::arrivals -100e-12 300e-12]
near first_arrival [lindex $times 0] -300e-12 1e-6
near last_arrival [lindex $times end] 400e-12 1e-6
check arrival_count [llength $times] [expr {29 + 21 + 21 - 2}]
set found 0
foreach time $times { if {abs($time - 298e-12) < 1e-16 || abs($time - 320e-12) < 1e-16} { incr found } }
check fine_at_close $found 2
check no_close_pair [expr {[llength [lsort -real -unique $times]] == [llength $times]}] 1

# JUDGING
# Runs are Q before the edge, Q and ERR at the end, CLK to Q.
set vdd 1.8
set step {kind step edge rise history hold arrival -200e-12}
check on_time [lindex [silent::judge $step {0 1.8 0 240e-12} $limits $vdd] 0] ok
check at_ratio [lindex [silent::judge $step {0 1.8 0 275e-12} $limits $vdd] 0] ok
check past_ratio [lindex [silent::judge $step {0 1.8 0 275.1e-12} $limits $vdd] 0] late
check late_flagged [lindex [silent::judge $step {0 1.8 1.8 400e-12} $limits $vdd] 0] flagged
set fall {kind step edge fall history hold arrival -200e-12}
check fall_ratio [lindex [silent::judge $fall {1.8 0 0 277.5e-12} $limits $vdd] 0] ok
check fall_past_ratio [lindex [silent::judge $fall {1.8 0 0 277.6e-12} $limits $vdd] 0] late
set turn {kind step edge fall history turn arrival 300e-12}
check turn_kept [lindex [silent::judge $turn {0 0 0 -1000} $limits $vdd] 0] ok
check turn_silent [lindex [silent::judge $turn {0 1.8 0 -1000} $limits $vdd] 0] silent
check turn_flagged [lindex [silent::judge $turn {0 1.8 1.8 -1000} $limits $vdd] 0] flagged
check turn_after_close [lindex [silent::judge [dict replace $turn arrival 400.1e-12] {0 1.8 0 -1000} $limits $vdd] 0] ok
check turn_never_late [lindex [silent::judge [dict replace $turn arrival -300e-12] {0 0 0 -1000} $limits $vdd] 0] ok
fails turn_not_turned { silent::judge $turn {1.8 1.8 0 -1000} $limits $vdd } {found Q at 1 before the edge}
set closing [dict replace $step arrival 640e-12]
check wrong_at_close [lindex [silent::judge $closing {0 0 0 -1000} $limits $vdd] 0] silent
check flagged_at_close [lindex [silent::judge $closing {0 0 1.8 -1000} $limits $vdd] 0] flagged
check wrong_early [lindex [silent::judge [dict replace $step arrival -300e-12] {0 0 0 -1000} $limits $vdd] 0] silent
set after [dict replace $step arrival 640.1e-12]
check old_after_close [lindex [silent::judge $after {0 0 0 -1000} $limits $vdd] 0] ok
check new_after_close [lindex [silent::judge $after {0 1.8 0 300e-12} $limits $vdd] 0] silent
set pulse {kind pulse edge fall history hold arrival -100e-12 width 60e-12}
set pulseTurn [dict replace $pulse history turn]
check pulse_turn_missed [lindex [silent::judge $pulseTurn {0 1.8 0 -1000} $limits $vdd] 0] ok
check pulse_turn_silent [lindex [silent::judge $pulseTurn {0 0 0 -1000} $limits $vdd] 0] silent
check pulse_missed [lindex [silent::judge $pulse {1.8 1.8 0 -1000} $limits $vdd] 0] ok
check pulse_silent [lindex [silent::judge $pulse {1.8 0 0 -1000} $limits $vdd] 0] silent
check pulse_flagged [lindex [silent::judge $pulse {1.8 0 1.8 -1000} $limits $vdd] 0] flagged
check level_edge [silent::level x 0.18 $vdd] 0
fails q_undecided { silent::judge $step {0 1.61 0 240e-12} $limits $vdd } {Q of the step rise hold -200.0 ps left at 0.89}
fails err_undecided { silent::judge $step {0 1.8 0.1801 240e-12} $limits $vdd } {ERR of the step rise hold -200.0 ps left at 0.10}
fails q_early { silent::judge $step {1.8 1.8 0 240e-12} $limits $vdd } {found Q at 1 before the edge}
fails q_missing { silent::judge $step {0 -1000 0 240e-12} $limits $vdd } {Q of the step rise hold -200.0 ps has no level}
fails no_delay { silent::judge $step {0 1.8 0 -1000} $limits $vdd } {has no CLK to Q}
fails over_supply { silent::judge $step {0 2.2 0 240e-12} $limits $vdd } {left at 1.22}

# worst late case in both orders, and silent groups
set other [dict replace $step arrival -150e-12]
foreach {name order} {first {0 1} second {1 0}} {
    set cases [list [lindex [list $step $other] [lindex $order 0]] [lindex [list $step $other] [lindex $order 1]]]
    set runs [list [lindex {{0 1.8 0 300e-12} {0 1.8 0 320e-12}} [lindex $order 0]] [lindex {{0 1.8 0 300e-12} {0 1.8 0 320e-12}} [lindex $order 1]]]
    lassign [silent::figures $cases $runs $limits $vdd] counts lines
    check worst_$name [lindex $lines end] {worst late step rise hold: arrival -150.0 ps, CLK to Q 320.0 ps, 1.280 of Liberty}
    check count_$name [dict get $counts late] 2
}
lassign [silent::figures [list $closing [dict replace $closing arrival 600e-12] $step] {{0 0 0 -1000} {0 0 0 -1000} {0 1.8 0 200e-12}} $limits $vdd] counts lines
check silent_count [dict get $counts silent] 2
check silent_group [lindex $lines 0] {silent step rise hold: 2 arrivals from 600.0 to 640.0 ps}
lassign [silent::figures [list $pulse [dict replace $pulse width 250e-12]] {{1.8 0 0 -1000} {1.8 0 0 -1000}} $limits $vdd] counts lines
check pulse_group [lindex $lines 0] {silent pulse fall hold: 2 pulses of widths from 60.0 to 250.0 ps}

# latest capture and narrowest pulse, least and greatest in both orders
set steps {}
set runs {}
foreach edge {rise fall} old {0 1.8} new {1.8 0} {
    foreach history {hold turn} {
        foreach arrival {-250e-12 -200e-12} {
            lappend steps [dict create kind step edge $edge history $history arrival $arrival]
            lappend runs [list $old $new 0 1e-10]
        }
    }
}
check latest [expr {[dict get [silent::captured $steps $runs $vdd] "fall hold"] == -200e-12}] 1
check latest_reversed [expr {[dict get [silent::captured [lreverse $steps] [lreverse $runs] $vdd] "fall hold"] == -200e-12}] 1
fails latest_none { silent::captured [lrange $steps 0 5] [lrange $runs 0 5] $vdd } {no fall D after turn was captured}
fails latest_undecided { silent::captured $steps [lreplace $runs 0 0 {0 0.9 0 1}] $vdd } {left at 0.50}
set wide [dict replace $pulse width 100e-12]
set cases {}
set runs {}
foreach edge {rise fall} old {0 1.8} new {1.8 0} {
    foreach history {hold turn} {
        lappend cases [dict replace $pulse edge $edge history $history] [dict replace $wide edge $edge history $history]
        lappend runs [list $old $new 1.8 -1000] [list $old $new 1.8 -1000]
    }
}
check narrowest [expr {[dict get [silent::narrowest $cases $runs $vdd] "fall turn"] == 60e-12}] 1
check narrowest_reversed [expr {[dict get [silent::narrowest [lreverse $cases] [lreverse $runs] $vdd] "fall turn"] == 60e-12}] 1
set wider [dict replace $pulse width 250e-12]
set widest [dict replace $pulse width 300e-12]
set least {"rise hold" 60e-12 "rise turn" 60e-12 "fall hold" 250e-12 "fall turn" 100e-12}
set kept [silent::counted [list $pulse $wider $widest [dict replace $wider history turn]] {a b c d} $least]
check counted_to_narrowest [lindex $kept 1] {a b}
fails narrowest_none { silent::narrowest [lrange $cases 0 5] [lrange $runs 0 5] $vdd } {no fall pulse after turn was captured}

# OUTPUT
check parsed [silent::runs "x\nrun 0 1 2 3 -1000\nrun 1 1 2 3 4e-10" 2] {{1 2 3 -1000} {1 2 3 4e-10}}
fails missing_run { silent::runs "run 0 1 2 3 4" 2 } {1 runs of 2}
fails out_of_order { silent::runs "run 1 1 2 3 4\nrun 0 1 2 3 4" 2 } {run 1 out of order}
fails short_line { silent::runs "run 0 1 2 3\nrun 1 1 2 3 4" 2 } {unparsed line 'run 0 1 2 3'}
fails garbled_line { silent::runs "run 0 1 nan 3 4\nrun 1 1 2 3 4" 2 } {unparsed line}
check bracketed [silent::values {-1e-10 2e-10}] {(-1.000000e-10) (2.000000e-10)}

# DECK ON THE STAND-IN
# Q is D 400 ps late and ERR is low, so CLK to Q is the arrival plus 400 ps
# after the hold history.
# A step is late past 1.1 times Liberty (rise after -125 ps, fall after
# -122.5 ps, both between two arrivals) up to t_close and silent after it.
set netlist [file join $root tests cases bench silent_dut.inc]
set blocks {}
set cases {}
set want [dict create silent 0 late 0]
foreach edge {rise fall} from {-125e-12 -122.5e-12} {
    set times [silent::arrivals [dict get $limits open_$edge] [dict get $limits close_$edge]]
    foreach history {hold} {
        lappend blocks [list $edge $history step $times {}]
        foreach time $times {
            lappend cases [dict create kind step edge $edge history $history arrival $time]
            if {$time > [dict get $limits close_$edge] + 1e-15} {
                dict incr want silent
            } elseif {$time > $from} {
                dict incr want late
            }
        }
    }
}
set handle [open stand_in.sp w]
puts $handle [silent::deck almon__shadowff_1 $limits $vdd [file join $root tests cases bench silent_header.spice] $netlist $blocks]
close $handle
set cpu [window::children_cpu]
set output [spice::batch stand_in.sp stand_in.log]
check cpu_counted [expr {[window::children_cpu] > $cpu}] 1
set runs [silent::runs $output [llength $cases]]
lassign [silent::figures $cases $runs $limits $vdd] counts lines
check stand_in_counts $counts $want
set worst [regexp {^worst late step rise hold: arrival 640.0 ps, CLK to Q (\S+) ps, (\S+) of Liberty$} [lindex $lines end] -> tcq ratio]
check stand_in_worst [expr {$worst && abs($tcq - 1040) < 20 && abs($ratio - $tcq / 250.0) < 0.001}] 1
set pulses [list [list rise hold pulse {-100e-12 -100e-12} {20e-12 200e-12}]]
set handle [open stand_in_pulses.sp w]
puts $handle [silent::deck almon__shadowff_1 $limits $vdd [file join $root tests cases bench silent_header.spice] $netlist $pulses]
close $handle
set runs [silent::runs [spice::batch stand_in_pulses.sp] 2]
set short [dict create kind pulse edge rise history hold arrival -100e-12 width 20e-12]
check stand_in_pulses [lindex [silent::figures [list $short [dict replace $short width 200e-12]] $runs $limits $vdd] 0] {silent 0 late 0}

# The stand-in keeps no state, so Q does not start the turn history at the
# new level and no run of it can be judged.
set handle [open stand_in_turn.sp w]
puts $handle [silent::deck almon__shadowff_1 $limits $vdd [file join $root tests cases bench silent_header.spice] $netlist [list [list fall turn step {-100e-12 -50e-12} {}]]]
close $handle
set runs [silent::runs [spice::batch stand_in_turn.sp] 2]
fails stand_in_turn { silent::figures [list [dict replace $turn arrival -100e-12] [dict replace $turn arrival -50e-12]] $runs $limits $vdd } {step fall turn -100.0 ps found Q at 1 before the edge}

# time steps: 10 ps for step arrivals within 20 ps of t_open or t_close,
# on the limit and just past it, 50 ps for pulses
set open -100e-12
set close 500e-12
check step_at_close [silent::steps step [list [expr {$close + 20e-12}] [expr {$close - 20e-12}]] $open $close] {1e-11 1e-11}
check step_past_close [silent::steps step [list [expr {$close + 20.1e-12}] [expr {$close - 20.1e-12}]] $open $close] {5e-11 5e-11}
check step_at_open [silent::steps step [list [expr {$open - 20e-12}] [expr {$open + 20.1e-12}]] $open $close] {1e-11 5e-11}
check pulse_at_close [silent::steps pulse [list $close] $open $close] {5e-11}
check deck_steps [regexp -all {compose steps values} [silent::deck almon__shadowff_1 $limits $vdd header.spice $netlist $blocks]] [llength $blocks]

# a deck that ngspice refuses
set handle [open garbled.sp w]
puts $handle [string map {"Cq Q 0" "Cq Q 0 0 0"} [silent::deck almon__shadowff_1 $limits $vdd [file join $root tests cases bench silent_header.spice] $netlist $blocks]]
close $handle
fails garbled_deck { spice::batch garbled.sp } {^ngspice}

finish
TCL
