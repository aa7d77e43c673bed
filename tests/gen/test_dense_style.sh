#!/bin/bash
# The dense style: li1 lanes, sliding gate contacts, pin strips on the grid,
# contact bands, notch fills and the refusals of its column options.
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL' || exit 1
source tests/char/measure.tcl
foreach part {rules place route paint} { source gen/$part.tcl }
foreach {var value} $style(dense) { set $var $value }

proc place {cols} {
    place_columns [expand_columns $cols]
}

# LANE SHIFT
# Pieces are {x1 x2 y1 y2 net}; li1 of other nets keeps 0.17 um on x
# wherever the heights come closer than 0.17 um.
set placed {{0.0 1.0 1.0 2.0 a}}
near "0.17 to the right" [lane_shift {{1.17 1.4 1.0 2.0 b}} $placed] 0
near "just under 0.17 to the right" [lane_shift {{1.1699 1.4 1.0 2.0 b}} $placed] 0.0001 1e-6
near "0.17 above" [lane_shift {{0.5 0.7 2.17 2.5 b}} $placed] 0
near "just under 0.17 above" [lane_shift {{0.5 0.7 2.1699 2.5 b}} $placed] 0.67 1e-6
near "0.17 below" [lane_shift {{0.5 0.7 0.5 0.83 b}} $placed] 0
near "just under 0.17 below" [lane_shift {{0.5 0.7 0.5 0.8301 b}} $placed] 0.67 1e-6
near "own net overlapping" [lane_shift {{0.5 0.7 1.0 2.0 a}} $placed] 0
near "greatest, near one first" [lane_shift {{1.0 1.2 1.0 2.0 b}} {{0.0 0.9 1.0 2.0 a} {0.0 1.1 1.0 2.0 c}}] 0.27 1e-6
near "greatest, far one first" [lane_shift {{1.0 1.2 1.0 2.0 b}} {{0.0 1.1 1.0 2.0 c} {0.0 0.9 1.0 2.0 a}}] 0.27 1e-6

# CONTACT COLUMNS
# A pad 0.06 um under a low band contact of another net moves 0.34 um
# clear of it; one of the same net does not move.
set low [list [list 1.475 1.645 {*}$li(low) y]]
near "pad under a low contact" [lane_shift [contact_li {c X ~p} pads 1.855] $low] 0.045 1e-6
near "pad of the contact's net" [lane_shift [contact_li {c y ~p} pads 1.855] $low] 0
set low {{1.475 1.645 0.765 1.095 y}}
near "pad 0.17 under" [lane_shift [contact_li {c X ~p} pads 1.855] $low] 0
set low {{1.475 1.645 0.7649 1.095 y}}
near "pad just under 0.17 under" [lane_shift [contact_li {c X ~p} pads 1.855] $low] 0.045 1e-6
near "crossing column keeps its height" [lindex [contact_li {c y ~p} full 1.0] 0 3] [lindex $li(ppad) 1]
near "VGND pad half width" [lindex [contact_li {c VGND VPWR} pads 1.0] 0 0] [expr {1.0 - $li(gndhalf)}]

# SLIDING CONTACTS
# A high band contact beside a full column slides 0.34 um from it; the
# next gate's pad keeps 0.21 um from the first poly, pad included.
set cols [list {c a a} [list g {X1 b 0.42 0.15} {X2 b 1.0 0.25} band high] {c VGND ~m} \
    [list g {X3 c 0.42 0.15} {X4 c 1.0 0.25} band high] {c VGND VPWR}]
lassign [place $cols] xs
near "gate on its diffusion spacing" [lindex $xs 1] 0.525
near "contact 0.34 from the full column" $contactx(1) 0.6
near "second gate 0.21 from the first pad" [lindex $xs 3] [expr {0.6 + 0.135 + 0.21 + 0.125}]
near "second pad 0.21 from the first pad" $contactx(3) [expr {0.6 + 0.135 + 0.21 + 0.135}]

# PIN STRIPS
# A pin strip takes the first grid x at or right of its contact's left
# edge.
proc strip_at {x} {
    set cols [list {c a -} [list g {X1 B 0.42 0.15} - band high pin B] {c a -}]
    lindex [place_gate $cols {0.26} 1 $x {} {""}] 2
}
near "contact edge on the grid" [strip_at 0.775] 0.69
near "contact edge just past the grid" [strip_at 0.78] 1.15
proc lane_at {x placed} {
    set cols [list {c a -} [list g {X1 b 0.42 0.15} - poly left strip s pin S] {c a -}]
    lindex [place_gate $cols {0.26} 1 $x $placed {""}] 2
}
near "strip clear" [lane_at 0.7 {}] 0.69
near "strip 0.17 from a piece" [lane_at 0.7 {{0.2 0.435 0.3 2.4 a}}] 0.69
near "strip just under 0.17 from a piece" [lane_at 0.7 {{0.2 0.4351 0.3 2.4 a}}] 1.15
fails "strip with no lane" {
    set cols [list {c a -} [list g {X1 b 0.42 0.15} - poly left strip s] {c a -}]
    place_gate $cols {0.26} 1 0.7 {{0.2 0.6 0.3 2.4 a}} {""}
} {finds no li1 lane clear}

