# Usage: tclsh char/verilog.tcl LIBERTY CELL OUTPUT

namespace eval verilog {}

# LIBERTY READER
# A group is a list of its kind, its arguments, its attributes (a dict of the
# last value of each) and its child groups, with complex attributes such as
# values() kept as attributes.
proc verilog::parse {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set tokens [regexp -all -inline {"[^"]*"|[{};:()]|[^\s{};:()"]+} $text]
    set position 0
    set top [parse_body $tokens position]
    if {$position != [llength $tokens]} { error "liberty: unexpected '[lindex $tokens $position]'" }
    return $top
}

proc verilog::parse_body {tokens positionName} {
    upvar $positionName position
    set attributes [dict create]
    set groups {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} break
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {[set token [lindex $tokens $position]] ne ";"} {
                if {$position >= [llength $tokens]} { error "liberty: '$name' has no ';'" }
                lappend value [string trim $token \"]
                incr position
            }
            incr position
            dict set attributes $name [join $value]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {[set token [lindex $tokens $position]] ne ")"} {
                if {$position >= [llength $tokens]} { error "liberty: '$name (' is not closed" }
                if {$token ne ","} { lappend arguments [string trim $token \"] }
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                lassign [parse_body $tokens position] childAttributes childGroups
                if {[lindex $tokens $position] ne "\}"} { error "liberty: group $name is not closed" }
                incr position
                lappend groups [list $name $arguments $childAttributes $childGroups]
            } else {
                if {$after eq ";"} { incr position }
                dict set attributes $name $arguments
            }
        } else {
            error "liberty: unexpected '$next' after '$name'"
        }
    }
    return [list $attributes $groups]
}

proc verilog::children {group kind {argument ""}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $kind && ($argument eq "" || [lindex $child 1 0] eq $argument)} {
            lappend found $child
        }
    }
    return $found
}

proc verilog::only {group kind {argument ""}} {
    set found [children $group $kind $argument]
    if {[llength $found] != 1} { error "liberty: [llength $found] groups $kind $argument, expected one" }
    return [lindex $found 0]
}

# Entry (row, column) of a table, in ns.
proc verilog::entry {table row column} {
    set rows [dict get [lindex $table 2] values]
    set values [split [lindex $rows $row] ,]
    set value [string trim [lindex $values $column]]
    if {![string is double -strict $value]} { error "liberty: table [lindex $table 0] has no entry ($row, $column)" }
    return $value
}

proc verilog::timing {pin type} {
    foreach timing [children $pin timing] {
        if {[dict get [lindex $timing 2] timing_type] eq $type} { return $timing }
    }
    error "liberty: pin [lindex $pin 1 0] has no $type arc"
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
