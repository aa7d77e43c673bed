#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char/probe_margins
rm -rf "$work"; mkdir -p "$work"
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
source char/errflop.tcl
source char/cells/almon__shadowff_1.tcl
set vdd 1.8
set corner {window 0.45e-9 tail 0.6e-9 period 3.0e-9}
set runFolder [file normalize build/tests/char/probe_margins]
set handle [open $runFolder/owner w]
puts $handle [pid]
close $handle

# The transient is replaced by straight-line waves around the first CLK
# edge at te: Q leaves its start level and crosses half of VDD at te + q,
# ERR sits at err, w falls at te + close, and sh - shb is lean. A q or close
# of "never" leaves that net where it starts.
set q never
set qlast 0
set err 0.0
set close never
set lean 0.0
proc errflop::use_state {name} { set ::state $name }
proc spice::transient {sources loads stop probes path options} {
    set clock [dict get $sources vclk]
    foreach {time volts} $clock { if {$volts > 0} break; set before $time }
    set te [expr {$before + 0.5 * ([lindex $clock 4] - $before)}]
    # with qlast set, Q moves at the last rising CLK edge instead
    if {$::qlast} {
        set last 0
        foreach {time volts} $clock {
            if {$volts > 0 && $last == 0} { set te [expr {0.5 * ($before + $time)}] }
            set before $time
            set last $volts
        }
    }
    set start [expr {[dict get $::cell states $::state s] * $::vdd}]
    set times {}
    for {set k 0} {$k <= 400} {incr k} { lappend times [expr {$stop * $k / 400.0}] }
    set columns [list $times]
    foreach probe $probes {
        set column {}
        foreach t $times {
            switch -- $probe {
                v(q) {
                    if {$::q eq "never"} {
                        set v $start
                    } else {
                        set share [expr {min(1.0, max(0.0, 0.5 + ($t - $te - $::q) / 20e-12))}]
                        set v [expr {$start + ($::vdd - 2 * $start) * $share}]
                    }
                }
                v(err) { set v [expr {$t == 0 ? 0.0 : $::err}] }
                v(xdut.w) { set v [expr {$::close ne "never" && $t > $te + $::close ? 0.0 : $::vdd}] }
                v(xdut.sh) { set v [expr {0.9 + 0.5 * $::lean}] }
                v(xdut.shb) { set v [expr {0.9 - 0.5 * $::lean}] }
                default { set v 0.0 }
            }
            lappend column $v
        }
        lappend columns $column
    }
    return $columns
}
set limit [expr {1.1 * 300e-12}]
dict set errflop::references "fall 0.01e-9" 300e-12

# SETUP: Q's time inside its 10% push-out limit
set q [expr {$limit - 5e-12}]
lassign [errflop::setup_probe rise 0.01e-9 0.01e-9 300e-12 100e-12] verdict margin
near "setup 5 ps inside: pass" $verdict 1
near "setup 5 ps inside: margin" $margin 5e-12 1e-3
set q [expr {$limit + 0.1e-12}]
lassign [errflop::setup_probe rise 0.01e-9 0.01e-9 300e-12 100e-12] verdict margin
near "setup just past the limit: fail" $verdict 0
near "setup just past the limit: margin" $margin -0.1e-12 1e-2
set q [expr {$limit + 40e-12}]
lassign [errflop::setup_probe rise 0.01e-9 0.01e-9 300e-12 100e-12] verdict margin
near "Q 40 ps late still gives its margin" $margin -40e-12 1e-3
set q never
near "Q never crosses: fail without a margin" [errflop::setup_probe rise 0.01e-9 0.01e-9 300e-12 100e-12] 0

# HOLD: the shadow latch's lean a tenth of a tail after the window closes
set close 700e-12
set lean 0.3
set err 0.0
lassign [errflop::hold_probe rise switch 0.01e-9 0.01e-9 450e-12] verdict margin
near "hold, D rising: pass" $verdict 1
near "hold, D rising: lean counts as it is" $margin 0.3
lassign [errflop::hold_probe fall switch 0.01e-9 0.01e-9 450e-12] verdict margin
near "hold, D falling: lean counts reversed" $margin -0.3
set err 1.2
near "hold, ERR above half of VDD: fail" [lindex [errflop::hold_probe rise switch 0.01e-9 0.01e-9 450e-12] 0] 0
set close never
near "window never closes: no margin" [llength [errflop::hold_probe rise switch 0.01e-9 0.01e-9 450e-12]] 1
# The run ends 1695 ps after the edge, and the lean is read 60 ps after the
# window closes.
set close 1.60e-9
near "lean read just inside the run: margin" [llength [errflop::hold_probe rise switch 0.01e-9 0.01e-9 450e-12]] 2
set close 1.62e-9
near "lean read just past its end: no margin" [llength [errflop::hold_probe rise switch 0.01e-9 0.01e-9 450e-12]] 1
set close 700e-12
fails "cell data with one shadow net" {dict set cell shadow {sh}; errflop::hold_probe rise switch 0.01e-9 0.01e-9 450e-12} {not known}
source char/cells/almon__shadowff_1.tcl

# HIGH PHASE: the lesser of ERR's margin and Q's, taken at VDD per 10 ps
set err 1.2
set q [expr {$limit - 2e-12}]
lassign [errflop::high_probe rise switch 0.01e-9 459e-12 614e-12] verdict margin
near "ERR nearer its limit than Q: pass" $verdict 1
near "ERR nearer its limit than Q: ERR's margin" $margin 0.3
set err 1.6
set q [expr {$limit - 1e-12}]
lassign [errflop::high_probe rise switch 0.01e-9 459e-12 614e-12] verdict margin
near "Q nearer its limit than ERR: Q's margin" $margin 0.18 1e-3
set q [expr {$limit + 0.1e-12}]
lassign [errflop::high_probe rise switch 0.01e-9 459e-12 614e-12] verdict margin
near "Q just past its limit: fail" $verdict 0
set q [expr {$limit - 5e-12}]
set err 0.89
near "ERR just under half of VDD: fail" [lindex [errflop::high_probe rise switch 0.01e-9 459e-12 614e-12] 0] 0
set q never
near "Q never crosses: fail without a margin" [errflop::high_probe rise switch 0.01e-9 459e-12 614e-12] 0

# LOW PHASE: Q stored within its push-out limit after the short low phase
dict set errflop::references "rise 0.01e-9" 300e-12
set qlast 1
set err 0.0
set q [expr {$limit - 5e-12}]
near "low phase, Q 5 ps inside its limit: pass" [errflop::low_probe rise hold 0.01e-9 -200e-12 400e-12] 1
set q [expr {$limit + 0.1e-12}]
near "low phase, Q just past its limit: fail" [errflop::low_probe rise hold 0.01e-9 -200e-12 400e-12] 0
set q never
near "low phase, Q never crosses: fail" [errflop::low_probe rise hold 0.01e-9 -200e-12 400e-12] 0
set q [expr {$limit - 5e-12}]
set err 0.2
near "low phase, ERR glitch over 10% of VDD: fail" [errflop::low_probe rise hold 0.01e-9 -200e-12 400e-12] 0
set err 0.0
finish
TCL
