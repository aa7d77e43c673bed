#!/bin/bash
# Figures and Liberty reading of the window bench, without ngspice.
cd "$(dirname "$0")/../.."
work=build/tests/bench/window
rm -rf "$work"; mkdir -p "$work/lib"
tclsh /dev/stdin "$work" <<'TCL'
source tests/char/measure.tcl
source benches/window.tcl
set work [file normalize [lindex $argv 0]]
proc rounded {points} {
    set out {}
    foreach value $points { lappend out [format %.4g $value] }
    return $out
}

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

# last slews: the close cases and the high phase at its minimum
set last {}
foreach kind {before_close before_close_turn after_close after_close_turn min_high min_high_turn min_high_kit min_high_kit_turn} {
    set level [expr {[string match min_high* $kind] ? 1 : [dict get $base ${kind}_rise]}]
    foreach edge {rise fall} { dict set last ${kind}_$edge $level }
}
check last_clean [window::figures $last last] {err_close 1 err_after 0 err_minhigh 1}
foreach {edge other} {rise fall fall rise} {
    check last_close_turn_$edge [dict get [window::figures [dict replace $last before_close_turn_$edge 0] last] err_close] 0
    check last_after_turn_$edge [dict get [window::figures [dict replace $last after_close_turn_$edge 1] last] err_after] 1
    foreach kind {min_high min_high_turn min_high_kit min_high_kit_turn} {
        check last_${kind}_$edge [dict get [window::figures [dict replace $last ${kind}_$edge 0] last] err_minhigh] 0
    }
}
fails last_other_case { window::figures [dict replace $last short_high_rise 1] last } {unknown case short_high_rise}
fails last_missing { window::figures [dict remove $last before_close_turn_fall] last } {no result for before_close_turn_fall}
fails last_missing_kit { window::figures [dict remove $last min_high_kit_turn_rise] last } {no result for min_high_kit_turn_rise}
fails last_undecided_kit { window::figures [dict replace $last min_high_kit_fall 0.89] last } {min_high_kit_fall left ERR at 0.89}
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
check rows_rise [rounded [concat {*}[dict get $limits rows rise]]] {1e-11 2.823e-10 6.4e-10 5.4e-10 6e-11 1.3e-10}
check clock_slew [format %.3g [dict get $limits clock_slew]] 1e-11
check data_slew [format %.3g [dict get $limits data_slew]] 1e-11
set lastLimits [window::limits almon__shadowff_1 tt_025C_1v80 last]
check last_open_rise [format %.3g [dict get $lastLimits open_rise]] -1e-10
check last_open_fall [format %.3g [dict get $lastLimits open_fall]] -2.2e-10
check last_close_rise [format %.3g [dict get $lastLimits close_rise]] 6e-10
check last_close_fall [format %.3g [dict get $lastLimits close_fall]] 3.2e-10
check last_clock_slew [format %.4g [dict get $lastLimits clock_slew]] 2.823e-10
check last_data_slew [format %.4g [dict get $lastLimits data_slew]] 2.823e-10
check last_high [format %.3g [dict get $lastLimits high]] 6e-10
check last_low [format %.3g [dict get $lastLimits low]] 8.3e-10
check last_rows_fall [rounded [concat {*}[dict get $lastLimits rows fall]]] {1e-11 2.823e-10 4.3e-10 3.2e-10 1e-10 2.2e-10}

