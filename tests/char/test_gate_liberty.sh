#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char/gate_liberty
mkdir -p "$work"
tclsh /dev/stdin <<'TCL' || exit 1
source tests/char/measure.tcl
source char/liberty.tcl
source char/cells/almon__errmerge4_1.tcl
source tests/cases/char/gate_result_tt.tcl
set work build/tests/char/gate_liberty

set text [liberty::library tt_025C_1v80 tt 1.8 25 [list [liberty::comb_cell almon__errmerge4_1 16.266 $cell $result]]]
set handle [open $work/tt.lib w]
puts -nonewline $handle $text
close $handle

# GROUPS
near "function" [regexp {function : "\(A\|B\|C\|D\)";} $text] 1
near "leakage states" [regexp -all {leakage_power \(\)} $text] 16
near "distinct states" [llength [lsort -unique [regexp -all -inline {when : "[^"]*"} $text]]] 16
near "arcs" [regexp -all {timing_type : "combinational";} $text] 4
near "positive unate" [regexp -all {timing_sense : "positive_unate";} $text] 4
foreach pin {A B C D} {
    near "arc from $pin" [regexp "related_pin : \"$pin\";\\s+rise_transition" $text] 1
    near "energy from $pin" [regexp "related_pin : \"$pin\";\\s+rise_power" $text] 1
}

# VALUES
set broken $result
dict set broken points B 2 [dict remove [dict get $result points B 2] 4]
fails "a row short of a load" {liberty::comb_cell almon__errmerge4_1 16.266 $cell $broken} {key "4" not known}
set broken $result
dict set broken points C 1 3 rise [lreplace [dict get $result points C 1 3 rise] 0 0 nan]
fails "nan delay" {liberty::comb_cell almon__errmerge4_1 16.266 $cell $broken} {not a finite number}
set broken $result
dict unset broken capacitance D
fails "no capacitance on D" {liberty::comb_cell almon__errmerge4_1 16.266 $cell $broken} {key "D" not known}
set broken $result
dict unset broken energy
fails "no energy" {liberty::comb_cell almon__errmerge4_1 16.266 $cell $broken} {energy}
finish
TCL

# READERS
failures=0
sta -no_init -no_splash -exit > "$work/sta.log" 2>&1 <<STA
read_liberty $work/tt.lib
STA
if grep -qiE 'warning|error' "$work/sta.log"; then echo "FAIL OpenSTA on the gate"; cat "$work/sta.log"; failures=$((failures + 1)); else echo "ok   OpenSTA reads the gate"; fi
if ! yosys -q -p "read_liberty -lib $work/tt.lib" > "$work/yosys.log" 2>&1 || grep -qiE 'warning|error' "$work/yosys.log"; then
  echo "FAIL Yosys on the gate"; failures=$((failures + 1))
else
  echo "ok   Yosys reads the gate"
fi
(( failures == 0 ))
