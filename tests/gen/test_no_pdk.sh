#!/bin/bash
# Without sky130A, Magic runs on its minimum technology and writes empty
# views, so the generator must refuse.
. "$(dirname "$0")/common.sh"
work=$(mktemp -d)
kits=$(mktemp -d)
trap 'rm -rf "$work" "$kits"' EXIT
cp -r "$root/gen" "$work/gen"
cell=almon__shadowff_1
status=0

# EMPTY KIT
mkdir "$kits/nokit"
PDK_ROOT="$kits/nokit" expect_refusal "$work" $cell shadowff 1 || status=1
case "$reason" in
    *"no sky130A Magic rc file at $kits/nokit/"*) ;;
    *) echo "FAIL: reason does not name the missing rc file: $reason"; status=1 ;;
esac

# NO PDK_ROOT
(
    unset PDK_ROOT
    expect_refusal "$work" $cell shadowff 1 || exit 1
    case "$reason" in
        *"PDK_ROOT is not set"*) ;;
        *) echo "FAIL: reason does not name PDK_ROOT: $reason"; exit 1 ;;
    esac
) || status=1
PDK_ROOT="" expect_refusal "$work" $cell shadowff 1 || status=1

# RC FILE THAT LOADS NO TECHNOLOGY
# Magic starts and falls back to its minimum technology.
mkdir -p "$kits/nokit/sky130A/libs.tech/magic"
touch "$kits/nokit/sky130A/libs.tech/magic/sky130A.magicrc"
PDK_ROOT="$kits/nokit" expect_refusal "$work" $cell shadowff 1 || status=1
case "$reason" in
    *"magic loaded technology minimum from $kits/nokit/"*", not sky130A") ;;
    *) echo "FAIL: reason does not name the technology: $reason"; status=1 ;;
esac

# A build directory that exists is kept
mkdir -p "$work/build/mag"
PDK_ROOT="$kits/nokit" expect_refusal "$work" $cell shadowff 1 || status=1
if [ ! -d "$work/build/mag" ]; then
    echo "FAIL: the refusal removed build/mag, which it did not create"; status=1
fi
exit $status
