#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
command -v iverilog >/dev/null || { echo "iverilog is not on PATH"; exit 1; }
work=build/tests/char/verilog
mkdir -p "$work"
tclsh /dev/stdin <<'TCL' || exit 1
source char/measure.tcl
source char/liberty.tcl
source char/cells/almon__shadowff_1.tcl
source tests/cases/char/result_tt.tcl
set handle [open build/tests/char/verilog/tt.lib w]
puts -nonewline $handle [liberty::library tt_025C_1v80 tt 1.8 25 [list [liberty::cell almon__shadowff_1 50.048 $cell $result 1.8 ff]]]
close $handle
TCL
tclsh char/verilog.tcl "$work/tt.lib" almon__shadowff_1 "$work/almon__shadowff_1.v" || exit 1
grep -q '\$setuphold(posedge CLK, D, t_setup, t_hold, notifier);' "$work/almon__shadowff_1.v" || { echo "no \$setuphold"; exit 1; }
iverilog -g2012 -gspecify -o "$work/tb.vvp" tests/cases/char/tb_err.v "$work/almon__shadowff_1.v" || exit 1
output=$(vvp -n "$work/tb.vvp" 2>&1)
echo "$output"
failures=0
for line in "ontime Q=1 ERR=0" "late Q=1 ERR=1" "next Q=0 ERR=0"; do
  grep -qx "$line" <<<"$output" || { echo "missing: $line"; failures=$((failures + 1)); }
done

# A Liberty without the hold table must not give a model.
sed '/timing_type : "hold_rising"/s/hold_rising/hold_falling/' "$work/tt.lib" > "$work/broken.lib"
if tclsh char/verilog.tcl "$work/broken.lib" almon__shadowff_1 "$work/broken.v" 2>/dev/null || [[ -f $work/broken.v ]]; then
  echo "a Liberty with no hold_rising gave a model"; failures=$((failures + 1))
fi
(( failures == 0 ))
