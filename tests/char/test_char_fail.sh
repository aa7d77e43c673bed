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
# A refused netlist line must end the run once the models have loaded, in
# one line that quotes it, instead of leaving ngspice waiting for an answer.
refused() {
  local name=$1 line=$2 text=$3 netlist=tests/cases/char/$1.spice
  local start=$SECONDS
  expect "$name" "line $line of [^ ]*$netlist \"$text\" refused" timeout 120 "${command[@]}" -netlist "$netlist"
  (( SECONDS - start <= 60 )) || { echo "$name: took $((SECONDS - start)) s"; failures=$((failures + 1)); }
  (( $(wc -l <<<"$output") == 1 )) || { echo "$name: more than one line"; failures=$((failures + 1)); }
}
char=(tclsh char/char.tcl -cell almon__shadowff_1 -corner tt_025C_1v80 -lef tests/cases/char/almon__shadowff_1.lef)

expect no_cell "has no .subckt almon__shadowff_1" "${char[@]}" -netlist tests/cases/char/no_cell.spice
expect no_netlist "no netlist" "${char[@]}" -netlist tests/cases/char/no_such.spice
expect no_lef "no LEF" tclsh char/char.tcl -cell almon__shadowff_1 -corner tt_025C_1v80 -lef tests/cases/char/no_such.lef -netlist tests/cases/char/bad_model.spice
expect no_corner "no corner" tclsh char/char.tcl -cell almon__shadowff_1 -corner tt_nokit -lef tests/cases/char/almon__shadowff_1.lef -netlist tests/cases/char/bad_model.spice
expect no_kit "no sky130A models" env PDK_ROOT="$PWD/$work/nokit" "${char[@]}" -netlist tests/cases/char/bad_model.spice
expect bad_model "ngspice" "${char[@]}" -netlist tests/cases/char/bad_model.spice
command=("${char[@]}")
refused garbled_width 4 "Xwp1 wb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.4x2 l=0.25"
refused noise_line 20 "q8#j w=x7;; l==@"
refused odd_lead 20 "%\$# ~~ {{ ::"

# The gate's pins come from its own flow.
gate=(tclsh char/char.tcl -cell almon__errmerge4_1 -corner tt_025C_1v80 -lef tests/cases/char/almon__errmerge4_1.lef)
expect gate_no_output "has no port X" "${gate[@]}" -netlist tests/cases/char/gate_no_output.spice
expect gate_extra_port "port E of almon__errmerge4_1 is not in the cell data" "${gate[@]}" -netlist tests/cases/char/gate_extra_port.spice

# The gate's deck is sourced after its ngbehavior setting, a second way in.
command=("${gate[@]}")
refused gate_garbled_width 6 "Xbp VPWR B m1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0x2 l=0.25"
(( failures == 0 ))
