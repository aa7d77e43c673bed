#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
command -v iverilog >/dev/null || { echo "iverilog is not on PATH"; exit 1; }
work=build/tests/char/gate_verilog
mkdir -p "$work"
tclsh /dev/stdin <<'TCL' || exit 1
source char/measure.tcl
source char/liberty.tcl
source char/cells/almon__errmerge4_1.tcl
source tests/cases/char/gate_result_tt.tcl
set handle [open build/tests/char/gate_verilog/tt.lib w]
puts -nonewline $handle [liberty::library tt_025C_1v80 tt 1.8 25 [list [liberty::comb_cell almon__errmerge4_1 16.266 $cell $result]]]
close $handle
TCL
model=$work/almon__errmerge4_1.v
rm -f "$model"
tclsh char/verilog.tcl "$work/tt.lib" almon__errmerge4_1 "$model" || exit 1
failures=0
(( $(head -n 1 "$model" | grep -c '^// ') == 1 && $(grep -c '^//' "$model") == 1 )) || { echo "the header is not one comment line"; failures=$((failures + 1)); }

# FUNCTION AND DELAYS
# The specify delays are the Liberty entries at the second slew and load.
iverilog -g2012 -gspecify -o "$work/tb.vvp" tests/cases/char/tb_gate.v "$model" || exit 1
output=$(vvp -n "$work/tb.vvp" 2>&1)
echo "$output"
for state in $(seq 0 15); do
  grep -qx "state $state X=$(( state ? 1 : 0 ))" <<<"$output" || { echo "missing: state $state"; failures=$((failures + 1)); }
done
rise=$(sed -n 's/.*(A +=> X) = (\([0-9.]*\), \([0-9.]*\));/\1/p' "$model")
fall=$(sed -n 's/.*(A +=> X) = (\([0-9.]*\), \([0-9.]*\));/\2/p' "$model")
for edge in rise fall; do
  want=$(printf '%.3f' "${!edge}")
  grep -qx "A $edge $want" <<<"$output" || { echo "A $edge: simulated delay is not $want ns"; failures=$((failures + 1)); }
done

# REFUSALS
sed 's/function : "(A|B|C|D)"/function : "(A|B|C|E)"/' "$work/tt.lib" > "$work/unknown_pin.lib"
perl -0pe 's/related_pin : "D";(\s+rise_transition)/related_pin : "E";$1/' "$work/tt.lib" > "$work/no_arc.lib"
for case in "unknown_pin:which is no input" "no_arc:0 arcs from D"; do
  broken=${case%%:*}
  reason=$(tclsh char/verilog.tcl "$work/$broken.lib" almon__errmerge4_1 "$work/$broken.v" 2>&1)
  if (( $? == 0 )) || [[ -f $work/$broken.v ]] || ! grep -q "${case#*:}" <<<"$reason"; then
    echo "FAIL the $broken Liberty: $reason"; failures=$((failures + 1))
  else
    echo "ok   the $broken Liberty gives no model: $reason"
  fi
done
(( failures == 0 ))
