#!/usr/bin/env bash
# A cell whose inputs or runs are broken must fail and leave no Liberty.
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char/fail
rm -rf "$work"; mkdir -p "$work"
failures=0
expect() {
  local name=$1 pattern=$2; shift 2
  local out=$work/$name.lib
  output=$("$@" -run "$work/$name" -out "$out" 2>&1 </dev/null)
  status=$?
  echo "$name: $output" | tail -3
  (( status != 0 )) || { echo "$name: exit 0"; failures=$((failures + 1)); }
  [[ ! -e $out ]] || { echo "$name: wrote $out"; failures=$((failures + 1)); }
  grep -q -- "$pattern" <<<"$output" || { echo "$name: no line matching '$pattern'"; failures=$((failures + 1)); }
}
char=(tclsh char/char.tcl -cell almon__shadowff_1 -corner tt_025C_1v80 -lef tests/cases/char/almon__shadowff_1.lef)

expect no_cell "has no .subckt almon__shadowff_1" "${char[@]}" -netlist tests/cases/char/no_cell.spice
expect no_netlist "no netlist" "${char[@]}" -netlist tests/cases/char/no_such.spice
expect no_lef "no LEF" tclsh char/char.tcl -cell almon__shadowff_1 -corner tt_025C_1v80 -lef tests/cases/char/no_such.lef -netlist tests/cases/char/bad_model.spice
expect no_corner "no corner" tclsh char/char.tcl -cell almon__shadowff_1 -corner tt_nokit -lef tests/cases/char/almon__shadowff_1.lef -netlist tests/cases/char/bad_model.spice
expect no_kit "no sky130A models" env PDK_ROOT="$PWD/$work/nokit" "${char[@]}" -netlist tests/cases/char/bad_model.spice
expect bad_model "ngspice" "${char[@]}" -netlist tests/cases/char/bad_model.spice

# The gate's pins come from its own flow.
gate=(tclsh char/char.tcl -cell almon__errmerge4_1 -corner tt_025C_1v80 -lef tests/cases/char/almon__errmerge4_1.lef)
expect gate_no_output "has no port X" "${gate[@]}" -netlist tests/cases/char/gate_no_output.spice
expect gate_extra_port "port E of almon__errmerge4_1 is not in the cell data" "${gate[@]}" -netlist tests/cases/char/gate_extra_port.spice
(( failures == 0 ))
