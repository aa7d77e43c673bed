#!/usr/bin/env bash
# Runs tests/char/second_opinion.tcl once for the Liberty in use and prints
# the figures file. lib/ is used when it holds the tt Liberty, else build/lib.
# Usage: second_opinion.sh [RUN_FOLDER [FIGURES]], to work on copies.
set -u
cd "$(dirname "$0")/../.."
liberty=lib/almon__tt_025C_1v80.lib
[[ -f $liberty ]] || liberty=build/lib/almon__tt_025C_1v80.lib
run=${1:-build/lib/run/almon__shadowff_1/tt_025C_1v80}
figures=${2:-build/tests/char/second_opinion/figures.txt}
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice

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
for input in "$liberty" tests/char/second_opinion.tcl char/spice.tcl char/libread.tcl "$netlist" "$run/char.spice" "$run/result.tcl" "$models"; do
  [[ $figures -nt $input ]] || fresh=0
done
if (( !fresh )); then
  timeout 240 tclsh tests/char/second_opinion.tcl "$liberty" "$run" "$netlist" "$figures" >&2 \
    || fail "tests/char/second_opinion.tcl failed"
  [[ -s $figures ]] || fail "tests/char/second_opinion.tcl wrote no $figures"
fi
echo "$figures"