# Late arrival, t_close less m: first CLK slew, 10 ps D, windows 700 and 560
# ps, m 28 ps; last CLK slew, windows 710 and 530 ps, m 26.5 ps; last CLK
# slew and a 40 ps D, t_close 671.2 ps, windows 708.9 and 531.1 ps, m 26.6 ps.
check late_first_rise [format %.1f [expr {[window::late $limits rise 1e-11] * 1e12}]] 612.0
check late_first_fall [format %.1f [expr {[window::late $limits fall 1e-11] * 1e12}]] 372.0
check late_last_rise [format %.1f [expr {[window::late $lastLimits rise 1e-11] * 1e12}]] 653.5
check late_last_fall [format %.1f [expr {[window::late $lastLimits fall 1e-11] * 1e12}]] 403.5
check late_kit_rise [format %.1f [expr {[window::late $lastLimits rise 40e-12] * 1e12}]] 644.6
file copy -force [file join $root tests cases bench window_pulse_slews.lib] $work/lib/almon__nokit_pulse.lib
fails pulse_slews { window::limits almon__shadowff_1 nokit_pulse last } {min_pulse_width is at CLK slew}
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
check max_step [regexp -line {^\.tran 2p \S+n 0 10p$} $deck] 1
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
# Close cases with 282 ps ramps for both CLK and D (470 ps from rail to rail)
# and m = 27 ps, 5% of the 540 ps fall window; then the high phase at its
# last minimum (600 ps) with a 10 ps D at t_close - m of that D slew.
set lastDeck [lindex [window::deck almon__shadowff_1 $lastLimits 1.8 header.spice [file join $root spice almon__shadowff_1.spice] last] 0]
check last_measures [regexp -all -line {^\.meas tran} $lastDeck] 12
check last_no_other_cases [regexp {short_high|min_low|_open_|_kit} $lastDeck] 0
check last_no_driver [regexp {Xdrive|subckt sky130_fd_sc_hd} $lastDeck] 0
regexp {Vd D 0 PWL\(([^)]*)\)} $lastDeck -> lastPoints
lassign [lrange $lastPoints 2 5] begin unused end
check last_data_ramp [format %.0f [expr {([string trimright $end n] - [string trimright $begin n]) * 1e3}]] 471
regexp {Vclk CLK 0 PWL\(([^)]*)\)} $lastDeck -> clockPoints
lassign [lrange $clockPoints 2 5] begin unused end
check last_clock_ramp [format %.0f [expr {([string trimright $end n] - [string trimright $begin n]) * 1e3}]] 471
regexp {after_close_fall find v\(ERR\) at=(\S+)n} $lastDeck -> sample
set test [expr {$sample + 0.15 + 0.2823 / 0.6 / 2 - 4.0}]
check last_after_close_fall [lindex [moves_between $lastPoints [expr {$test + 0.01}] [expr {$test + 1.0}]] 0] [format %.3f [expr {$test + 0.347}]]

# Middle of the first CLK fall after a time, less that time, in ns.
proc high_after {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set t0 [string trimright $t0 n]
        set t1 [string trimright $t1 n]
        if {$v0 > $v1 && $t0 > $time} { return [format %.3f [expr {0.5 * ($t0 + $t1) - $time}]] }
    }
    return {}
}
foreach {kind wanted} {min_high_turn_rise {-2.000 0 0.654 1} min_high_fall {0.404 0}} {
    regexp "$kind find v\\(ERR\\) at=(\\S+)n" $lastDeck -> sample
    set test [expr {$sample + 0.15 + 0.2823 / 0.6 / 2 - 4.0}]
    set found {}
    foreach {middle level} [moves_between $lastPoints [expr {$test - 3.0}] [expr {$test + 1.5}]] {
        lappend found [format %.3f [expr {$middle - $test}]] $level
    }
    check last_moves_$kind $found $wanted
    check last_high_$kind [high_after $clockPoints $test] 0.600
}
# the pulse case's own 10 ps D ramp, 16.7 ps from rail to rail
regexp {min_high_fall find v\(ERR\) at=(\S+)n} $lastDeck -> sample
set test [expr {$sample + 0.15 + 0.2823 / 0.6 / 2 - 4.0}]
set ramp {}
foreach {t0 v0} [lrange $lastPoints 0 end-2] {t1 v1} [lrange $lastPoints 2 end] {
    set t0 [string trimright $t0 n]
    set t1 [string trimright $t1 n]
    if {$v0 != $v1 && $t0 > $test} { set ramp [format %.1f [expr {($t1 - $t0) * 1e3}]]; break }
}
check last_min_high_ramp $ramp 16.7

