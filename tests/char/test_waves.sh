#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl

# ngspice wrdata output, time and two columns
set waves [spice::read_waves $cases/waves_good.txt 2 2e-10]
near "last time" [lindex $waves 0 end] 2e-10
near "second column" [lindex $waves 2 1] 1.0
fails "garbled number" {spice::read_waves $cases/waves_garbled.txt 2 2e-10} {not a number}
fails "number with two exponents" {spice::read_waves $cases/waves_bad_exponent.txt 2 2e-10} {'0.5e-3e2' is not a number}
near "blank line read as the good file" [expr {[spice::read_waves $cases/waves_blank_line.txt 2 2e-10] eq $waves}] 1
near "fast reading gives the line by line result" [expr {[spice::fast_waves "0.0 0.0 1.0
1.0e-10 0.5 1.0
2.0e-10 1.0 1.0
" 3] eq $waves}] 1
near "fast reading passes a short line on" [llength [spice::fast_waves "0.0 0.0 1.0
1.0e-10 0.5
" 3]] 0
fails "short line" {spice::read_waves $cases/waves_short_line.txt 2 2e-10} {2 columns, expected 3}
fails "run cut short" {spice::read_waves $cases/waves_cut.txt 2 2e-10} {before}
fails "nan" {spice::read_waves $cases/waves_nan.txt 2 2e-10} {not a number}
fails "empty file" {spice::read_waves $cases/waves_empty.txt 2 2e-10} {no waves}
fails "missing file" {spice::read_waves $cases/no_such.txt 2 2e-10} {wrote no waves}
finish
TCL
