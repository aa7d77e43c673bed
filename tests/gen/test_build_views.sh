#!/bin/bash
. "$(dirname "$0")/common.sh"
# The build runs in a copy of the generator, so that the test never writes
# the project's build/.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"
cell=almon__shadowff_1
if ! (cd "$work" && timeout 600 tclsh gen/almon.tcl shadowff 1); then
    echo "FAIL: almon.tcl shadowff 1 did not build"
    exit 1
fi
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
echo "ok: $cell built all four views"

# The gate's ports and directions come from its own cell type.
cell=almon__errmerge4_1
if ! (cd "$work" && timeout 600 tclsh gen/almon.tcl errmerge4 1); then
    echo "FAIL: almon.tcl errmerge4 1 did not build"
    exit 1
fi
grep -q "^.subckt $cell A B C D VGND VNB VPB VPWR X$" "$work/build/spice/$cell.spice" || { echo "FAIL: port order in $cell.spice" ; exit 1 ; }
for pin in A:INPUT B:INPUT C:INPUT D:INPUT X:OUTPUT; do
    sed -n "/^  PIN ${pin%:*}\$/,/END ${pin%:*}/p" "$work/build/lef/$cell.lef" | grep -q "DIRECTION ${pin#*:} ;" \
        || { echo "FAIL: $cell.lef has no pin ${pin%:*} of direction ${pin#*:}" ; exit 1 ; }
done
echo "ok: $cell built with its own ports"
