# Second opinion on the tt Liberty of almon__shadowff_1: one ngspice deck of
# its own, measured with .meas, on the netlist that the characteriser used.
# Writes FIGURES as "name value" lines, or nothing when the run fails.
# Usage: tclsh second_opinion.tcl LIBERTY RUN_FOLDER NETLIST FIGURES

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char libread.tcl]
source [file join $root char spice.tcl]
lassign $argv libertyPath runFolder netlist figuresPath
set work [file dirname $figuresPath]
file mkdir $work
file delete $figuresPath $figuresPath.part

# LIBERTY FIGURES
lassign [libread::load $libertyPath] attributes groups
set cell [libread::only [lindex $groups 0] cell almon__shadowff_1]
set q [libread::only $cell pin Q]
set err [libread::only $cell pin ERR]
set d [libread::only $cell pin D]
set clk [libread::only $cell pin CLK]
set qArc [libread::timing $q rising_edge]
set errArc [libread::timing $err rising_edge]
set stated(err_rise) [libread::entry [libread::only $errArc cell_rise] 0 0]
set stated(q_rise) [libread::entry [libread::only $qArc cell_rise] 0 0]
set stated(energy_q_rise) [libread::entry [libread::only [libread::only $q internal_power] rise_power] 0 0]
set stated(setup_rise) [libread::entry [libread::only [libread::timing $d setup_rising] rise_constraint] 0 0]
set stated(setup_fall) [libread::entry [libread::only [libread::timing $d setup_rising] fall_constraint] 0 0]
set stated(hold_fall) [libread::entry [libread::only [libread::timing $d hold_rising] fall_constraint] 0 0]
set stated(hold_rise) [libread::entry [libread::only [libread::timing $d hold_rising] rise_constraint] 0 0]
set stated(pulse_high) [libread::entry [libread::only [libread::timing $clk min_pulse_width] rise_constraint] 0 0]
set stated(pulse_low) [libread::entry [libread::only [libread::timing $clk min_pulse_width] fall_constraint] 0 0]
set qLoad [libread::index [libread::only $qArc cell_rise] index_2 0]
set errLoad [libread::index [libread::only $errArc cell_rise] index_2 0]
foreach group [libread::children $cell leakage_power] {
    if {[dict get [lindex $group 2] when] eq "!CLK&D&!Q"} { set stated(leakage) [dict get [lindex $group 2] value] }
}

# DECK
if {[catch {spice::models} models]} {
    puts stderr "second opinion: $models"
    exit 1
}
if {![file readable $netlist]} {
    puts stderr "second opinion: no netlist $netlist"
    exit 1
}

