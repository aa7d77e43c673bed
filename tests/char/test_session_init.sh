#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
mkdir -p build/tests/char/session
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
set work build/tests/char/session
set deck $cases/divider.spice
proc logged {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Commands given as init run before the deck is read, so that ngbehavior
# takes effect; without them the session starts as the flop's always has.
spice::start $deck $work/plain.log
set plain [spice::command "op\nprint v(b)"]
spice::stop
near "plain session solves the deck" [regexp {v\(b\) = 5\.0+e-01} $plain] 1
near "plain session reads no compatibility mode" [regexp {No compatibility mode selected} [logged $work/plain.log]] 1

spice::start $deck $work/hsa.log {"set ngbehavior=hsa"}
set hsa [spice::command "op\nprint v(b)"]
spice::stop
near "hsa session solves the deck" [regexp {v\(b\) = 5\.0+e-01} $hsa] 1
near "hsa session reads the deck in hs a" [regexp {Compatibility modes selected: hs a} [logged $work/hsa.log]] 1

fails "deck that is not there" {spice::start $cases/no_such.spice $work/missing.log {"set ngbehavior=hsa"}} {no deck}
spice::stop
finish
TCL