# CELL EDGE
# The width covers the poly of a slid contact and the li1 near the edge.
set cols [list {c a a} [list g {X1 b 0.42 0.15} {X2 b 1.0 0.25} band high] {c VGND VPWR}]
set saved $rule(polyedge)
set rule(polyedge) 0.645
near "poly reach on a site" [lindex [place $cols] 2] 1.38
set rule(polyedge) 0.6451
near "poly reach just past a site" [lindex [place $cols] 2] 1.84
set rule(polyedge) $saved
set saved $li(gndhalf)
set li(gndhalf) 0.175
near "pad 0.085 from the edge" [lindex [place {{c VGND VPWR} {g {X1 b 0.42 0.15} -} {c VGND VPWR}}] 2] 1.38
set li(gndhalf) 0.1751
fails "pad just closer than 0.085" {place {{c VGND VPWR} {g {X1 b 0.42 0.15} -} {c VGND VPWR}}} {closer than 0.085 to the cell edge}
set li(gndhalf) $saved

# FEET
# A pin strip off its contact is joined by a foot in the contact's band,
# which joins no route.
set cols [list {c a a} [list g {X1 B 0.42 0.15} {X2 B 1.0 0.25} band high pin B] {c VGND VPWR}]
lassign [place $cols] xs kinds
lassign [collect_pins [expand_columns $cols] $xs $kinds] pinlist cellpins
near "pin on its strip" [lindex $cellpins 0 1] 0.69
near "foot from the contact" [lindex $px(1,1) 0] [expr {0.6 - 0.085}]
near "foot to the strip" [lindex $px(1,1) 1] [expr {0.69 + 0.085}]
near "foot in the high band" [lindex $strip(1,1) 0] [lindex $li(high) 0]
near "one route end for B, on the strip" [expr {[lindex [dict get $pinlist B] 0 1] eq "1,0"}] 1
near "foot is no route end" [llength [dict get $pinlist B]] 1

# NOTCH FILLS
# Strips of one net less than 0.17 um apart are filled where they overlap
# in height.
proc fills_of {x2 net2 y2} {
    array unset ::strip
    array unset ::piece
    array unset ::px
    set ::strip(0,0) {0.3 2.4}
    set ::piece(0,0) {n 0}
    set ::px(0,0) {1.0 1.17}
    set ::strip(1,0) $y2
    set ::piece(1,0) [list $net2 0]
    set ::px(1,0) [list $x2 [expr {$x2 + 0.17}]]
    set ::close(0,0) {}
    set ::close(1,0) {}
    if {$x2 < 1.17 + 0.17 - 1e-6} {
        set ::close(0,0) {1,0}
        set ::close(1,0) {0,0}
    }
    notch_fills
}
near "gap filled" [llength [fills_of 1.26 n {2.0 2.4}]] 1
near "fill from the left strip" [lindex [fills_of 1.26 n {2.0 2.4}] 0 0] 1.17
near "fill to the right strip" [lindex [fills_of 1.26 n {2.0 2.4}] 0 2] 1.26
near "fill over the shared height" [lindex [fills_of 1.26 n {2.0 2.4}] 0 1] 2.0
near "gap of 0.17 left" [llength [fills_of 1.34 n {2.0 2.4}]] 0
near "gap just under 0.17 filled" [llength [fills_of 1.3399 n {2.0 2.4}]] 1
near "other net never filled" [llength [fills_of 1.26 m {2.0 2.4}]] 0
near "no shared height" [llength [fills_of 1.26 n {2.5 2.6}]] 0

# REFUSALS
fails "band of another name" {
    collect_pins [list {c a -} [list g {X1 b 0.42 0.15} - band middle] {c a -}] {0.26 0.525 0.79} {pads gate pads}
} {has band middle, not low or high}
fails "contact on a gate with devices" {
    collect_pins [list {c a -} [list g {X1 b 0.42 0.15} - contact b] {c a -}] {0.26 0.525 0.79} {pads gate pads}
} {has devices and a contact of its own net}
fails "strip beside a gate contact" {
    collect_pins [list {c a -} [list g {X1 b 0.42 0.15} - strip a] {c a -}] {0.26 0.525 0.79} {pads gate pads}
} {holds a strip of a beside its own gate contact}
finish
TCL

# STYLES
# A cell type asking for a style the rules do not have is refused.
. "$(dirname "$0")/common.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/gen" "$work/gen"
perl -0pi -e 's/return dense/return sparse/' "$work/gen/cells/errmerge4.tcl"
expect_refusal "$work" almon__errmerge4_1 errmerge4 1 || exit 1
case "$reason" in
    *'no style "sparse", the styles are dense') echo "ok   unknown style refused" ;;
    *) echo "FAIL: unknown style refused for another reason: $reason"; exit 1 ;;
esac
