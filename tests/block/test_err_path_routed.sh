#!/usr/bin/env bash
# OpenSTA on the routed block, with its extracted parasitics, must time CLK
# through an almon ERR and errmerge4 into the kit register at every corner
# of the almon Liberty, for setup and for hold (review finding R1).
set -u
cd "$(dirname "$0")/../.."
command -v sta >/dev/null || { echo "sta is not on PATH"; exit 1; }
results=build/block/results/sky130hd/almon_block/base
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=build/tests/block/err_path_routed
mkdir -p "$work"
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.sdc"; do
  [[ -s $file ]] || { echo "no $file: run make block first"; exit 1; }
  [[ $file -nt block/almon_block.v ]] || { echo "$file is older than block/almon_block.v"; exit 1; }
done

failures=0
for corner in $(tclsh char/corners.tcl); do
  almon=build/lib/almon__$corner.lib
  cells=$kit/sky130_fd_sc_hd__$corner.lib
  for file in "$almon" "$cells"; do
    [[ -f $file ]] || { echo "$corner: no $file"; failures=$((failures + 1)); continue 2; }
  done
  log=$work/$corner.log
  timeout 120 sta -no_init -no_splash -exit > "$log" 2>&1 <<TCL
read_liberty $cells
read_liberty $almon
read_verilog $results/6_final.v
link_design almon_block
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach check {max min} {
  report_checks -path_delay \$check -through [get_pins merge_all/X] -fields {input_pins} -digits 3
}
TCL
  status=$?
  if (( status != 0 )) || grep -qiE '^(Error|Warning)|No paths found' "$log"; then
    echo "$corner: OpenSTA found no timed error path (exit $status, log $log)"
    grep -iE 'error|warning|no paths' "$log" | head -5
    failures=$((failures + 1))
    continue
  fi
  (( $(grep -cE '/ERR \(almon__shadowff_1\)' "$log") == 2 )) || { echo "$corner: no ERR pin of almon__shadowff_1 in both paths"; failures=$((failures + 1)); }
  (( $(grep -cE 'merge_all/X \(almon__errmerge4_1\)' "$log") == 2 )) || { echo "$corner: no merge_all/X in both paths"; failures=$((failures + 1)); }
  (( $(grep -cE '/D \(sky130_fd_sc_hd__df[a-z0-9_]+\)' "$log") == 2 )) || { echo "$corner: the paths do not end at a kit register"; failures=$((failures + 1)); }
  (( $(grep -cE '^ *-?[0-9.]+ +slack \((MET|VIOLATED)\)' "$log") == 2 )) || { echo "$corner: not one slack line for max and one for min"; failures=$((failures + 1)); }
  echo "$corner: $(grep -E 'slack' "$log" | tr -s ' ' | paste -sd ';')"
done
(( failures == 0 ))
