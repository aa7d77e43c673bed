#!/bin/bash
# Figures and Liberty reading of the window bench, without ngspice.
cd "$(dirname "$0")/../.."
work=build/tests/bench/window
rm -rf "$work"; mkdir -p "$work/lib"
tclsh /dev/stdin "$work" <<'TCL'
source tests/char/measure.tcl
source benches/window.tcl
set work [file normalize [lindex $argv 0]]

# LEVELS
set base {}
set expected {before_open 0 after_open 1 before_close 1 before_close_turn 1 after_close 0 after_close_turn 0 min_high 1 short_high 0 min_low 0.05}
foreach kind [dict keys $expected] {
    foreach edge {rise fall} {
        dict set base ${kind}_$edge [dict get $expected $kind]
    }
}
set f [window::figures $base]
check clean [dict values $f] {0 1 1 0 1 0 0}

# decided levels just inside and outside the limits
check low_limit [window::decide x 0.1] 0
check high_limit [window::decide x 0.9] 1
fails just_above_low { window::decide x 0.1001 } {left ERR at 0.10 }
fails just_below_high { window::decide x 0.8999 } {left ERR at 0.90 }
check glitch_limit [dict get [window::figures [dict replace $base min_low_rise 0.1]] glitch_minlow] 0
check glitch_past [dict get [window::figures [dict replace $base min_low_rise 0.1001]] glitch_minlow] 1

# worst and least over the two edges, in both orders
foreach {edge other} {rise fall fall rise} {
    check before_$edge [dict get [window::figures [dict replace $base before_open_$edge 1]] err_before] 1
    check open_$edge [dict get [window::figures [dict replace $base after_open_$edge 0]] err_open] 0
    check close_$edge [dict get [window::figures [dict replace $base before_close_$edge 0]] err_close] 0
    check close_turn_$edge [dict get [window::figures [dict replace $base before_close_turn_$edge 0]] err_close] 0
    check after_$edge [dict get [window::figures [dict replace $base after_close_$edge 1]] err_after] 1
    check after_turn_$edge [dict get [window::figures [dict replace $base after_close_turn_$edge 1]] err_after] 1
    check minhigh_$edge [dict get [window::figures [dict replace $base min_high_$edge 0]] err_minhigh] 0
    check shorthigh_$edge [dict get [window::figures [dict replace $base short_high_$edge 1]] err_shorthigh] 1
    check minlow_$edge [dict get [window::figures [dict replace $base min_low_$edge 0.95]] glitch_minlow] 1
}

# missing, unknown and undecided results
fails missing { window::figures [dict remove $base after_open_fall] } {no result for after_open_fall}
fails unknown { window::figures [dict replace $base after_open_sideways 1] } {unknown case after_open_sideways}
fails undecided { window::figures [dict replace $base before_close_rise 0.5] } {before_close_rise left ERR at 0.50}
fails missing_turn { window::figures [dict remove $base after_close_turn_rise] } {no result for after_close_turn_rise}

# last slews: the close cases alone
set last {}
foreach kind {before_close before_close_turn after_close after_close_turn} {
    foreach edge {rise fall} { dict set last ${kind}_$edge [dict get $base ${kind}_$edge] }
}
check last_clean [window::figures $last last] {err_close 1 err_after 0}
foreach {edge other} {rise fall fall rise} {
    check last_close_turn_$edge [dict get [window::figures [dict replace $last before_close_turn_$edge 0] last] err_close] 0
    check last_after_turn_$edge [dict get [window::figures [dict replace $last after_close_turn_$edge 1] last] err_after] 1
}
fails last_other_case { window::figures [dict replace $last min_high_rise 1] last } {unknown case min_high_rise}
fails last_missing { window::figures [dict remove $last before_close_turn_fall] last } {no result for before_close_turn_fall}
fails no_set { window::figures $last middle } {no set of slews 'middle'}
fails no_set_main { window::main almon__shadowff_1 middle } {no set of slews 'middle'}

