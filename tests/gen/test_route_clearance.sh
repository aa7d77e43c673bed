#!/bin/bash
# The cell router's clearances on met1 and li1, just inside and just past
# each spacing, and its refusals.
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
foreach part {rules place route} { source gen/$part.tcl }

proc empty_tracks {} {
    global used bars track li
    array unset used
    array unset bars
    for {set t 0} {$t < [llength $track(y)]} {incr t} {set used($t) {}}
    foreach band $li(bars) {set bars($band) {}}
}

# strips of a made-up row, columns at the given x
proc row_of {cols xs} {
    empty_tracks
    collect_pins [expand_columns $cols] $xs [lrepeat [llength $cols] pads]
}

# MET1 ON ONE TRACK
# Items are x extents; 0.14 um is the met1 spacing.
empty_tracks
set used(2) {{1.0 2.0 a wire}}
near "same track, 0.14 to the right" [clashes 2 2.14 3.0 b wire] 0
near "same track, just under 0.14 to the right" [clashes 2 2.1399 3.0 b wire] 1
near "same track, 0.14 to the left" [clashes 2 0.0 0.86 b wire] 0
near "same track, just under 0.14 to the left" [clashes 2 0.0 0.8601 b wire] 1
near "same track, own net overlapping" [clashes 2 1.5 3.0 a wire] 0

# MET1 ON THE NEXT TRACK
# Pads (0.23 um high) on tracks 0.34 um apart are 0.11 um apart, wires
# 0.155 um from a pad.
empty_tracks
set used(2) {{1.0 1.29 a pad}}
near "pad above a pad, 0.14 aside" [clashes 3 1.43 1.72 b pad] 0
near "pad above a pad, just under 0.14 aside" [clashes 3 1.4299 1.72 b pad] 1
near "pad below a pad, just under 0.14 aside" [clashes 1 0.0 0.8601 b pad] 1
near "wire above a pad" [clashes 3 0.0 3.0 b wire] 0
near "pad two tracks away" [clashes 4 1.0 1.29 b pad] 0
near "own pad above its pad" [clashes 3 1.0 1.29 a pad] 1

# ACCESS VIA ON A PIN
# The router's via1 met1 is 0.32 by 0.26 um: 0.14 um clear of a wire on
# the next track exactly, and of a pad only 0.14 um aside.
empty_tracks
set used(3) {{0.0 3.0 a wire} {3.2 3.49 a pad}}
near "access beside a wire on the next track" [clashes 2 1.0 1.32 pin:P access] 0
near "access on a wire's own track" [clashes 3 1.0 1.32 pin:P access] 1
near "access below a pad, 0.14 aside" [clashes 2 3.63 3.95 pin:P access] 0
near "access below a pad, just under 0.14 aside" [clashes 2 3.6299 3.95 pin:P access] 1
empty_tracks
set used(4) {{0.0 3.0 a wire}}
set saved $track(y)
set track(y) {0.51 0.85 1.19 1.53 1.8701 2.21}
near "access 0.3401 um below a wire" [clashes 3 1.0 1.32 pin:P access] 0
set track(y) {0.51 0.85 1.19 1.53 1.8699 2.21}
near "access 0.3399 um below a wire" [clashes 3 1.0 1.32 pin:P access] 1
set track(y) $saved

# LI1 SPACING
near "li1 0.17 above" [li_clear 0 1 1.17 2] 1
near "li1 just under 0.17 above" [li_clear 0 1 1.1699 2] 0
near "li1 just under 0.17 below" [li_clear 1.1699 2 0 1] 0

# STRIPS OF CLOSE COLUMNS
# A pad column 0.265 um from a gate: the n pad may reach 0.615, the gate
# contact 0.765, no further.
row_of [list {c a -} [list g [list X b 0.42 0.15] -] {c VGND VPWR}] {1.0 1.265 1.53}
near "pad up to 0.17 under the contact" [lindex [stretched 0,0 0.425 0.615] 1] 0.615
near "pad just past" [llength [stretched 0,0 0.425 0.6151]] 0
near "contact down to 0.17 over the pad" [lindex [stretched 1,0 0.765 0.935] 0] 0.765
near "contact just past" [llength [stretched 1,0 0.7649 0.935]] 0
near "fixed rail pad never grows" [llength [stretched 2,0 -0.085 0.7]] 0

