#!/bin/bash
# The late-Q bench on a behavioural stand-in for the cell, without the PDK.
cd "$(dirname "$0")/../.."
root=$PWD
work=build/tests/bench/late_q
rm -rf "$work"; mkdir -p "$work"
command -v ngspice > /dev/null || { echo "FAIL ngspice is not installed"; exit 1; }
failures=0

# The bench runs as under `make sim`, and fails as `make sim` judges it.
run() {
    local dir=$work/$1
    mkdir -p "$dir"
    printf '.param vdd=1.8\n' > "$dir/corner.inc"
    printf '.include %s\n.include %s\n' "$root/tests/cases/bench/late_q_$1.inc" \
        "$root/tests/cases/bench/late_q_dut.inc" > "$dir/dut.inc"
    echo 'set num_threads=1' > "$dir/.spiceinit"
    (cd "$dir" && timeout 120 ngspice -b "$root/benches/tb_shadowff_late_q.spice" > ngspice.log 2>&1 </dev/null)
    status=$?
    log=$dir/ngspice.log
    problems=$(grep -E '^Error|[Ff]atal|aborted|[Tt]imestep too small|could not find a valid modelname' "$log")
}

check() {
    if [[ $2 == ok ]]; then
        echo "ok   $1"
    else
        echo "FAIL $1: $2"
        failures=$((failures + 1))
    fi
}

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$log"
}

# SAMPLE
run sample
check sample_runs "$( (( status == 0 )) && [[ -z $problems ]] && echo ok || echo "exit $status, $problems")"
check sample_arrivals "$( [[ $(grep -c '^arrival ' "$log") == 73 ]] && echo ok || echo "$(grep -c '^arrival ' "$log") arrival lines")"
for want in nominal_ps=300 last_captured_ps=-100 late_silent=4 worst_late_ps=150 failures=0; do
    name=${want%=*}
    got=$(figure "$name")
    check "sample_$name" "$(awk -v got="$got" -v want="${want#*=}" \
        'BEGIN { print (got != "" && got - want < 0.01 && want - got < 0.01) ? "ok" : "got " got }')"
done
for want in '-300 ps: .* late and silent 1' '-295 ps: .* late and silent 0' '-120 ps: .* late and silent 0' \
        '-110 ps: not captured' '-105 ps: CLK to Q 300.49' '-95 ps: not captured'; do
    check "sample_line ${want%%:*}" "$(grep -q -- "^arrival $want" "$log" && echo ok || echo "no line $want")"
done

# FAILURES
# Each case must fail under `make sim` and say why.
while read -r name reason; do
    run "$name"
    if (( status != 0 )) && grep -q -- "^Error: .*$reason" "$log"; then
        check "$name" ok
    else
        check "$name" "exit $status, no error line \"$reason\""
    fi
done <<'CASES'
nominal the earliest arrival is not captured
err_undecided arrival -200 ps left Q at 1.8 V and ERR at 0.198 V
q_undecided arrival -200 ps left Q at 1.602 V
q_early arrival -400 ps found Q at 0.198 V before the edge
stop arrival -200 ps has no level of Q or ERR
CASES
check stop_next "$(grep -q '^arrival -195 ps: CLK to Q 300 ps' "$work/stop/ngspice.log" && echo ok || echo "arrival -195 ps not judged")"

run garbled
check garbled "$( (( status != 0 )) || [[ -n $problems ]] && echo ok || echo "exit 0 without an error line")"

echo "$failures failures"
exit $((failures > 0))
