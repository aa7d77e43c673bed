# Second opinion on the tt Liberty of almon__errmerge4_1: a deck of its own,
# measured with .meas, on the netlist that the characteriser used.
# Writes FIGURES as "name value" lines, or nothing when the run fails.
# Usage: tclsh second_opinion_gate.tcl LIBERTY RUN_FOLDER NETLIST FIGURES

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char libread.tcl]
source [file join $root char spice.tcl]
lassign $argv libertyPath runFolder netlist figuresPath
set figuresPath [file normalize $figuresPath]
set work [file normalize [file dirname $figuresPath]]
file mkdir $work
file delete $figuresPath $figuresPath.part

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# LIBERTY FIGURES
# A to X at the second slew and the third load, and leakage.
lassign [libread::load $libertyPath] attributes groups
set cell [libread::only [lindex $groups 0] cell almon__errmerge4_1]
set x [libread::only $cell pin X]
foreach timing [libread::children $x timing] {
    if {[dict get [lindex $timing 2] related_pin] eq "A"} { set arc $timing }
}
if {![info exists arc]} { error "no arc from A in $libertyPath" }
set rise [libread::only $arc cell_rise]
set stated(rise) [libread::entry $rise 1 2]
set stated(fall) [libread::entry [libread::only $arc cell_fall] 1 2]
set slew [libread::index $rise index_1 1]
set load [libread::index $rise index_2 2]
set stated(leakage) [dict get [lindex $cell 2] cell_leakage_power]
foreach group [libread::children $cell leakage_power] {
    if {[dict get [lindex $group 2] when] eq "!A&!B&!C&!D"} { set stated(leakage_low) [dict get [lindex $group 2] value] }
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

# A rises at 1 ns and falls at 3 ns, a straight ramp over slew / 0.6.
set vdd 1.8
set ramp [expr {$slew / 0.6}]
set a "pwl(0 0 [expr {1.0 - $ramp / 2}]n 0 [expr {1.0 + $ramp / 2}]n $vdd [expr {3.0 - $ramp / 2}]n $vdd [expr {3.0 + $ramp / 2}]n 0)"
set lines [list "* second opinion on almon__errmerge4_1" ".lib $models tt" {*}[spice::netlist_lines $netlist] ".temp 25" \
    ".option method=gear reltol=1e-4" \
    "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" "vgnd vgnd 0 0" "vnb vnb 0 0" \
    "va a 0 $a" "vlow low 0 0" \
    "xdut a low low low vgnd vnb vpb vpwr x almon__errmerge4_1" \
    "cx x 0 ${load}p"]

# Sixteen copies on supplies of their own, one per input state.
set names {}
for {set code 0} {$code < 16} {incr code} {
    set nodes {}
    foreach bit {3 2 1 0} { lappend nodes [expr {($code >> $bit) & 1 ? "vpwr" : "0"}] }
    lappend lines "vs$code s$code 0 $vdd" "xs$code [join $nodes] 0 0 s$code s$code xs$code almon__errmerge4_1"
    lappend names "i(vs$code)"
}
lappend lines ".control" "set num_threads=1" \
    "option gmin=1e-15" "op" \
    "let leakage = -$vdd * ([join $names { + }]) / 16" \
    "let leakage_low = -$vdd * i(vs0)" \
    "print leakage leakage_low" \
    "option gmin=1e-12" "tran 1p 5n" \
    "meas tran rise trig v(a) val=[expr {$vdd / 2}] rise=1 targ v(x) val=[expr {$vdd / 2}] rise=1" \
    "meas tran fall trig v(a) val=[expr {$vdd / 2}] fall=1 targ v(x) val=[expr {$vdd / 2}] fall=1" \
    "quit" ".endc" ".end"
set deck [file join $work second_opinion_gate.spice]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

# RUN
# The models are read in the kit's ngbehavior, as by the characteriser and
# the sign-off.
set handle [open [file join $work .spiceinit] w]
puts $handle "set ngbehavior=hsa"
close $handle
set log [file join $work second_opinion_gate.log]
cd $work
if {[catch {spice::batch $deck $log} text]} { error "$text (log $log)" }
if {![regexp {Compatibility modes selected: hs a} $text]} { error "ngspice did not read the models in ngbehavior hsa (log $log)" }
if {[regexp -line {^Error|failed|aborted|[Tt]imestep too small} $text problem]} { error "ngspice: $problem (log $log)" }

# FIGURES
# Written in full to a part file and then renamed, so that a reader never
# takes a cut or empty file for a result.
set figures {}
foreach name {leakage leakage_low rise fall} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "ngspice gave no $name (log $log)"
    }
    lappend figures "$name $value"
}
foreach name [array names stated] { lappend figures "stated_$name $stated($name)" }
set handle [open $figuresPath.part w]
puts $handle [join $figures \n]
close $handle
file rename -force $figuresPath.part $figuresPath