# WIDEST PIN
# The higher of two pads under a gate sets its foot, in either order.
row_of [list {c a -} [list g [list X b 0.42 0.15] -] {c c -}] {1.0 1.265 1.53}
set strip(2,0) {0.265 0.695}
near "foot over the higher pad on the right" [lindex [widest 1,0] 0] 0.865
row_of [list {c a -} [list g [list X b 0.42 0.15] -] {c c -}] {1.0 1.265 1.53}
set strip(0,0) {0.265 0.695}
near "foot over the higher pad on the left" [lindex [widest 1,0] 0] 0.865

# LI1 BARS
# A bar at 1.53 passes over a gate strip that ends 0.17 um below it.
row_of [list {c n -} [list g [list X m 0.42 0.15] -] {c n -}] {1.0 1.5 2.0}
set item {segment n 1.0 2.0 0,0 2,0}
set strip(1,0) {0.785 1.275}
near "bar over a strip 0.17 under it" [option_fits $item {li1 1.53}] 1
set strip(1,0) {0.785 1.2751}
near "bar over a strip just closer" [option_fits $item {li1 1.53}] 0
near "met1 over the same strip" [option_fits $item {met1 0}] 1
set bars(1.53) {{2.255 3.0 k}}
set strip(1,0) {0.785 1.115}
near "bar 0.17 from another bar" [option_fits $item {li1 1.53}] 1
set bars(1.53) {{2.2549 3.0 k}}
near "bar just under 0.17 from another bar" [option_fits $item {li1 1.53}] 0

# REFUSALS
# Nine nets across full strips of each other: two bars cannot pass a full
# strip and six tracks cannot take nine.
set cols {}
set xs {}
set x 0.5
foreach copy {1 2} {
    foreach k {1 2 3 4 5 6 7 8 9} {
        lappend cols [list c n$k n$k]
        lappend xs $x
        set x [expr {$x + 0.5}]
    }
}
lassign [row_of $cols $xs] pinlist cellpins
fails "nine nets over six tracks" {route_nets $pinlist $cellpins} {^li1 and met1 cannot take net n[0-9] from}

# Five nets over a pin leave it one track.
set cols {}
set xs {}
foreach k {1 2 3 4 5} x {0.5 1.0 1.5 2.0 2.5} {lappend cols [list c n$k n$k]; lappend xs $x}
lappend cols {c P P pin P}
lappend xs 3.45
foreach k {1 2 3 4 5} x {4.4 4.9 5.4 5.9 6.4} {lappend cols [list c n$k n$k]; lappend xs $x}
lassign [row_of $cols $xs] pinlist cellpins
fails "pin under five nets" {route_nets $pinlist $cellpins} {^pin P at 3\.45 keeps no two free met1 tracks$}

lassign [row_of {{c n1 n1} {c n1 n1}} {0.5 1.5}] pinlist cellpins
set track(y) {0.49 0.85 1.19 1.53 1.87 2.21}
fails "track too close to a rail" {route_nets $pinlist $cellpins} {leave no access clear of the rails}
set track(y) $saved

# GARBLED COLUMNS
fails "poly join to another net" {
    row_of [list [list g [list X a 0.42 0.15] -] {c b -} [list g [list Y c 0.42 0.15] - poly left]] {1.0 1.34 1.68}
} {has no contacted gate of its net two columns to its left}
fails "poly join off the row" {
    row_of [list {c b -} [list g [list Y c 0.42 0.15] - poly right]] {1.0 1.34}
} {has no contacted gate}
fails "pin on a column without its net" {row_of {{c a a pin B}} {1.0}} {has no li1 of its pin B}
finish
TCL
