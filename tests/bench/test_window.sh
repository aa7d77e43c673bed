#!/bin/bash
# Figures and Liberty reading of the window bench, without ngspice.
cd "$(dirname "$0")/../.."
tclsh <<'TCL'
source benches/window.tcl
set failures 0
proc check {name got want} {
    global failures
    if {$got ne $want} { puts "FAIL $name: got $got, want $want"; incr failures }
}
proc fails {name script} {
    global failures
    if {![catch {uplevel 1 $script} message]} { puts "FAIL $name: no error"; incr failures }
}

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
fails just_above_low { window::decide x 0.1001 }
fails just_below_high { window::decide x 0.8999 }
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
fails missing { window::figures [dict remove $base after_open_fall] }
fails unknown { window::figures [dict replace $base after_open_sideways 1] }
fails undecided { window::figures [dict replace $base before_close_rise 0.5] }
fails empty { window::greatest {} }

# LIBERTY
cd tests/cases/bench
file mkdir /tmp/window_test_lib/lib
file copy -force window_sample.lib /tmp/window_test_lib/lib/almon__tt_025C_1v80.lib
file copy -force window_no_hold.lib /tmp/window_test_lib/lib/almon__ss_100C_1v60.lib
file copy -force window_cut.lib /tmp/window_test_lib/lib/almon__ff_n40C_1v95.lib
cd /tmp/window_test_lib
set limits [window::limits almon__shadowff_1 tt_025C_1v80]
check open_rise [format %.3g [dict get $limits open_rise]] -6e-11
check open_fall [format %.3g [dict get $limits open_fall]] -1.6e-10
check close_rise [format %.3g [dict get $limits close_rise]] 6.4e-10
check close_fall [format %.3g [dict get $limits close_fall]] 4e-10
check high [format %.3g [dict get $limits high]] 6.6e-10
check low [format %.3g [dict get $limits low]] 7.5e-10
check slew [format %.3g [dict get $limits slew]] 1e-11
fails no_hold { window::limits almon__shadowff_1 ss_100C_1v60 }
fails cut_file { window::limits almon__shadowff_1 ff_n40C_1v95 }
fails no_cell { window::limits almon__nokit_1 tt_025C_1v80 }
fails no_file { window::limits almon__shadowff_1 nokit_corner }
file delete -force /tmp/window_test_lib

# DECK
set deck [lindex [window::deck almon__shadowff_1 $limits 1.8 header.spice netlist.spice] 0]
check measures [regexp -all -line {^\.meas tran} $deck] 14
check sorted_clock [expr {[regexp {Vclk CLK 0 PWL\(([^)]*)\)} $deck -> points] && [llength $points] > 40}] 1
set times {}
foreach {time level} $points { lappend times [string trimright $time n] }
check clock_in_order [expr {$times eq [lsort -real $times]}] 1
regexp {Vd D 0 PWL\(([^)]*)\)} $deck -> points
set times {}
foreach {time level} $points { lappend times [string trimright $time n] }
check data_in_order [expr {$times eq [lsort -real $times]}] 1

exit [expr {$failures > 0}]
TCL