# LIBERTY
foreach {case corner} {window_sample tt_025C_1v80 window_no_hold ss_100C_1v60 window_cut ff_n40C_1v95} {
    file copy -force tests/cases/bench/$case.lib $work/lib/almon__$corner.lib
}
cd $work
set limits [window::limits almon__shadowff_1 tt_025C_1v80]
check open_rise [format %.3g [dict get $limits open_rise]] -6e-11
check open_fall [format %.3g [dict get $limits open_fall]] -1.6e-10
check close_rise [format %.3g [dict get $limits close_rise]] 6.4e-10
check close_fall [format %.3g [dict get $limits close_fall]] 4e-10
check high [format %.3g [dict get $limits high]] 6.6e-10
check low [format %.3g [dict get $limits low]] 7.5e-10
check clock_slew [format %.3g [dict get $limits clock_slew]] 1e-11
check data_slew [format %.3g [dict get $limits data_slew]] 1e-11
set lastLimits [window::limits almon__shadowff_1 tt_025C_1v80 last]
check last_open_rise [format %.3g [dict get $lastLimits open_rise]] -1e-10
check last_open_fall [format %.3g [dict get $lastLimits open_fall]] -2.2e-10
check last_close_rise [format %.3g [dict get $lastLimits close_rise]] 6e-10
check last_close_fall [format %.3g [dict get $lastLimits close_fall]] 3.2e-10
check last_clock_slew [format %.4g [dict get $lastLimits clock_slew]] 2.823e-10
check last_data_slew [format %.4g [dict get $lastLimits data_slew]] 2.823e-10
fails no_hold { window::limits almon__shadowff_1 ss_100C_1v60 } {has no hold_rising arc}
fails cut_file { window::limits almon__shadowff_1 ff_n40C_1v95 } {^liberty: }
fails no_cell { window::limits almon__nokit_1 tt_025C_1v80 } {0 groups cell almon__nokit_1}
fails no_file { window::limits almon__shadowff_1 nokit_corner } {no file lib/almon__nokit_corner.lib}
set table {rise_constraint {} {index_1 {"0.01, 0.5"} values {"0.06"}} {}}
check index_first [libread::index $table index_1 0] 0.01
check index_second [libread::index $table index_1 1] 0.5
fails no_index { libread::index $table index_2 0 } {has no index_2}
fails index_past_end { libread::index $table index_1 2 } {has no index_1 entry 2}
fails garbled_index { libread::index [lreplace $table 2 2 {index_1 {"0.01x"} values {"0.06"}}] index_1 0 } {has no index_1 entry 0}

# DECK
set deck [lindex [window::deck almon__shadowff_1 $limits 1.8 header.spice [file join $root spice almon__shadowff_1.spice]] 0]
check measures [regexp -all -line {^\.meas tran} $deck] 18
check sorted_clock [expr {[regexp {Vclk CLK 0 PWL\(([^)]*)\)} $deck -> points] && [llength $points] > 40}] 1
set times {}
foreach {time level} $points { lappend times [string trimright $time n] }
check clock_in_order [expr {$times eq [lsort -real $times]}] 1
regexp {Vd D 0 PWL\(([^)]*)\)} $deck -> points
set times {}
foreach {time level} $points { lappend times [string trimright $time n] }
check data_in_order [expr {$times eq [lsort -real $times]}] 1

# PWL times keep 1 fs at 100 ns, so a 2 ps step is not rounded away
check pwl_resolution [window::pwl Vd D {0 0 113.8970004e-9 1.8}] "Vd D 0 PWL(0.000000n 0 113.897000n 1.8)\n"

# With the low phase at its minimum, D comes at t_open - m (m = 28 ps, 5% of
# the fall window), not half the low phase (375 ps) before the edge.
proc edge_before {points test} {
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set t0 [string trimright $t0 n]
        set t1 [string trimright $t1 n]
        set middle [expr {0.5 * ($t0 + $t1)}]
        if {$v0 != $v1 && $middle < $test && $middle > $test - 1.0} { set found [expr {($middle - $test) * 1e3}] }
    }
    return $found
}
foreach {edge arrival} {rise -88 fall -188} {
    regexp "min_low_$edge max v\\(ERR\\) from=(\\S+)n" $deck -> test
    check min_low_arrival_$edge [format %.0f [edge_before $points $test]] $arrival
}

