# Usage: tclsh char/verilog.tcl LIBERTY CELL OUTPUT

source [file join [file dirname [info script]] libread.tcl]
namespace eval verilog {
    namespace import ::libread::*
}

# MODEL
# Delays are the tables' entries at the second slew and load of the index,
# setup and hold the larger of the rise and fall entries at the first slews.
proc verilog::model {libertyText name} {
    lassign [parse $libertyText] attributes groups
    set library [lindex $groups 0]
    set cell [only $library cell $name]
    set q [only $cell pin Q]
    set err [only $cell pin ERR]
    set d [only $cell pin D]

    # Power-up values are those of state 0, as Liberty takes them.
    set function [dict get [lindex $err 2] function]
    set start(IQ) 0
    set start(IERR) 0
    foreach ff [children $cell ff] {
        if {[lindex $ff 1 1] eq $function} { set start(IERR) 1 }
    }
    foreach {pin key} [list $q q $err err] {
        set arc [timing $pin rising_edge]
        set delay($key,rise) [entry [only $arc cell_rise] 1 1]
        set delay($key,fall) [entry [only $arc cell_fall] 1 1]
    }
    foreach kind {setup hold} {
        set arc [timing $d ${kind}_rising]
        set limit($kind) [expr {max([entry [only $arc rise_constraint] 0 0], [entry [only $arc fall_constraint] 0 0])}]
    }
    set text "// Timed model of $name, a D flop whose ERR flags D moving inside the window.\n"
    append text "`timescale 1ns / 1ps\n`celldefine\n"
    append text "module $name (CLK, D, Q, ERR\n`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif\n);\n"
    append text "    input CLK;\n    input D;\n    output Q;\n    output ERR;\n"
    append text "`ifdef USE_POWER_PINS\n    inout VPWR, VGND, VPB, VNB;\n`endif\n\n"
    append text "    specparam t_setup = $limit(setup);\n"
    append text "    specparam t_hold = $limit(hold);\n\n"
    append text "    reg IQ;\n    reg IERR;\n    reg notifier;\n    realtime clock_time;\n    realtime data_time;\n\n"
    append text "    initial begin\n        IQ = 1'b$start(IQ);\n        IERR = 1'b$start(IERR);\n        clock_time = -1.0e9;\n        data_time = -1.0e9;\n    end\n\n"
    append text "    // Icarus Verilog skips timing checks, so the window is also checked here.\n"
    append text "    always @(posedge CLK) begin\n"
    append text "        IQ <= D;\n"
    append text "        IERR <= (\$realtime - data_time < t_setup);\n"
    append text "        clock_time = \$realtime;\n"
    append text "    end\n\n"
    append text "    always @(D) begin\n"
    append text "        data_time = \$realtime;\n"
    append text "        if (\$realtime - clock_time < t_hold) IERR <= 1'b1;\n"
    append text "    end\n\n"
    append text "    always @(notifier) IERR <= 1'b1;\n\n"
    append text "    buf (Q, IQ);\n    buf (ERR, IERR);\n\n"
    append text "    specify\n"
    append text "        (posedge CLK => (Q +: D)) = ($delay(q,rise), $delay(q,fall));\n"
    append text "        (posedge CLK => (ERR +: 1'b0)) = ($delay(err,rise), $delay(err,fall));\n"
    append text "        \$setuphold(posedge CLK, D, t_setup, t_hold, notifier);\n"
    append text "    endspecify\n"
    append text "endmodule\n`endcelldefine\n"
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    lassign $argv libertyPath name output
    if {$output eq ""} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY CELL OUTPUT"
        exit 2
    }
    if {[catch {
        set handle [open $libertyPath]
        set text [read $handle]
        close $handle
        set model [verilog::model $text $name]
        set handle [open $output.part w]
        puts -nonewline $handle $model
        close $handle
        file rename -force $output.part $output
    } message]} {
        puts stderr "verilog: $message"
        file delete $output.part
        exit 1
    }
}
