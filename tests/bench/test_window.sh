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
foreach kind {before_open after_open before_close after_close min_high short_high min_low} {
    foreach edge {rise fall} {
        dict set base ${kind}_$edge [dict get {before_open 0 after_open 1 before_close 1 after_close 0 min_high 1 short_high 0 min_low 0.05} $kind]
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
    check after_$edge [dict get [window::figures [dict replace $base after_close_$edge 1]] err_after] 1
    check minhigh_$edge [dict get [window::figures [dict replace $base min_high_$edge 0]] err_minhigh] 0
    check shorthigh_$edge [dict get [window::figures [dict replace $base short_high_$edge 1]] err_shorthigh] 1
    check minlow_$edge [dict get [window::figures [dict replace $base min_low_$edge 0.95]] glitch_minlow] 1
}

# missing, unknown and undecided results
fails missing { window::figures [dict remove $base after_open_fall] } {no result for after_open_fall}
fails unknown { window::figures [dict replace $base after_open_sideways 1] } {unknown case after_open_sideways}
fails undecided { window::figures [dict replace $base before_close_rise 0.5] } {before_close_rise left ERR at 0.50}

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
check slew [format %.3g [dict get $limits slew]] 1e-11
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
check measures [regexp -all -line {^\.meas tran} $deck] 14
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

finish
TCL
