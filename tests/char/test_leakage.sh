#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl

# A supply that delivers reads negative in ngspice.
near "two supplies" [measure::leakage {1.8 -10e-12 1.8 -2e-12}] [expr {1.8 * 12e-12}]
near "one supply" [measure::leakage {1.6 -5e-12}] [expr {1.6 * 5e-12}]
fails "current taken back" {measure::leakage {1.8 5e-12}} {take .* back}
fails "garbled current" {measure::leakage {1.8 -1e-12x}} {not a voltage and a current}
fails "missing current" {measure::leakage {1.8}} {not a voltage and a current}
finish
TCL