# D edges (middle, ns, and the level after) within a span before a time
proc moves_between {points from to} {
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set middle [expr {0.5 * ([string trimright $t0 n] + [string trimright $t1 n])}]
        if {$v0 != $v1 && $middle > $from && $middle < $to} { lappend found [format %.3f $middle] [expr {$v1 > 0.9}] }
    }
    return $found
}

# Turn history: the reset edge stores the new level and D returns to the old
# one half a period (2 ns) before the test edge; the hold history moves D
# once, at the arrival (close 640 ps less m = 28 ps).
foreach {kind wanted} {before_close_turn_rise {-2.000 0 0.612 1} before_close_rise {0.612 1}} {
    regexp "$kind find v\\(ERR\\) at=(\\S+)n" $deck -> sample
    set test [expr {$sample + 0.15 + 1e-2 / 0.6 / 2 - 4.0}]
    set found {}
    foreach {middle level} [moves_between $points [expr {$test - 3.0}] [expr {$test + 1.5}]] {
        lappend found [format %.3f [expr {$middle - $test}]] $level
    }
    check moves_$kind $found $wanted
}
set turnStart [lindex [moves_between $points 0 1e9] 0]

# LAST SLEWS
# Close cases alone, with 282 ps ramps for both CLK and D (470 ps from rail
# to rail) and m = 27 ps, 5% of the 540 ps fall window.
set lastDeck [lindex [window::deck almon__shadowff_1 $lastLimits 1.8 header.spice [file join $root spice almon__shadowff_1.spice] last] 0]
check last_measures [regexp -all -line {^\.meas tran} $lastDeck] 8
check last_no_pulse_cases [regexp {min_high|short_high|min_low|_open_} $lastDeck] 0
regexp {Vd D 0 PWL\(([^)]*)\)} $lastDeck -> lastPoints
lassign [lrange $lastPoints 2 5] begin unused end
check last_data_ramp [format %.0f [expr {([string trimright $end n] - [string trimright $begin n]) * 1e3}]] 471
regexp {Vclk CLK 0 PWL\(([^)]*)\)} $lastDeck -> clockPoints
lassign [lrange $clockPoints 2 5] begin unused end
check last_clock_ramp [format %.0f [expr {([string trimright $end n] - [string trimright $begin n]) * 1e3}]] 471
regexp {after_close_fall find v\(ERR\) at=(\S+)n} $lastDeck -> sample
set test [expr {$sample + 0.15 + 0.2823 / 0.6 / 2 - 4.0}]
check last_after_close_fall [lindex [moves_between $lastPoints [expr {$test + 0.01}] [expr {$test + 1.0}]] 0] [format %.3f [expr {$test + 0.347}]]

# A close late enough that its slow D would reach the next half period
# stretches the period: 1.4 ns, m 70 ps and 1.085 ns ramps need 3.5 ns.
set slow [dict replace $lastLimits close_rise 1.4e-9 close_fall 1.4e-9 open_rise 0 open_fall 0 clock_slew 0.651e-9 data_slew 0.651e-9]
set slowDeck [lindex [window::deck almon__shadowff_1 $slow 1.8 header.spice [file join $root spice almon__shadowff_1.spice] last] 0]
regexp {before_close_rise find v\(ERR\) at=(\S+)n} $slowDeck -> first
regexp {before_close_turn_rise find v\(ERR\) at=(\S+)n} $slowDeck -> second
check slow_period [format %.3f [expr {($second - $first) / 2}]] 7.000

# RAMPS
proc rounded {points} {
    set out {}
    foreach value $points { lappend out [format %.4g $value] }
    return $out
}
check ramps_two [rounded [window::ramps {1e-9 1 2e-9 0} 0.2e-9 1.8]] {0 0 9e-10 0 1.1e-09 1.8 1.9e-09 1.8 2.1e-09 0}
check ramps_same_level [rounded [window::ramps {1e-9 0 2e-9 1} 0.2e-9 1.8]] {0 0 1.9e-09 0 2.1e-09 1.8}
check ramps_touching [llength [window::ramps {1e-9 1 1.2e-9 0} 0.2e-9 1.8]] 10
fails ramps_overlap { window::ramps {1e-9 1 1.19e-9 0} 0.2e-9 1.8 } {starts before the one before it ends}

finish
TCL
