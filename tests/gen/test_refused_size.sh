#!/bin/bash
# The refused cell is built in a copy of the generator, so gen/cells holds
# only product cells.
. "$(dirname "$0")/common.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"
cp "$root/tests/cases/hvtbin.tcl" "$work/gen/cells/hvtbin.tcl"
mkdir -p "$work/build/spice"
touch "$work/build/spice/almon__hvtbin_1.spice"
expect_refusal "$work" almon__hvtbin_1 hvtbin 1 || exit 1
case "$reason" in
    *"pfet_01v8_hvt of W 0.42 L 0.5"*) ;;
    *) echo "FAIL: reason does not name the refused size: $reason" ; exit 1 ;;
esac

# EDGES OF THE BIN
# Sizes on the bin's edges are refused, sizes just outside are not.
pullup() {
    sed -i "s/{Xyp A [0-9.]* [0-9.]*}/{Xyp A $1 $2}/" "$work/gen/cells/hvtbin.tcl"
    (cd "$work" && timeout 300 tclsh gen/almon.tcl hvtbin 1 2>&1 >/dev/null)
}
status=0
for size in "0.42 0.45" "0.45 0.6" "0.45 0.45" "0.42 0.6"; do
    if ! pullup $size | grep -q "pfet_01v8_hvt of W"; then
        echo "FAIL: W/L $size was not refused"; status=1
    fi
done
for size in "0.46 0.5" "0.41 0.5" "0.42 0.44" "0.42 0.61"; do
    if pullup $size | grep -q "pfet_01v8_hvt of W"; then
        echo "FAIL: W/L $size was refused"; status=1
    fi
done
exit $status
