#!/usr/bin/env bash
# OpenSTA must time CLK through ERR and the OR gate into the kit register at
# every corner, for setup and for hold (review finding R1).
set -u
cd "$(dirname "$0")/../.."
command -v sta >/dev/null || { echo "sta is not on PATH"; exit 1; }
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
folder=lib
[[ -f lib/almon__tt_025C_1v80.lib ]] || folder=build/lib
work=build/tests/char/err_path_sta
mkdir -p "$work"

failures=0
for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  almon=$folder/almon__$corner.lib
  cells=$kit/sky130_fd_sc_hd__$corner.lib
  for file in "$almon" "$cells"; do
    [[ -f $file ]] || { echo "$corner: no $file"; failures=$((failures + 1)); continue 2; }
  done
  log=$work/$corner.log
  timeout 120 sta -no_init -no_splash -exit > "$log" 2>&1 <<TCL
read_liberty $cells
read_liberty $almon
read_verilog tests/cases/char/err_path.v
link_design err_path
read_sdc tests/cases/char/err_path.sdc
report_checks -path_delay max -from [get_pins flop0/CLK] -to [get_pins capture/D] -fields {input_pins} -digits 3
report_checks -path_delay min -from [get_pins flop1/CLK] -to [get_pins capture/D] -fields {input_pins} -digits 3
TCL
  status=$?
  if (( status != 0 )) || grep -qiE '^(Error|Warning)|No paths found' "$log"; then
    echo "$corner: OpenSTA found no timed error path (exit $status, log $log)"
    grep -iE 'error|warning|no paths' "$log" | head -5
    failures=$((failures + 1))
    continue
  fi
  for flop in flop0 flop1; do
    grep -qE "$flop/ERR \((almon__shadowff_1)\)" "$log" || { echo "$corner: no path through $flop/ERR"; failures=$((failures + 1)); }
  done
  slacks=$(grep -cE '^ *-?[0-9.]+ +slack \((MET|VIOLATED)\)' "$log")
  (( slacks == 2 )) || { echo "$corner: $slacks slack lines, expected 2 (max and min)"; failures=$((failures + 1)); }
  echo "$corner: $(grep -E 'slack' "$log" | tr -s ' ' | paste -sd ';')"
done
(( failures == 0 ))
