#!/usr/bin/env bash
# The routed block has no detailed-route or antenna violation, and its
# hierarchical extraction holds both almon cells.
set -u
cd "$(dirname "$0")/../.."
command -v openroad >/dev/null || { echo "openroad is not on PATH"; exit 1; }
base=build/block/results/sky130hd/almon_block/base
reports=build/block/reports/sky130hd/almon_block/base
work=build/tests/block/route
mkdir -p "$work"
failures=0
for file in "$base/6_final.odb" "$reports/5_route_drc.rpt" build/lpeh/almon_block.spice; do
  [[ -f $file ]] || { echo "no $file: run make block lpeh first"; exit 1; }
  [[ $file -nt block/almon_block.v ]] || { echo "$file is older than block/almon_block.v"; exit 1; }
done

# DETAILED ROUTE
# The router's report lists one violation per block of lines; an empty report is clean.
if [[ -s $reports/5_route_drc.rpt ]]; then
  echo "FAIL detailed route: $(grep -c 'violation type' "$reports/5_route_drc.rpt") violations in $reports/5_route_drc.rpt"
  failures=$((failures + 1))
else
  echo "ok   detailed route: no violation"
fi

# ANTENNAS
timeout 300 openroad -no_init -exit > "$work/antennas.log" 2>&1 <<TCL
read_db $base/6_final.odb
puts "antenna violations: [check_antennas]"
TCL
count=$(sed -n 's/^antenna violations: \([0-9][0-9]*\)$/\1/p' "$work/antennas.log")
if [[ -z $count ]]; then
  echo "FAIL antennas: no count from check_antennas (log $work/antennas.log)"
  failures=$((failures + 1))
elif (( count != 0 )); then
  echo "FAIL antennas: $count violating nets (log $work/antennas.log)"
  failures=$((failures + 1))
else
  echo "ok   antennas: check_antennas found no violation"
fi

# HIERARCHICAL EXTRACTION
for cell in almon__shadowff_1 almon__errmerge4_1 almon_block; do
  if grep -qi "^\.subckt $cell " build/lpeh/almon_block.spice; then
    echo "ok   lpeh: .subckt $cell"
  else
    echo "FAIL lpeh: no .subckt $cell in build/lpeh/almon_block.spice"
    failures=$((failures + 1))
  fi
done
(( failures == 0 ))
