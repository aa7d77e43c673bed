#!/usr/bin/env bash
# Runs tests/char/second_opinion_gate.tcl once for the Liberty in use and
# prints the figures file. lib/ is used when it holds the gate, else build/lib.
set -u
cd "$(dirname "$0")/../.."
liberty=lib/almon__tt_025C_1v80.lib
grep -qs 'cell ("almon__errmerge4_1")' "$liberty" || liberty=build/lib/almon__tt_025C_1v80.lib
run=build/lib/run/almon__errmerge4_1/tt_025C_1v80
figures=build/tests/char/second_opinion_gate/figures.txt
for file in "$liberty" "$run/char.spice"; do
  [[ -f $file ]] || { echo "no $file: run make lib first" >&2; exit 1; }
done
if [[ ! -f $figures || $figures -ot $liberty || $figures -ot tests/char/second_opinion_gate.tcl ]]; then
  rm -f "$figures"
  timeout 120 tclsh tests/char/second_opinion_gate.tcl "$liberty" "$run" "$figures" >&2 || exit 1
fi
echo "$figures"
