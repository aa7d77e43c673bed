#!/usr/bin/env bash
# Runs the second opinion on one cell once for the Liberty in use and prints
# the figures file. lib/ is used when it holds the cell, else build/lib.
# Usage: second_opinion.sh [gate] [RUN_FOLDER [FIGURES]], to work on copies;
# gate takes almon__errmerge4_1 instead of almon__shadowff_1.
set -u
cd "$(dirname "$0")/../.."
cell=almon__shadowff_1
script=tests/char/second_opinion.tcl
folder=second_opinion
if [[ ${1:-} == gate ]]; then
  shift
  cell=almon__errmerge4_1
  script=tests/char/second_opinion_gate.tcl
  folder=second_opinion_gate
fi
liberty=lib/almon__tt_025C_1v80.lib
grep -qs "cell (\"$cell\")" "$liberty" || liberty=build/lib/almon__tt_025C_1v80.lib
run=${1:-build/lib/run/$cell/tt_025C_1v80}
figures=${2:-build/tests/char/$folder/figures.txt}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# Figures that cannot be made again from the present inputs are removed.
fail() {
  rm -f "$figures"
  echo "second opinion: $1" >&2
  exit 1
}

# INPUTS
for file in "$liberty" "$run/char.spice" "$run/result.tcl"; do
  [[ -f $file ]] || fail "no $file: run make lib first"
done
grep -qs "cell (\"$cell\")" "$liberty" || fail "$liberty has no $cell"
[[ -f $models ]] || fail "no sky130A models at $models"
netlist=$(sed -n 's/^\* netlist //p' "$run/char.spice" | head -n 1)
[[ -n $netlist ]] || fail "$run/char.spice names no netlist: run make lib"
[[ -f $netlist ]] || fail "no netlist $netlist, named in $run/char.spice"
for file in "$run/char.spice" "$run/result.tcl"; do
  [[ $file -nt $netlist ]] || fail "$file is not newer than $netlist: run make lib"
done

# FIGURES
fresh=1
[[ -s $figures ]] || fresh=0
for input in "$liberty" "$script" char/spice.tcl char/libread.tcl "$netlist" "$run/char.spice" "$run/result.tcl" "$models"; do
  [[ $figures -nt $input ]] || fresh=0
done
if (( !fresh )); then
  timeout 240 tclsh "$script" "$liberty" "$run" "$netlist" "$figures" >&2 || fail "$script failed"
  [[ -s $figures ]] || fail "$script wrote no $figures"
fi
echo "$figures"
