#!/usr/bin/env bash
# Runs tests/char/second_opinion.tcl once for the Liberty in use and prints
# the figures file. lib/ is used when it holds the tt Liberty, else build/lib.
set -u
cd "$(dirname "$0")/../.."
liberty=lib/almon__tt_025C_1v80.lib
[[ -f $liberty ]] || liberty=build/lib/almon__tt_025C_1v80.lib
run=build/lib/run/almon__shadowff_1/tt_025C_1v80
figures=build/tests/char/second_opinion/figures.txt
for file in "$liberty" "$run/char.spice" "$run/result.tcl"; do
  [[ -f $file ]] || { echo "no $file: run make lib first" >&2; exit 1; }
done
if [[ ! -f $figures || $figures -ot $liberty || $figures -ot tests/char/second_opinion.tcl ]]; then
  rm -f "$figures"
  timeout 240 tclsh tests/char/second_opinion.tcl "$liberty" "$run" "$figures" >&2 || exit 1
fi
echo "$figures"
