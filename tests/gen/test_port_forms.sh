#!/bin/bash
# Ports and their directions come from the cell type. A type that gives
# none, or a direction or supply the generator does not know, is refused.
. "$(dirname "$0")/common.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"
type=$work/gen/cells/errmerge4.tcl
cp "$type" "$work/errmerge4.tcl"
# ports FORM: the type with its port procedure replaced by FORM
ports() {
    perl -0pe 's/proc cell_ports_errmerge4 \{\}.*?\n\}\n//s' "$work/errmerge4.tcl" > "$type"
    echo "$1" >> "$type"
}
status=0
for form in "none:" \
    "empty:proc cell_ports_errmerge4 {} { return {} }" \
    "odd:proc cell_ports_errmerge4 {} { return {A input B} }" \
    "inout:proc cell_ports_errmerge4 {} { return {A input VGND supply X inout} }" \
    "other supply:proc cell_ports_errmerge4 {} { return {A input VDD supply X output} }"; do
    name=${form%%:*}
    ports "${form#*:}"
    expect_refusal "$work" almon__errmerge4_1 errmerge4 1 || { status=1; continue; }
    case "$name:$reason" in
        none:*"gives no ports"*|empty:*"gives no ports"*|odd:*"gives no ports"*) ;;
        inout:*'port "X" has direction "inout"'*) ;;
        "other supply":*'supply port "VDD"'*) ;;
        *) echo "FAIL: the $name form was refused for another reason: $reason"; status=1 ;;
    esac
done
exit $status
