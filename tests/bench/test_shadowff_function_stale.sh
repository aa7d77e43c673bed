#!/bin/bash
# test_shadowff_function.sh on a copy of the logs and inputs, whose times are
# set so that one log at a time is left behind by its inputs.
set -u
cd "$(dirname "$0")/../.."
work=build/tests/bench/function_stale
root=$work/root
cell=almon__shadowff_1
rm -rf "$work"; mkdir -p "$root/benches" "$root/build/xsch" "$root/build/lpe" "$root/build/extracted" "$work/bin"

# COPIES
inputs=(benches/tb_shadowff.spice build/xsch/$cell.spice build/lpe/${cell}_lpe.spi
    build/extracted/sky130_fd_sc_hd__dfxtp_1.spice)
logs=()
for view in Sch Lay; do
    for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
        logs+=(build/sim/$cell/tb_shadowff/${view}_$corner)
    done
done
for file in "${inputs[@]}"; do
    [[ -f $file ]] || { echo "no $file: run make lpe xsch first"; exit 1; }
    cp "$file" "$root/$file"
done
for folder in "${logs[@]}"; do
    [[ -f $folder/ngspice.log && -f $folder/done ]] || { echo "no finished run in $folder: run make sim first"; exit 1; }
    mkdir -p "$root/$folder"
    cp "$folder/ngspice.log" "$folder/done" "$root/$folder/"
done

# TIMES
# Inputs at BASE, logs one second later.
base=$(( $(date +%s) - 1000 ))
settle() {
    for file in "${inputs[@]}"; do touch -d "@$base" "$root/$file"; done
    for folder in "${logs[@]}"; do touch -d "@$((base + 1))" "$root/$folder/ngspice.log" "$root/$folder/done"; done
}

failures=0
expect() {
    local name=$1 want=$2 pattern=$3; shift 3
    output=$("$@" 2>&1 </dev/null)
    status=$?
    echo "$name: exit $status"
    if [[ $want == pass ]]; then
        (( status == 0 )) || { echo "$name: failed"; echo "$output" | tail -5; failures=$((failures + 1)); }
    else
        (( status != 0 )) || { echo "$name: passed"; failures=$((failures + 1)); }
        grep -q -- "$pattern" <<<"$output" || { echo "$name: no line matching '$pattern'"; failures=$((failures + 1)); }
    fi
}
judge=(bash tests/bench/test_shadowff_function.sh "$root")

settle
expect fresh pass "" "${judge[@]}"

touch -d "@$((base + 1))" "$root/benches/tb_shadowff.spice"
expect bench_same_second fail "Sch_tt_025C_1v80/ngspice.log is not newer than .*tb_shadowff.spice" "${judge[@]}"
settle

touch -d "@$((base + 2))" "$root/benches/tb_shadowff.spice"
expect bench_newer fail "is not newer than .*tb_shadowff.spice" "${judge[@]}"
settle

touch -d "@$((base + 2))" "$root/build/lpe/${cell}_lpe.spi"
expect layout_netlist_newer fail "Lay_ff_n40C_1v95/ngspice.log is not newer than .*${cell}_lpe.spi" "${judge[@]}"
settle

touch -d "@$((base + 2))" "$root/build/extracted/sky130_fd_sc_hd__dfxtp_1.spice"
expect kit_cell_newer fail "is not newer than .*sky130_fd_sc_hd__dfxtp_1.spice" "${judge[@]}"
settle

rm "$root/build/sim/$cell/tb_shadowff/Sch_ss_100C_1v60/ngspice.log"
expect missing_log fail "no log .*Sch_ss_100C_1v60/ngspice.log" "${judge[@]}"
cp "build/sim/$cell/tb_shadowff/Sch_ss_100C_1v60/ngspice.log" "$root/build/sim/$cell/tb_shadowff/Sch_ss_100C_1v60/"
settle

rm "$root/build/sim/$cell/tb_shadowff/Lay_tt_025C_1v80/done"
expect unfinished_run fail "Lay_tt_025C_1v80/ngspice.log did not finish" "${judge[@]}"
touch "$root/build/sim/$cell/tb_shadowff/Lay_tt_025C_1v80/done"
settle

# ngspice off PATH, with the tools the test itself needs kept
for tool in tclsh dirname; do ln -s "$(command -v $tool)" "$work/bin/$tool"; done
expect no_ngspice fail "ngspice is not on PATH" env PATH="$PWD/$work/bin" "$BASH" tests/bench/test_shadowff_function.sh "$root"

settle
expect fresh_again pass "" "${judge[@]}"
(( failures == 0 ))