# KIT DRIVER
# D from the kit buffer, whose input moves its delay (50 and 40 ps) before
# the arrival: 644.6 ps for a rising D of 40 ps slew, and the fall's own.
set kitLimits [dict merge $lastLimits {kit_delay_rise 50e-12 kit_delay_fall 40e-12 kit_slew_rise 40e-12 kit_slew_fall 30e-12}]
lassign [window::deck almon__shadowff_1 $kitLimits 1.8 header.spice [file join $root spice almon__shadowff_1.spice] last kit] kitDeck unused unused unused expected
check kit_measures [regexp -all -line {^\.meas tran min_high_kit\w* find} $kitDeck] 4
check kit_arrivals [regexp -all -line {^\.meas tran at_min_high_kit\w* when v\(D\)=0.9 td=\S+ (rise|fall)=1$} $kitDeck] 4
check kit_no_linear [regexp {before_close|after_close|min_high_rise|min_high_turn} $kitDeck] 0
check kit_driver [regexp -line {^Xdrive DIN 0 0 VPWR VPWR D sky130_fd_sc_hd__buf_1$} $kitDeck] 1
check kit_subckt [regexp -line {^\.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X} $kitDeck] 1
check kit_source [regexp -line {^Vd DIN 0 PWL} $kitDeck] 1
regexp {Vd DIN 0 PWL\(([^)]*)\)} $kitDeck -> kitPoints
regexp {Vclk CLK 0 PWL\(([^)]*)\)} $kitDeck -> kitClock
regexp {at_min_high_kit_rise when v\(D\)=0.9 td=(\S+)n} $kitDeck -> test
check kit_expected_rise [format %.1f [expr {([dict get $expected at_min_high_kit_rise] - $test * 1e-9) * 1e12}]] 644.6
check kit_input_rise [lrange [moves_between $kitPoints [expr {$test - 1.0}] [expr {$test + 1.5}]] 0 1] [list [format %.3f [expr {$test + 0.5946}]] 1]
check kit_high_rise [high_after $kitClock $test] 0.600
regexp {at_min_high_kit_turn_fall when v\(D\)=0.9 td=(\S+)n} $kitDeck -> test
set lateFall [expr {[window::late $lastLimits fall 30e-12] - 40e-12}]
check kit_input_turn_fall [moves_between $kitPoints [expr {$test - 3.0}] [expr {$test + 1.5}]] \
    [list [format %.3f [expr {$test - 2.04}]] 1 [format %.3f [expr {$test + $lateFall * 1e9}]] 0]
fails kit_uncalibrated { window::deck almon__shadowff_1 $lastLimits 1.8 header.spice x last kit } {kit_slew_rise}
fails kit_none_first { window::deck almon__shadowff_1 $limits 1.8 header.spice x first kit } {no kit cases in set first}
fails kit_no_cell { window::kit_subckt sky130_fd_sc_hd__nokit_1 } {has no sky130_fd_sc_hd__nokit_1}
set keep $::env(PDK_ROOT)
set ::env(PDK_ROOT) [file join $work nokit]
fails kit_no_spice { window::kit_subckt sky130_fd_sc_hd__buf_1 } {no kit SPICE}
unset ::env(PDK_ROOT)
fails kit_no_root { window::kit_subckt sky130_fd_sc_hd__buf_1 } {PDK_ROOT is not set}
set ::env(PDK_ROOT) $keep

