#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

output=$(bash tests/models/test_device_sizes.sh -w build/tests/device_sizes_ss_bin tests/cases/device_sizes/ss_bin.spice 2>&1)
status=$?
echo "$output"

# The bin must stop ss alone, since tt and ff run at every size.
(( status != 0 )) || { echo "pfet_01v8_hvt W 0.42 L 0.5 was not caught"; exit 1; }
grep -q '^ss_100C_1v60 FAIL .*Dsub is negative' <<<"$output" || { echo "ss did not fail on Dsub"; exit 1; }
grep -q '^    sky130_fd_pr__pfet_01v8_hvt 0.42 0.5$' <<<"$output" || { echo "the failing size was not named"; exit 1; }
grep -q '^tt_025C_1v80 ok' <<<"$output" || { echo "tt should pass"; exit 1; }
grep -q '^ff_n40C_1v95 ok' <<<"$output" || { echo "ff should pass"; exit 1; }
