#!/bin/bash
. "$(dirname "$0")/common.sh"
# The build runs in a copy of the generator, so that the test never writes
# the project's build/.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"
cell=almon__shadowff_1
if ! (cd "$work" && timeout 600 tclsh gen/almon.tcl shadowff 1) >"$work/out"; then
    echo "FAIL: almon.tcl shadowff 1 did not build"
    exit 1
fi
cat "$work/out"
for view in $views; do
    path="$work/build/${view//CELL/$cell}"
    if [ ! -s "$path" ]; then
        echo "FAIL: $path is missing or empty"
        exit 1
    fi
done
grep -q "^.subckt $cell CLK D VGND VNB VPB VPWR Q ERR" "$work/build/spice/$cell.spice" || { echo "FAIL: port order in $cell.spice" ; exit 1 ; }
for key in "CLASS CORE" "SITE unithd" "SYMMETRY X Y" ANTENNAGATEAREA ANTENNADIFFAREA; do
    grep -q "$key" "$work/build/lef/$cell.lef" || { echo "FAIL: $cell.lef has no $key" ; exit 1 ; }
done

# PINS AND INNER METAL
lef=$work/build/lef/$cell.lef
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
for pin in CLK D Q ERR; do
    ports=$(awk -v pin="$pin" '$1 == "PIN" && $2 == pin {inside = 1} inside && $1 == "LAYER" {print $2} $1 == "END" && $2 == pin {inside = 0}' "$lef")
    grep -qx li1 <<<"$ports" || { echo "FAIL: $cell.lef pin $pin has no li1" ; exit 1 ; }
    points=$(sed -n "s/^pin $pin: .* y \(.*\)\$/\1/p" "$work/out" | wc -w)
    if [ "$points" -lt 2 ]; then
        echo "FAIL: pin $pin has $points access points"
        exit 1
    fi
done
echo "ok: $cell built all four views, without met2, with li1 pins of two access points or more"
