#!/bin/bash
# Drives are the strings a cell type offers. Other spellings of 1 would
# build cells under other names.
. "$(dirname "$0")/common.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"
status=0
for drive in 01 0x1 +1 " 1" "1 " 1.0 1e0 ""; do
    if ! expect_refusal "$work" "almon__shadowff_$drive" shadowff "$drive"; then
        status=1
        continue
    fi
    case "$reason" in
        *"no drive \"$drive\", only 1") ;;
        *) echo "FAIL: reason does not give the drives of shadowff: $reason"; status=1 ;;
    esac
done

# A refusal removes nothing it did not write
mkdir -p "$work/build/spice"
touch "$work/build/spice/almon__shadowff_1.spice"
expect_refusal "$work" almon__shadowff_01 shadowff 01 || status=1
if [ ! -e "$work/build/spice/almon__shadowff_1.spice" ]; then
    echo "FAIL: refusing drive 01 removed almon__shadowff_1.spice"; status=1
fi
exit $status
