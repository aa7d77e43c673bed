#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

failures=0
expect() {
  local case=$1; shift
  local status pattern
  output=$(bash tests/models/test_device_sizes.sh -w build/tests/device_sizes_$case tests/cases/device_sizes/$case.spice 2>&1)
  status=$?
  echo "$output"
  (( status != 0 )) || { echo "$case.spice passed"; failures=$((failures + 1)); }
  ! grep -q ' ok (' <<<"$output" || { echo "$case.spice reached ngspice"; failures=$((failures + 1)); }
  for pattern in "$@"; do
    grep -q -- "$pattern" <<<"$output" || { echo "$case.spice: no line matching '$pattern'"; failures=$((failures + 1)); }
  done
}

# Lines 4 to 6 are broken and line 3 is a good device.
expect garbled 'garbled.spice:4: W or L' 'garbled.spice:5: not a device' 'garbled.spice:6: no sky130'
! grep -q 'garbled.spice:3:' <<<"$output" || { echo "the good line 3 was refused"; failures=$((failures + 1)); }
expect empty 'empty.spice: no devices found'
expect no_such 'no netlist tests/cases/device_sizes/no_such.spice'

(( failures == 0 ))
