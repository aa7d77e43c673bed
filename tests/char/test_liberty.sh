#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char/liberty
mkdir -p "$work"
tclsh /dev/stdin <<'TCL' || exit 1
source tests/char/measure.tcl
source char/liberty.tcl
source char/cells/almon__shadowff_1.tcl
source tests/cases/char/result_tt.tcl
set work build/tests/char/liberty

# FORMS
foreach form {ff ff_zero statetable} {
    set text [liberty::library tt_025C_1v80 tt 1.8 25 [list [liberty::cell almon__shadowff_1 50.048 $cell $result 1.8 $form]]]
    set handle [open $work/$form.lib w]
    puts -nonewline $handle $text
    close $handle
}
if {![regexp {ff \("IERR_N","IERR"\) \{\s+clocked_on : "CLK";\s+next_state : "1";} [exec cat $work/ff.lib]]} {
    puts "FAIL the ff form has no ERR flop cleared by CLK"; incr failures
}
if {[regexp {function : "0"} [exec cat $work/ff.lib]]} { puts "FAIL ERR has a constant function"; incr failures }

# VALUES
set broken $result
dict set broken setup rise [lrange [dict get $result setup rise] 0 1]
fails "a table short of a row" {liberty::cell almon__shadowff_1 50.0 $cell $broken 1.8 ff} {2 rows for 3 points}
set broken $result
dict set broken pulse high {6e-10 nan 6e-10}
fails "nan in a table" {liberty::cell almon__shadowff_1 50.0 $cell $broken 1.8 ff} {not a finite number}
set broken $result
dict set broken pulse low {6e-10 {} 6e-10}
fails "empty entry" {liberty::cell almon__shadowff_1 50.0 $cell $broken 1.8 ff} {not a finite number}
set broken $result
dict unset broken capacitance
fails "no capacitance" {liberty::cell almon__shadowff_1 50.0 $cell $broken 1.8 ff} {capacitance}
fails "unknown form" {liberty::cell almon__shadowff_1 50.0 $cell $result 1.8 constant} {ff, ff_zero or statetable}
near "number format" [liberty::number 1.5e-3] 0.0015
fails "number overflow" {liberty::number 1e40} {finite}
finish
TCL

# READERS
failures=0
for form in ff ff_zero statetable; do
  sta -no_init -no_splash -exit > "$work/$form.sta.log" 2>&1 <<STA
read_liberty $work/$form.lib
STA
  if grep -qiE 'warning|error' "$work/$form.sta.log"; then echo "FAIL OpenSTA on the $form form"; cat "$work/$form.sta.log"; failures=$((failures + 1)); else echo "ok   OpenSTA reads the $form form"; fi
  if ! yosys -q -p "read_liberty -lib $work/$form.lib" > "$work/$form.yosys.log" 2>&1 || grep -qiE 'warning|error' "$work/$form.yosys.log"; then
    echo "FAIL Yosys on the $form form"; failures=$((failures + 1))
  else
    echo "ok   Yosys reads the $form form"
  fi
done
(( failures == 0 ))