set vdd 1.8
# Late D at t_close - m, m the larger of 10 ps and 5% of the lesser window
set window [expr {min($stated(hold_rise) + $stated(setup_rise), $stated(hold_fall) + $stated(setup_fall))}]
set margin [expr {max(0.010, 0.05 * $window)}]
set late [expr {$stated(hold_fall) - $margin}]
set lateHold [expr {$stated(hold_rise) - $margin}]
set lines [list "* second opinion on almon__shadowff_1" ".lib $models tt" {*}[spice::netlist_lines $netlist] ".temp 25" \
    ".option method=gear reltol=1e-4" \
    "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" "vgnd vgnd 0 0" "vnb vnb 0 0" \
    "vclk clk 0 pwl(0 0 0.1n 0 0.1167n $vdd 2n $vdd 2.0167n 0)" \
    "vd d 0 $vdd" \
    "xdut clk d vgnd vnb vpb vpwr q err almon__shadowff_1" \
    "cq q 0 ${qLoad}p" "cerr err 0 ${errLoad}p" \
    ".ic v(xdut.s)=0 v(xdut.sh)=$vdd" \
    ".nodeset v(xdut.s)=0 v(xdut.sh)=$vdd" \
    "vclkb clkb 0 0" "vdb db 0 0" \
    "vpwrb vpwrb 0 $vdd" "vpbb vpbb 0 $vdd" \
    "xheld clkb db vgnd vnb vpbb vpwrb qb errb almon__shadowff_1" \
    "cqb qb 0 ${qLoad}p" "cerrb errb 0 ${errLoad}p" \
    ".ic v(xheld.s)=0 v(xheld.sh)=$vdd" \
    "vpwra vpwra 0 $vdd" "vpba vpba 0 $vdd" \
    "xafter clk d vgnd vnb vpba vpwra qa erra almon__shadowff_1" \
    "cqa qa 0 ${qLoad}p" "cerra erra 0 ${errLoad}p" \
    ".ic v(xafter.s)=0 v(xafter.sh)=0" \
    ".nodeset v(xafter.s)=0 v(xafter.sh)=0" \
    "vclko clko 0 0" "vdo do 0 $vdd" \
    "vpwro vpwro 0 $vdd" "vpbo vpbo 0 $vdd" \
    "xone clko do vgnd vnb vpbo vpwro qo erro almon__shadowff_1" \
    "cqo qo 0 ${qLoad}p" "cerro erro 0 ${errLoad}p" \
    ".ic v(xone.s)=$vdd v(xone.sh)=0" \
    ".nodeset v(xone.s)=$vdd v(xone.sh)=0" \
    ".control" "set num_threads=1" \
    "option gmin=1e-15" "op" "let leakage = -$vdd * (i(vpwr) + i(vpb))" "print leakage" \
    "option gmin=1e-12" "tran 1p 1.5n" \
    "meas tran q_rise trig v(clk) val=[expr {$vdd / 2}] rise=1 targ v(q) val=[expr {$vdd / 2}] rise=1" \
    "meas tran q_rise_after trig v(clk) val=[expr {$vdd / 2}] rise=1 targ v(qa) val=[expr {$vdd / 2}] rise=1" \
    "meas tran err_start find v(erra) at=0.09n" \
    "meas tran charge integ i(vpwr) from=0.09n to=1.5n" \
    "meas tran charge_b integ i(vpb) from=0.09n to=1.5n" \
    "let energy_q_rise = -$vdd * (charge + charge_b) - 0.5 * ${qLoad}e-12 * $vdd * $vdd" \
    "print energy_q_rise"]

# Late D with Q holding 0 (the second flop): D rises at t_close - m.
set edge 0.10833e-9
lappend lines \
    "alter @vdb\[pwl\] = \[ 0 0 [expr {$edge + $lateHold * 1e-9 - 0.0083e-9}] 0 [expr {$edge + $lateHold * 1e-9 + 0.0083e-9}] $vdd \]" \
    "alter @vclkb\[pwl\] = \[ 0 0 0.1n 0 0.1167n $vdd 3n $vdd 3.0167n 0 \]" \
    "tran 1p 3n" \
    "meas tran err_rise trig v(clkb) val=[expr {$vdd / 2}] rise=1 targ v(errb) val=[expr {$vdd / 2}] rise=1" \
    "alter @vclkb\[pwl\] = \[ 0 0 1 0 \]" "alter @vdb\[pwl\] = \[ 0 0 1 0 \]"

# Late D with Q holding 1 (the fourth flop): D falls at t_close - m.
lappend lines \
    "alter @vdo\[pwl\] = \[ 0 $vdd [expr {$edge + $late * 1e-9 - 0.0083e-9}] $vdd [expr {$edge + $late * 1e-9 + 0.0083e-9}] 0 \]" \
    "alter @vclko\[pwl\] = \[ 0 0 0.1n 0 0.1167n $vdd 3n $vdd 3.0167n 0 \]" \
    "tran 1p 3n" \
    "meas tran err_rise_fall trig v(clko) val=[expr {$vdd / 2}] rise=1 targ v(erro) val=[expr {$vdd / 2}] rise=1" \
    "alter @vclko\[pwl\] = \[ 0 0 1 0 \]" "alter @vdo\[pwl\] = \[ 0 $vdd 1 $vdd \]"

# Setup: D rises 2 ps earlier and 3 ps later than the table, CLK to Q against
# D long settled (measured above as q_rise).
# The edge sits at 0.5 ns here, so that a setup time of several hundred ps
# still starts D after time 0. The reference is D settled 300 ps earlier.
foreach {name offset} {setup_reference -300e-12 setup_early -2e-12 setup_late 3e-12} {
    set arrival [expr {0.40833e-9 + $edge - $stated(setup_rise) * 1e-9 + $offset}]
    lappend lines "alter @vd\[pwl\] = \[ 0 0 0.01n 0 [expr {$arrival - 0.0083e-9}] 0 [expr {$arrival + 0.0083e-9}] $vdd \]" \
        "alter @vclk\[pwl\] = \[ 0 0 0.5n 0 0.5167n $vdd 2n $vdd 2.0167n 0 \]" \
        "tran 1p 1.8n" \
        "meas tran $name trig v(clk) val=[expr {$vdd / 2}] rise=1 targ v(q) val=[expr {$vdd / 2}] rise=1"
}

