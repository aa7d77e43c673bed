#!/usr/bin/env bash
# second_opinion.sh and second_opinion.tcl on a missing kit, a run older than
# its netlist and a figures file left empty, each in a copy of the run.
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char/second_inputs
run=build/lib/run/almon__shadowff_1/tt_025C_1v80
liberty=lib/almon__tt_025C_1v80.lib
[[ -f $liberty ]] || liberty=build/lib/almon__tt_025C_1v80.lib
rm -rf "$work"; mkdir -p "$work"
for file in "$liberty" "$run/char.spice" "$run/result.tcl"; do
  [[ -f $file ]] || { echo "no $file: run make lib first"; exit 1; }
done
netlist=$(sed -n 's/^\* netlist //p' "$run/char.spice" | head -n 1)

failures=0
expect() {
  local name=$1 pattern=$2 figures=$3; shift 3
  output=$("$@" 2>&1 </dev/null)
  status=$?
  echo "$name: exit $status: $output" | tail -3
  (( status != 0 )) || { echo "$name: exit 0"; failures=$((failures + 1)); }
  [[ ! -e $figures && ! -e $figures.part ]] || { echo "$name: left $figures"; failures=$((failures + 1)); }
  grep -q -- "$pattern" <<<"$output" || { echo "$name: no line matching '$pattern'"; failures=$((failures + 1)); }
}
one_line() {
  (( $(wc -l <<<"$output") == 1 )) || { echo "$1: more than one line"; failures=$((failures + 1)); }
}

# A copy of the run on NETLIST, the netlist at BASE and the run one second later.
base=$(( $(date +%s) - 1000 ))
copy_run() {
  local folder=$work/$1
  mkdir -p "$folder"
  cp "$2" "$folder/netlist.spice"
  sed "s|^\* netlist .*|* netlist $PWD/$folder/netlist.spice|" "$run/char.spice" > "$folder/char.spice"
  cp "$run/result.tcl" "$folder/"
  touch -d "@$base" "$folder/netlist.spice"
  touch -d "@$((base + 1))" "$folder/char.spice" "$folder/result.tcl"
}
# A figures file, empty, newer than every input.
leftover() {
  mkdir -p "$(dirname "$1")"
  : > "$1"
  touch -d "@$(( $(date +%s) + 60 ))" "$1"
}

# NO KIT
leftover "$work/nokit_sh/figures.txt"
expect nokit_sh "no sky130A models at .*/nokit/sky130A" "$work/nokit_sh/figures.txt" \
  env PDK_ROOT="$PWD/$work/nokit" bash tests/char/second_opinion.sh "$run" "$work/nokit_sh/figures.txt"
one_line nokit_sh
leftover "$work/nokit_tcl/figures.txt"
expect nokit_tcl "no sky130A models at .*/nokit/sky130A" "$work/nokit_tcl/figures.txt" \
  env PDK_ROOT="$PWD/$work/nokit" tclsh tests/char/second_opinion.tcl "$liberty" "$run" "$netlist" "$work/nokit_tcl/figures.txt"
one_line nokit_tcl

# RUN OLDER THAN ITS NETLIST
copy_run same_second "$netlist"
touch -d "@$((base + 1))" "$work/same_second/netlist.spice"
leftover "$work/same_second/figures.txt"
expect same_second "char.spice is not newer than .*same_second/netlist.spice: run make lib" "$work/same_second/figures.txt" \
  bash tests/char/second_opinion.sh "$work/same_second" "$work/same_second/figures.txt"

copy_run result_older "$netlist"
touch -d "@$base" "$work/result_older/result.tcl"
expect result_older "result.tcl is not newer than .*result_older/netlist.spice: run make lib" "$work/result_older/figures.txt" \
  bash tests/char/second_opinion.sh "$work/result_older" "$work/result_older/figures.txt"

copy_run netlist_newer "$netlist"
touch -d "@$((base + 2))" "$work/netlist_newer/netlist.spice"
expect netlist_newer "is not newer than .*netlist_newer/netlist.spice: run make lib" "$work/netlist_newer/figures.txt" \
  bash tests/char/second_opinion.sh "$work/netlist_newer" "$work/netlist_newer/figures.txt"

# EMPTY FIGURES
# The run is current, so the empty file must be made again, and ngspice
# refuses the netlist, so nothing may be left.
copy_run empty tests/cases/char/garbled_width.spice
leftover "$work/empty/figures.txt"
expect empty "line 4 of [^ ]*empty/netlist.spice \"Xwp1 .* w=0.4x2 l=0.25\" refused" "$work/empty/figures.txt" \
  timeout 120 bash tests/char/second_opinion.sh "$work/empty" "$work/empty/figures.txt"
(( failures == 0 ))
