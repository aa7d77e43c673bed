#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

failures=0
check() {
  grep -qx -- "$1" <<<"$output" || { echo "missing line: $1"; failures=$((failures + 1)); }
}

# MIXED CASES
output=$(ALMON_TESTS=tests/cases/runner/all ALMON_TEST_LOGS=build/tests/runner_all TEST_TIMEOUT=2 tests/run 2>&1)
status=$?
echo "$output"
(( status != 0 )) || { echo "failing tests gave exit 0"; failures=$((failures + 1)); }
check 'PASS  group/test_pass (.*)'
check 'FAIL  group/test_fail (exit 1, .*)'
check 'FAIL  group/test_crash (killed by signal 11, .*)'
check 'FAIL  group/test_hang (timed out after 2 s, .*)'
check 'FAIL  group/test_missing_tool (exit 127, .*)'
check 'MISS  group/test_listed_fail (exit 1, known: the case for a listed failure)'
check 'PASS  group/test_listed_pass (.*, listed in known_misses, remove it)'
check 'FAIL  group/test_gone (listed in known_misses, no such test)'
check 'FAIL  tests/cases/runner/all/known_misses:8 is not NAME /PATTERN/ REASON'

# LISTED TESTS THAT FAIL OTHERWISE
listed='listed in known_misses, not failed as /^FAIL the listed check$/ says'
check "FAIL  group/test_listed_crash (exit 1, .*, $listed, .*)"
check "FAIL  group/test_listed_tool (exit 127, a command was not found, .*, $listed, .*)"
check "FAIL  group/test_listed_other (exit 1, .*, $listed, .*)"
check "FAIL  group/test_listed_hang (timed out after 2 s, .*, $listed, .*)"
grep -q 'test_too_shallow' <<<"$output" && { echo "a script outside tests/*/ was run"; failures=$((failures + 1)); }
[[ $(tail -n 1 <<<"$output") == "2 passed, 10 failed" ]] || { echo "wrong summary line"; failures=$((failures + 1)); }

# ONLY A LISTED MISS
output=$(ALMON_TESTS=tests/cases/runner/misses_only ALMON_TEST_LOGS=build/tests/runner_misses_only tests/run 2>&1)
status=$?
echo "$output"
(( status == 0 )) || { echo "a listed miss failed the run"; failures=$((failures + 1)); }
[[ $(tail -n 1 <<<"$output") == "1 passed, 0 failed" ]] || { echo "wrong summary line"; failures=$((failures + 1)); }

(( failures == 0 ))