# Hold for rising D with Q holding 0 at the edge (the second flop), the
# history that closes earlier and sets the table: 3 ps past the table no ERR,
# 3 ps short of it ERR.
foreach {name offset} {hold_after 3e-12 hold_before -3e-12} {
    set change [expr {$edge + $stated(hold_rise) * 1e-9 + $offset}]
    lappend lines "alter @vdb\[pwl\] = \[ 0 0 [expr {$change - 0.0083e-9}] 0 [expr {$change + 0.0083e-9}] $vdd \]" \
        "alter @vclkb\[pwl\] = \[ 0 0 0.1n 0 0.1167n $vdd 3n $vdd 3.0167n 0 \]" \
        "tran 1p 2.5n" \
        "meas tran $name max v(errb) from=0.1n to=2.5n"
}
lappend lines "alter @vclkb\[pwl\] = \[ 0 0 1 0 \]" "alter @vdb\[pwl\] = \[ 0 0 1 0 \]"

# Pulse high: late D with CLK high for the table's width and for 0.7 of it.
# The first run sets Q and the shadow latch to 1 and 0, as the switch history.
foreach {name share} {pulse_full 1.0 pulse_short 0.7} {
    set width [expr {$stated(pulse_high) * 1e-9 * $share}]
    lappend lines "alter @vd\[pwl\] = \[ 0 $vdd [expr {$edge + $late * 1e-9 - 0.0083e-9}] $vdd [expr {$edge + $late * 1e-9 + 0.0083e-9}] 0 \]" \
        "alter @vclk\[pwl\] = \[ 0 0 0.1n 0 0.1167n $vdd [expr {$edge + $width - 0.0083e-9}] $vdd [expr {$edge + $width + 0.0083e-9}] 0 \]" \
        "tran 1p 2.5n" \
        "meas tran $name find v(err) at=2.49n"
}
# Pulse low: D rises 1 ns into a 2 ns high phase, after t_close, and CLK is
# then low for the table's width. Q must rise within its push-out limit of
# q_rise at the next edge.
set fall [expr {$edge + 2e-9}]
set rise [expr {$fall + $stated(pulse_low) * 1e-9}]
lappend lines "alter @vd\[pwl\] = \[ 0 0 [expr {$edge + 1e-9 - 0.0083e-9}] 0 [expr {$edge + 1e-9 + 0.0083e-9}] $vdd \]" \
    "alter @vclk\[pwl\] = \[ 0 0 0.1n 0 0.1167n $vdd [expr {$fall - 0.0083e-9}] $vdd [expr {$fall + 0.0083e-9}] 0 [expr {$rise - 0.0083e-9}] 0 [expr {$rise + 0.0083e-9}] $vdd \]" \
    "tran 1p [expr {$rise + 1e-9}]" \
    "meas tran pulse_low_q trig v(clk) val=[expr {$vdd / 2}] rise=2 targ v(q) val=[expr {$vdd / 2}] rise=1"
lappend lines "quit" ".endc" ".end"
set deck [file join $work second_opinion.spice]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

# RUN
set log [file join $work second_opinion.log]
if {[catch {spice::batch $deck $log} text]} { error "$text (log $log)" }
if {[regexp -line {^Error|failed|aborted|timestep too small} $text problem]} { error "ngspice: $problem (log $log)" }

# FIGURES
# Written in full to a part file and then renamed, so that a reader never
# takes a cut or empty file for a result.
set figures {}
foreach name {leakage q_rise q_rise_after err_start energy_q_rise err_rise err_rise_fall setup_reference setup_early setup_late hold_after hold_before pulse_full pulse_short pulse_low_q} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "ngspice gave no $name (log $log)"
    }
    lappend figures "$name $value"
}
foreach name [array names stated] { lappend figures "stated_$name $stated($name)" }
lappend figures "late $late"
set handle [open $figuresPath.part w]
puts $handle [join $figures \n]
close $handle
file rename -force $figuresPath.part $figuresPath
