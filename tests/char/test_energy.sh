#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl

# CHARGE
# 1 mA for 1 ns in a triangle is 0.5 pC.
set times {0 1e-9 2e-9 3e-9}
set current {0 0 1e-3 0}
near "triangle" [measure::charge $times $current 0 3e-9] 1e-12
near "part of the triangle" [measure::charge $times $current 1e-9 1.5e-9] [expr {0.5 * 0.5e-9 * 0.5e-3}]
fails "empty interval" {measure::charge $times $current 2e-9 2e-9} {empty}
fails "past the run" {measure::charge $times $current 0 3.1e-9} {outside}

# ENERGY
# 20 fJ drawn over 2 ns with 10 pW leakage and 10 fF switched at 1.8 V.
set drawn 20e-15
near "switched" [measure::energy $drawn 1.8 10e-12 2e-9 10e-15 1] [expr {20e-15 - 2e-20 - 0.5 * 10e-15 * 1.8 * 1.8}]
near "not switched" [measure::energy $drawn 1.8 10e-12 2e-9 10e-15 0] [expr {20e-15 - 2e-20}]
finish
TCL
