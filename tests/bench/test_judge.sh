#!/bin/bash
judge="tclsh benches/judge.tcl"
cases=tests/cases/bench
status=0

expect() {
    local want=$1; shift
    if "$@" >/dev/null 2>&1; then got=pass; else got=fail; fi
    if [[ $got != "$want" ]]; then echo "expected $want: $*"; status=1; fi
}

# LIMITS
expect pass $judge $cases/judge_sample.txt 'err_ontime<=0.0010005'
expect fail $judge $cases/judge_sample.txt 'err_ontime<=0.0010004'
expect pass $judge $cases/judge_sample.txt 'mask_margin_q_ps>=128.858'
expect fail $judge $cases/judge_sample.txt 'mask_margin_q_ps>=128.859'
expect pass $judge $cases/judge_sample.txt 'q_capture_ok>=1'
expect fail $judge $cases/judge_sample.txt 'q_capture_ok>=1.0001'

# ONE FAILING BOUND AMONG PASSING ONES, BOTH ORDERS
expect fail $judge $cases/judge_sample.txt 'q_capture_ok>=1' 'err_ontime<=0.0001'
expect fail $judge $cases/judge_sample.txt 'err_ontime<=0.0001' 'q_capture_ok>=1'

# BAD INPUT
expect fail $judge $cases/judge_sample.txt 'missing_figure>=0'
expect fail $judge $cases/judge_garbled.txt 'q_capture_ok>=1'
expect fail $judge $cases/judge_twice.txt 'err_ontime<=1'
expect fail $judge $cases/no_such.txt 'q_capture_ok>=1'
expect fail $judge $cases/judge_sample.txt 'err_ontime<0.1'
expect fail $judge $cases/judge_sample.txt
exit $status
