#!/usr/bin/env bash
# ngspice output read by char/spice.tcl, and the deck lines it names.
set -u
cd "$(dirname "$0")/../.."
tclsh /dev/stdin <<'TCL'
source tests/char/measure.tcl
set deck [file normalize $cases/problem_deck.spice]

proc reads {name output want} {
    set got [spice::problem [split $output \n] $::deck]
    if {$got ne $want} {
        puts "FAIL $name: '$got', expected '$want'"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}

# NUMPARAM LINES
reads "first netlist line" "Netlist line no. 4:\n Expression err: x}" \
    "line 1 of /cells/a.spice \"* cell a\" refused, Expression err: x}"
reads "inside the netlist" "Netlist line no. 6:\n Expression err: 1k+}\nNetlist line no. 6:\nCannot compute substitute" \
    "line 3 of /cells/a.spice \"r1 x y {1k+}\" refused, Expression err: 1k+}"
reads "last netlist line" "Netlist line no. 7:\n Misplaced operator" \
    "line 4 of /cells/a.spice \".ends\" refused, Misplaced operator"
reads "start marker" "Netlist line no. 3:\n Misplaced operator" \
    "line 3 of $deck \"* netlist /cells/a.spice\" refused, Misplaced operator"
reads "end marker" "Netlist line no. 8:\n Misplaced operator" \
    "line 8 of $deck \"* end of netlist\" refused, Misplaced operator"
reads "after the netlist" "Netlist line no. 10:\n Expression err: 2k+}" \
    "line 10 of $deck \"r2 x 0 {2k+}\" refused, Expression err: 2k+}"
reads "past the end" "Netlist line no. 99:\n Misplaced operator" \
    "line 99 of $deck (no such line) refused, Misplaced operator"
reads "numbered line first" "Error: too few nodes: r1 x  numparm__________0000043b\nNetlist line no. 6:\nUndefined parameter \[x7\]\nNumparam expansion errors: Run Spice anyway? y/n ?" \
    "line 3 of /cells/a.spice \"r1 x y {1k+}\" refused, Undefined parameter \[x7\]"

# OTHER LINES
reads "error on a line" "Error on line 10 or its substitute:\n  r2 x 0 {2k+}\nUnable to find definition of model\n    Simulation interrupted due to error!" \
    "Error on line 10 or its substitute: r2 x 0 {2k+} (Unable to find definition of model)"
reads "unusual lead in the deck" "Warning: Unusual leading characters like '%' or others\n    in netlist or included files, will be replaced with '*'.\n    check line  %\$# x\n    line no. 5 from file $deck!" \
    "line 2 of /cells/a.spice \".subckt a x y\" refused, unusual leading characters"
reads "unusual lead elsewhere" "Warning: Unusual leading characters like '%' or others\n    in netlist or included files, will be replaced with '*'.\n    check line  %\$# x\n    line no. 12 from file /kit/models.spice!" \
    "line 12 of /kit/models.spice refused, unusual leading characters"
reads "question alone" "Numparam expansion errors: Run Spice anyway? y/n ?" \
    "Numparam expansion errors: Run Spice anyway? y/n ?"
reads "clean load" "\nNote: No compatibility mode selected!\n\nCircuit: * deck\n\nngspice 8 -> echo @@end 1" ""
reads "prompt echo skipped" "ngspice 9 -> echo Error" ""
finish
TCL
