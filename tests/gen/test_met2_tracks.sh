#!/bin/bash
# met2 runs keep clear of runs on their own track and of via pads on the
# tracks either side, for per-pin nets as well as long ones.
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
foreach part {rules place route} { source gen/$part.tcl }
for {set t 0} {$t < 5} {incr t} { set m2($t) {} }
set m2(2) {{1.0 2.0}}

# SPACING ON THE TRACK AND BESIDE IT
near "same track, overlapping" [met2_free m2 2 1.5 3.0] 0
near "track above, overlapping" [met2_free m2 3 1.5 3.0] 0
near "track below, overlapping" [met2_free m2 1 1.5 3.0] 0
near "two tracks away" [met2_free m2 4 1.5 3.0] 1
# a run from lo to hi takes 0.16 each side and needs 0.14 to the next
near "beside, just clear" [met2_free m2 3 2.3001 3.0] 1
near "beside, just too close" [met2_free m2 3 2.2999 3.0] 0
near "beside, clear on the left" [met2_free m2 1 0.0 0.6999] 1
near "beside, too close on the left" [met2_free m2 1 0.0 0.7001] 0
near "edge track" [met2_free m2 0 1.5 3.0] 1

# ROUTE_MET2 TAKES THE RULE
set pins(a) {{1.2 {0 1 2 3 4}} {1.8 {0 1 2 3 4}}}
set pins(b) {{1.4 {1 2}} {2.6 {1 2}}}
for {set t 0} {$t < 5} {incr t} { set m1($t) {}; set m2($t) {} }
set routes {}
set track(m2) {1 2}
route_met2 {{a 1.2 1.8}}
fails "per-pin net beside a long one" {route_met2 {{b 1.4 2.6}}} {finds no track}
finish
TCL
