#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
source char/liberty.tcl
source char/comb.tcl

# A pulse on the input and an output that follows it after lag, with a
# straight ramp of span, starting from low and ending at last. Columns as the
# run gives them: time, input, output and two supply currents of 0.5 mA.
proc pulse_waves {first half slew lag span edge last} {
    set ramp [spice::ramp $slew]
    set stop [expr {$first + 2 * $half - 0.5 * $ramp}]
    set high [expr {$edge eq "rise" ? 1.0 : 0.0}]
    set low [expr {1.0 - $high}]
    set columns [list {} {} {} {} {}]
    for {set k 0} {$k * 1e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 1e-12}]
        set up [expr {min(1.0, max(0.0, ($t - $first + 0.5 * $ramp) / $ramp))}]
        set down [expr {min(1.0, max(0.0, ($t - $first - $half + 0.5 * $ramp) / $ramp))}]
        set rise [expr {min(1.0, max(0.0, ($t - $first - $lag + 0.5 * $span) / $span))}]
        set fall [expr {min(1.0, max(0.0, ($t - $first - $half - $lag + 0.5 * $span) / $span))}]
        set output [expr {$low + ($high - $low) * ($rise - $fall)}]
        if {$t > $first + $half + $lag + $span} { set output $last }
        foreach column {0 1 2 3 4} value [list $t [expr {$up - $down}] $output -0.5e-3 -0.5e-3] {
            lset columns $column end+1 $value
        }
    }
    return $columns
}

# LOGIC
near "OR of 0100" [comb::value "(A|B|C|D)" {A 0 B 1 C 0 D 0}] 1
near "OR of 0000" [comb::value "(A|B|C|D)" {A 0 B 0 C 0 D 0}] 0
near "negation" [comb::value "!(A&B)" {A 1 B 1}] 0
fails "pin missing from the state" {comb::value "(A|E)" {A 1}} {not given by the inputs}
fails "garbled function" {comb::value "(A|B;exit)" {A 1 B 0}} {not given by the inputs}
set sides [comb::sides "(A|B|C|D)" {A B C D} A]
near "OR: one side state" [llength $sides] 2
near "OR: side state all low" [expr {[lindex $sides 0] eq {B 0 C 0 D 0}}] 1
near "OR: positive unate" [expr {[comb::sense $sides] eq "positive_unate"}] 1
near "NAND: negative unate" [expr {[comb::sense [comb::sides "!(A&B)" {A B} A]] eq "negative_unate"}] 1
near "XOR: two side states" [llength [comb::sides "(A^B)" {A B} A]] 4
near "XOR: non unate" [expr {[comb::sense [comb::sides "(A^B)" {A B} A]] eq "non_unate"}] 1
fails "an input that never moves the output" {comb::sides "(A|!A|B)" {A B} B} {never moves}

# SETTLING
# 2% of the swing before each edge and at the end of each window.
set first 0.1e-9
set half 1e-9
set slew 0.06e-9
foreach {name last expected} {"ends 1.9% short" 0.019 1 "ends 2.1% short" 0.021 0} {
    lassign [pulse_waves $first $half $slew 0.15e-9 0.1e-9 rise $last] times input output
    near "rising output $name" [comb::settled $times $output rise $first $half $slew 1.0] $expected
}
foreach {name last expected} {"ends 1.9% short" 0.981 1 "ends 2.1% short" 0.979 0} {
    lassign [pulse_waves $first $half $slew 0.15e-9 0.1e-9 fall $last] times input output
    near "falling output $name" [comb::settled $times $output fall $first $half $slew 1.0] $expected
}
lassign [pulse_waves $first $half $slew 0.15e-9 1.9e-9 rise 0.0] times input output
near "output still moving at the second edge" [comb::settled $times $output rise $first $half $slew 1.0] 0