# Calibration of the kit buffer, and the times read back
set calibration [window::calibration almon__shadowff_1 1.8 header.spice [file join $root spice almon__shadowff_1.spice] 10e-12]
check calibration_clock [regexp -line {^Vclk CLK 0 1.8$} $calibration] 1
check calibration_measures [regexp -all -line {^\.meas tran (delay|slew)_(rise|fall) } $calibration] 4
set printed "delay_rise = 7.6e-11\ndelay_fall = 6.2e-11\nslew_rise = 6.6e-11\nslew_fall = 2.8e-11"
check read_times [window::read_times $printed {delay_rise slew_fall}] {delay_rise 7.6e-11 slew_fall 2.8e-11}
fails read_missing { window::read_times $printed {delay_rise slew_middle} } {gave no slew_middle}
fails read_garbled { window::read_times "delay_rise = 7.6e-1x" {delay_rise} } {gave no delay_rise}
fails read_negative { window::read_times "delay_rise = -1e-12" {delay_rise} } {delay_rise is -1e-12 s}
fails read_long { window::read_times "delay_rise = 1e-8" {delay_rise} } {delay_rise is 1e-08 s}
check read_just_short [window::read_times "delay_rise = 9.99e-9" {delay_rise}] {delay_rise 9.99e-9}

# Kit D at its arrival within 2 ps, on either side
set arrivals {at_a 1.000e-9 at_b 2.000e-9}
check arrived_within [window::arrived "at_a = 1.0019e-9\nat_b = 1.9981e-9" $arrivals] {}
fails arrived_late { window::arrived "at_a = 1.0021e-9\nat_b = 2e-9" $arrivals } {at_a came at 2.1 ps}
fails arrived_early { window::arrived "at_a = 1e-9\nat_b = 1.9979e-9" $arrivals } {at_b came at -2.1 ps}
fails arrived_missing { window::arrived "at_a = 1e-9" $arrivals } {gave no at_b}

# A close late enough that its slow D would reach the next half period
# stretches the period: 1.4 ns, m 70 ps and 1.085 ns ramps need 3.5 ns.
set slow [dict replace $lastLimits close_rise 1.4e-9 close_fall 1.4e-9 open_rise 0 open_fall 0 clock_slew 0.651e-9 data_slew 0.651e-9]
set slowDeck [lindex [window::deck almon__shadowff_1 $slow 1.8 header.spice [file join $root spice almon__shadowff_1.spice] last] 0]
regexp {before_close_rise find v\(ERR\) at=(\S+)n} $slowDeck -> first
regexp {before_close_turn_rise find v\(ERR\) at=(\S+)n} $slowDeck -> second
check slow_period [format %.3f [expr {($second - $first) / 2}]] 7.000

# RAMPS
check ramps_two [rounded [window::ramps {1e-9 1 0.2e-9 2e-9 0 0.2e-9} 1.8]] {0 0 9e-10 0 1.1e-09 1.8 1.9e-09 1.8 2.1e-09 0}
check ramps_own [rounded [window::ramps {1e-9 1 0.2e-9 2e-9 0 0.4e-9} 1.8]] {0 0 9e-10 0 1.1e-09 1.8 1.8e-09 1.8 2.2e-09 0}
check ramps_same_level [rounded [window::ramps {1e-9 0 0.2e-9 2e-9 1 0.2e-9} 1.8]] {0 0 1.9e-09 0 2.1e-09 1.8}
check ramps_touching [llength [window::ramps {1e-9 1 0.2e-9 1.2e-9 0 0.2e-9} 1.8]] 10
fails ramps_overlap { window::ramps {1e-9 1 0.2e-9 1.19e-9 0 0.2e-9} 1.8 } {starts before the one before it ends}
fails ramps_overlap_own { window::ramps {1e-9 1 0.2e-9 1.29e-9 0 0.4e-9} 1.8 } {starts before the one before it ends}

