#!/bin/bash
# Judges the testbench logs that `make sim` left for both views, under ROOT
# (default the project). A log is judged only when its run finished and it is
# newer than the testbench, the netlist, the kit cell and the models, so that
# the log of an earlier design is never taken for the present one.
cd "$(dirname "$0")/../.."
root=${1:-.}
cell=almon__shadowff_1
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
command -v ngspice >/dev/null || { echo "ngspice is not on PATH, so make sim cannot have run"; exit 1; }

status=0
for view in Sch Lay; do
    netlist=$root/build/xsch/$cell.spice
    [[ $view == Lay ]] && netlist=$root/build/lpe/${cell}_lpe.spi
    for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
        folder=$root/build/sim/$cell/tb_shadowff/${view}_$corner
        log=$folder/ngspice.log
        echo "== $view $corner"

        # FRESHNESS
        stale=""
        if [[ ! -f $log ]]; then
            stale="no log $log"
        elif [[ ! -f $folder/done ]]; then
            stale="the run of $log did not finish"
        else
            for input in "$root/benches/tb_shadowff.spice" "$netlist" \
                "$root/build/extracted/sky130_fd_sc_hd__dfxtp_1.spice" "$models"; do
                if [[ ! -f $input ]]; then
                    stale="no $input"; break
                elif [[ ! $log -nt $input ]]; then
                    stale="$log is not newer than $input"; break
                fi
            done
        fi
        if [[ -n $stale ]]; then
            echo "FAIL $stale: run make sim VIEW=$view"
            status=1
            continue
        fi

        tclsh benches/judge.tcl "$log" 'q_capture_ok>=1' 'err_ontime<=0.1' \
            'err_late_d_rise>=0.9' 'err_late_d_fall>=0.9' 'err_clear<=0.1' \
            'mask_margin_q_ps>=0' || status=1
    done
done
exit $status