# ARCS
# Output 150 ps after the input, 100 ps ramps, so 60 ps from 20% to 80%;
# 1 mA for each whole window of 1 ns.
lassign [pulse_waves $first $half $slew 0.15e-9 0.1e-9 rise 0.0] times input output power bias
set supply {}
foreach a $power b $bias { lappend supply [expr {-($a + $b)}] }
set arcs [comb::arcs $times $input $output $supply rise $first $half $slew 1.0]
foreach edge {rise fall} {
    lassign [dict get $arcs $edge] delay transition energy duration
    near "$edge delay" $delay 0.15e-9 1e-6
    near "$edge transition" $transition 0.06e-9 1e-6
    near "$edge energy" $energy 1e-12 1e-6
    near "$edge window" $duration 1e-9 1e-6
}
lassign [pulse_waves $first $half $slew 0.15e-9 0.1e-9 fall 1.0] times input output
set arcs [comb::arcs $times $input $output $supply fall $first $half $slew 1.0]
near "inverting: the input's rise gives the output's fall" [lindex [dict get $arcs fall] 0] 0.15e-9 1e-6
fails "output that never moves" {comb::arcs $times $input [lrepeat [llength $times] 0.0] $supply rise $first $half $slew 1.0} {no rising crossing}

# SLOWER SIDE STATE
set early {rise {100e-12 50e-12 2e-14 1e-9} fall {300e-12 70e-12 1e-14 1e-9}}
set late {rise {120e-12 40e-12 3e-14 1e-9} fall {280e-12 90e-12 1e-15 1e-9}}
foreach {name first second} [list "early first" $early $late "late first" $late $early] {
    set worst [comb::slower $first $second]
    near "$name: rise from the slower" [lindex [dict get $worst rise] 0] 120e-12
    near "$name: rise transition with it" [lindex [dict get $worst rise] 1] 40e-12
    near "$name: fall from the slower" [lindex [dict get $worst fall] 0] 300e-12
    near "$name: fall energy with it" [lindex [dict get $worst fall] 2] 1e-14
}
fails "side state without a fall" {comb::slower $early {rise {120e-12 40e-12 3e-14 1e-9}}} {no fall arc}
fails "garbled delay" {comb::slower $early {rise {nan 40e-12 3e-14 1e-9} fall {280e-12 90e-12 1e-15 1e-9}}} {not a delay}

# RETRIES
# The stubbed run settles once the half period reaches settle.
set cell {output X supplies {VPWR VPB} slews {} loads {}}
set corner {period 2e-9}
set vdd 1.0
set calls 0
proc comb::run {pin side slew load half probes} {
    incr ::calls
    set last [expr {$half >= $::settle ? 0.0 : 0.5}]
    return [pulse_waves [comb::edge_time $slew] $half $slew [expr {$::settle - 0.2e-9}] 0.1e-9 rise $last]
}
set settle 1.5e-9
set point [comb::grid_point A {{B 0} rise} $slew 1e-15]
near "settles at twice the half period: runs" $calls 2
near "settles at twice the half period: window" [lindex [dict get $point rise] 3] 2e-9 1e-6
set calls 0
set settle 3.5e-9
set point [comb::grid_point A {{B 0} rise} $slew 1e-15]
near "settles at four times the half period: runs" $calls 3
set calls 0
set settle 4.5e-9
fails "never settles" {comb::grid_point A {{B 0} rise} $slew 1e-15} {does not settle within 4.00 ns}
near "never settles: runs" $calls 3

# LEAKAGE PRINT
set names {i(vvpwr) i(vvpb) v(x)}
set text "i(vvpwr) = -1.25e-12\ni(vvpb) = -3.0e-15\nv(x) = 1.79999e+00"
set values [comb::printed $text $names]
near "supply current" [lindex $values 0] -1.25e-12
near "output" [lindex $values 2] 1.79999
fails "garbled current" {comb::printed "i(vvpwr) = -1.2.5e-12\ni(vvpb) = -3.0e-15\nv(x) = 1.8" $names} {no value for i\(vvpwr\)}
fails "nan" {comb::printed "i(vvpwr) = nan\ni(vvpb) = -3.0e-15\nv(x) = 1.8" $names} {no value for i\(vvpwr\)}
fails "missing output" {comb::printed "i(vvpwr) = -1.25e-12\ni(vvpb) = -3.0e-15" $names} {no value for v\(x\)}
fails "empty print" {comb::printed "" $names} {no value}
near "high within 10%" [comb::settles 1.63 1 1.8] 1
near "high 10.6% short" [comb::settles 1.61 1 1.8] 0
near "low within 10%" [comb::settles 0.17 0 1.8] 1
near "low 10.6% up" [comb::settles 0.19 0 1.8] 0

# CAPACITANCE
near "charge over swing" [comb::charge_over_swing {0 1e-9 2e-9} {0 2e-6 0} 0 2e-9 1.8] [expr {2e-15 / 1.8}]
finish
TCL
