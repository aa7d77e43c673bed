#!/bin/bash
. "$(dirname "$0")/common.sh"
# The build runs in a copy of the generator, so that the test never writes
# the project's build/.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"

# build TYPE: the generator's output goes to $work/TYPE.out
build() {
    if ! (cd "$work" && timeout 600 tclsh gen/almon.tcl "$1" 1) >"$work/$1.out"; then
        echo "FAIL: almon.tcl $1 1 did not build"
        exit 1
    fi
    cat "$work/$1.out"
    for view in $views; do
        path="$work/build/${view//CELL/almon__$1_1}"
        if [ ! -s "$path" ]; then
            echo "FAIL: $path is missing or empty"
            exit 1
        fi
    done
}

# pins CELL OUT PIN...: no met2, no blanket obstruction, li1 pins with two access points
pins() {
    local cell=$1 out=$2
    shift 2
    local lef=$work/build/lef/$cell.lef
    if grep -q '^<< metal2 >>' "$work/build/mag/$cell.mag" || grep -q 'LAYER met2' "$lef"; then
        echo "FAIL: $cell has met2"
        exit 1
    fi
    # a blanket obstruction over the cell is one tall met1 rectangle
    tallest=$(sed -n '/^  OBS/,$p' "$lef" | awk '$1 == "LAYER" {layer = $2} $1 == "RECT" && layer == "met1" && $5 - $3 > tall {tall = $5 - $3} END {print tall + 0}')
    if awk -v tall="$tallest" 'BEGIN {exit !(tall > 0.5)}'; then
        echo "FAIL: $cell.lef obstructs met1 $tallest um high"
        exit 1
    fi
    for pin in "$@"; do
        ports=$(awk -v pin="$pin" '$1 == "PIN" && $2 == pin {inside = 1} inside && $1 == "LAYER" {print $2} $1 == "END" && $2 == pin {inside = 0}' "$lef")
        grep -qx li1 <<<"$ports" || { echo "FAIL: $cell.lef pin $pin has no li1" ; exit 1 ; }
        points=$(sed -n "s/^pin $pin: .* y \(.*\)\$/\1/p" "$out" | wc -w)
        if [ "$points" -lt 2 ]; then
            echo "FAIL: $cell pin $pin has $points access points"
            exit 1
        fi
    done
}

# FLOP
cell=almon__shadowff_1
build shadowff
grep -q "^.subckt $cell CLK D VGND VNB VPB VPWR Q ERR" "$work/build/spice/$cell.spice" || { echo "FAIL: port order in $cell.spice" ; exit 1 ; }
for key in "CLASS CORE" "SITE unithd" "SYMMETRY X Y" ANTENNAGATEAREA ANTENNADIFFAREA; do
    grep -q "$key" "$work/build/lef/$cell.lef" || { echo "FAIL: $cell.lef has no $key" ; exit 1 ; }
done
pins $cell "$work/shadowff.out" CLK D Q ERR
echo "ok: $cell built all four views, without met2, with li1 pins of two access points or more"

# GATE
# The gate's ports and directions come from its own cell type.
cell=almon__errmerge4_1
build errmerge4
grep -q "^.subckt $cell A B C D VGND VNB VPB VPWR X$" "$work/build/spice/$cell.spice" || { echo "FAIL: port order in $cell.spice" ; exit 1 ; }
for pin in A:INPUT B:INPUT C:INPUT D:INPUT X:OUTPUT; do
    sed -n "/^  PIN ${pin%:*}\$/,/END ${pin%:*}/p" "$work/build/lef/$cell.lef" | grep -q "DIRECTION ${pin#*:} ;" \
        || { echo "FAIL: $cell.lef has no pin ${pin%:*} of direction ${pin#*:}" ; exit 1 ; }
done
pins $cell "$work/errmerge4.out" A B C D X
echo "ok: $cell built with its own ports, without met2, with li1 pins of two access points or more"