# CLK TO ERR
# The first arcs of ERR (1.1 and 1.3 ns at 0.7 fF) and Q (0.5 fF), with the
# late arrivals of both D edges at the first D slew.
file copy -force [file join $root tests cases bench window_arc.lib] $work/lib/almon__nokit_arc.lib
file copy -force [file join $root tests cases bench window_arc_slews.lib] $work/lib/almon__nokit_arc_slews.lib
set points [window::arc_points almon__shadowff_1 nokit_arc]
check arc_count [dict size $points] 2
set p0 [dict get $points first]
set p1 [dict get $points last]
check arc_stated [list [format %.3g [dict get $p0 stated]] [format %.3g [dict get $p1 stated]]] {1.1e-09 1.3e-09}
check arc_loads [list [format %.3g [dict get $p0 load_err]] [format %.3g [dict get $p0 load_q]]] {7e-16 5e-16}
check arc_late_first [list [format %.1f [expr {[dict get $p0 late_rise] * 1e12}]] [format %.1f [expr {[dict get $p0 late_fall] * 1e12}]]] {612.0 372.0}
check arc_late_last [list [format %.1f [expr {[dict get $p1 late_rise] * 1e12}]] [format %.1f [expr {[dict get $p1 late_fall] * 1e12}]]] {653.5 403.5}
check arc_slews [rounded [list [dict get $p0 clock_slew] [dict get $p1 clock_slew] [dict get $p1 data_slew]]] {1e-11 2.823e-10 1e-11}
fails arc_other_slew { window::arc_points almon__shadowff_1 nokit_arc_slews } {ERR arc is at CLK slew}
fails arc_no_pins { window::arc_points almon__shadowff_1 tt_025C_1v80 } {0 groups pin ERR|no rising_edge}

lassign [window::arc_deck almon__shadowff_1 $points 1.8 header.spice [file join $root spice almon__shadowff_1.spice]] arcDeck count
check arc_deck_count $count 2
check arc_max_step [regexp -line {^\.tran 2p \S+n 0 10p$} $arcDeck] 1
check arc_deck_delays [regexp -all -line {^\.meas tran arc_\d_(rise|fall) trig v\(CLK\) val=0.9 td=\S+ rise=1 targ v\(ERR\) val=0.9 td=\S+ rise=1$} $arcDeck] 4
check arc_deck_levels [regexp -all -line {^\.meas tran level_\d_(rise|fall) find v\(ERR\)} $arcDeck] 4
check arc_deck_loads [regexp -line {^Cq Q 0 5e-16$} $arcDeck][regexp -line {^Ce ERR 0 7e-16$} $arcDeck] 11
regexp {Vd D 0 PWL\(([^)]*)\)} $arcDeck -> arcPoints
regexp {Vclk CLK 0 PWL\(([^)]*)\)} $arcDeck -> arcClock
foreach {name wanted} {arc_0_fall 0.372 arc_1_rise 0.654} {
    regexp "$name trig v\\(CLK\\) val=0.9 td=(\\S+)n" $arcDeck -> td
    regexp {^arc_1} $name
    set ramp [expr {[string match arc_1* $name] ? 0.2823 / 0.6 : 0.01 / 0.6}]
    set test [expr {$td + $ramp}]
    check arc_deck_$name [lindex [moves_between $arcPoints [expr {$test + 0.001}] [expr {$test + 1.5}]] 0] [format %.3f [expr {$test + $wanted}]]
}
# 1.5 times the greater ERR arc (1.95 ns), its CLK ramp (0.47 ns) and 0.3 ns
# give 3 ns half periods
regexp {arc_0_rise trig v\(CLK\) val=0.9 td=(\S+)n} $arcDeck -> first
regexp {arc_0_fall trig v\(CLK\) val=0.9 td=(\S+)n} $arcDeck -> second
check arc_deck_period [format %.3f [expr {($second - $first) / 2}]] 6.000

# The slower D edge over the Liberty, in both orders; a missing delay fails.
check arc_fall_slower [rounded [window::arc_figures {arc_0_rise 1.1e-9 arc_0_fall 1.21e-9 arc_1_rise 1.3e-9 arc_1_fall 1.2e-9} $points]] {1.1 1}
check arc_rise_slower [rounded [window::arc_figures {arc_0_rise 1.21e-9 arc_0_fall 1.1e-9 arc_1_rise 1.2e-9 arc_1_fall 1.3e-9} $points]] {1.1 1}
fails arc_missing { window::arc_figures {arc_0_rise 1.1e-9 arc_0_fall 1.21e-9 arc_1_rise 1.3e-9} $points } {no CLK to ERR for arc_1_fall}

finish
TCL
