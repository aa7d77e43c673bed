#!/usr/bin/env bash
# t_close of almon__shadowff_1 in Liberty against tests/char/second_close.tcl
# at every corner, and the judging of its lines.
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char/second_close
rm -rf "$work"; mkdir -p "$work"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# JUDGING
tclsh /dev/stdin <<'TCL' || exit 1
source tests/char/measure.tcl
source tests/char/second_close.tcl
set clean {}
foreach edge {rise fall} {
    foreach history {hold switch} {
        append clean "close $edge $history before 0.98\nclose $edge $history after 0.01\n"
    }
}
check clean [close::judge "noise\n$clean"] {}
check before_limit [close::judge [string map {"rise hold before 0.98" "rise hold before 0.9"} $clean]] {}
check before_short [llength [close::judge [string map {"rise hold before 0.98" "rise hold before 0.8999"} $clean]]] 1
check after_limit [close::judge [string map {"fall switch after 0.01" "fall switch after 0.1"} $clean]] {}
check after_past [llength [close::judge [string map {"fall switch after 0.01" "fall switch after 0.1001"} $clean]]] 1
# one history fails, in both orders
check hold_only [lindex [close::judge [string map {"fall hold before 0.98" "fall hold before 0.02"} $clean]] 0] \
    "fall hold before: ERR at 0.02 of the supply, not flagged"
check switch_only [lindex [close::judge [string map {"fall switch before 0.98" "fall switch before 0.02"} $clean]] 0] \
    "fall switch before: ERR at 0.02 of the supply, not flagged"
fails missing { close::judge [string map {"close rise switch after 0.01\n" ""} $clean] } {no line for rise switch after}
fails garbled { close::judge [string map {"rise switch after 0.01" "rise switch after 0.01x"} $clean] } {unparsed line}
fails doubled { close::judge "$clean\nclose fall hold after 0.02" } {two lines for fall hold after}
fails unknown_side { close::judge "$clean\nclose fall hold during 0.02" } {unparsed line}
set stated {close_rise 600e-12 close_fall 500e-12 open_rise -150e-12 open_fall -100e-12 slew 10e-12}
check step [format %.1f [expr {[close::step $stated] * 1e12}]] 15.0
check step_floor [format %.1f [expr {[close::step {close_rise 100e-12 close_fall 90e-12 open_rise -50e-12 open_fall -60e-12 slew 10e-12}] * 1e12}]] 5.0
fails no_liberty { close::stated build/tests/char/second_close/nokit.lib } {}
finish
TCL

# RUNS
status=0
pids=()
for corner in $(tclsh char/corners.tcl); do
  liberty=lib/almon__$corner.lib
  grep -qs 'cell ("almon__shadowff_1")' "$liberty" || liberty=build/lib/almon__$corner.lib
  charspice=build/lib/run/almon__shadowff_1/$corner/char.spice
  [[ -f $charspice ]] || { echo "FAIL no $charspice: run make lib first"; status=1; continue; }
  netlist=$(sed -n 's/^\* netlist //p' "$charspice" | head -n 1)
  (timeout 240 tclsh tests/char/second_close.tcl "$corner" "$liberty" "$netlist" "$work/$corner" \
    > "$work/$corner.out" 2>&1 </dev/null) &
  pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
for corner in $(tclsh char/corners.tcl); do
  echo "== $corner"
  cat "$work/$corner.out" 2>/dev/null
  grep -qx 'verdict ok' "$work/$corner.out" 2>/dev/null || status=1
done
exit $status
