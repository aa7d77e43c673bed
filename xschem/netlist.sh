#!/usr/bin/env bash
set -euo pipefail

usage() { echo "usage: $0 xsch|cdl CELL" >&2; exit 2; }
[ $# -eq 2 ] || usage
view=$1
cell=$2
case $view in
  xsch) setup="set lvs_netlist 0" ;;
  cdl) setup="set lvs_netlist 1; set bus_replacement_char {}" ;;
  *) usage ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/design/ALMON_SKY130A/$cell.sch
outdir=$root/build/$view
netlist=$outdir/$cell.spice
log=$outdir/$cell.log
console=$outdir/$cell.out
kit=${PDK:-sky130A}

fail() {
  cat "$console" "$log" >&2 2>/dev/null || true
  rm -f "$netlist"
  echo "netlist.sh: $*" >&2
  exit 1
}

[ -f "$schematic" ] || { echo "netlist.sh: no schematic $schematic" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "netlist.sh: PDK_ROOT is not set" >&2; exit 1; }
[ -f "$PDK_ROOT/$kit/libs.tech/xschem/xschemrc" ] || {
  echo "netlist.sh: no xschem setup for kit $kit under $PDK_ROOT" >&2; exit 1; }

# CI runs with an empty HOME, and xschem needs its own ~/.xschem
mkdir -p "$HOME/.xschem" "$outdir"
rm -f "$netlist" "$log" "$console"

# RUN XSCHEM
cd "$root"
status=0
timeout 120 xschem -n -s -q -x -l "$log" \
  --rcfile "$root/xschem/xschemrc" \
  --tcl "set undo_type memory; $setup" \
  -o "$outdir" -N "$cell.spice" \
  "$schematic" </dev/null >"$console" 2>&1 || status=$?
[ $status -eq 0 ] || fail "xschem failed with exit $status"

# CHECK RESULT
[ -s "$netlist" ] || fail "$netlist missing or empty"
grep -qi "^\.subckt $cell " "$netlist" || fail "$netlist has no .subckt $cell"

# A missing symbol or a dangling label still gives a netlist, so the log is searched too.
if cat "$console" "$log" | grep -qiE 'not found|error|open net|short'; then
  fail "xschem reported problems"
fi
echo "$netlist"
