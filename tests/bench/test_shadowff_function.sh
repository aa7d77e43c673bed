#!/bin/bash
# Judges the testbench logs that `make sim` left for both views.
status=0
for view in Sch Lay; do
    for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
        log=build/sim/almon__shadowff_1/tb_shadowff/${view}_$corner/ngspice.log
        echo "== $view $corner"
        tclsh benches/judge.tcl "$log" 'q_capture_ok>=1' 'err_ontime<=0.1' \
            'err_late_d_rise>=0.9' 'err_late_d_fall>=0.9' 'err_clear<=0.1' \
            'mask_margin_q_ps>=0' || status=1
    done
done
exit $status
