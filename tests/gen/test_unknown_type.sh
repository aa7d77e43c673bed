#!/bin/bash
. "$(dirname "$0")/common.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"
expect_refusal "$work" almon__nosuchcell_1 nosuchcell 1
