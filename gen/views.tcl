proc devices_of {cols} {
    set devices {}
    set n [llength $cols]
    for {set i 1} {$i < $n - 1} {incr i} {
        set col [lindex $cols $i]
        if {[lindex $col 0] ne "g"} continue
        set left [lindex $cols [expr {$i - 1}]]
        set right [lindex $cols [expr {$i + 1}]]
        foreach {r entry} [gate_rows $col] {
            set index [expr {$r eq "n" ? 1 : 2}]
            set source [string trimleft [lindex $left $index] ~]
            set drain [string trimleft [lindex $right $index] ~]
            lassign $entry name gatenet w l
            lappend devices [list $name $drain $gatenet $source $r $w $l]
        }
    }
    return $devices
}

proc model_of {r} {
    expr {$r eq "n" ? "sky130_fd_pr__nfet_01v8 VNB" : "sky130_fd_pr__pfet_01v8_hvt VPB"}
}

proc write_spice {path cell ports devices} {
    set f [open $path w]
    puts $f ".subckt $cell $ports"
    foreach d $devices {
        lassign $d name drain gatenet source r w l
        lassign [model_of $r] model bulk
        puts $f "$name $drain $gatenet $source $bulk $model w=$w l=$l"
    }
    puts $f ".ends"
    close $f
}

proc write_verilog {path cell} {
    set f [open $path w]
    puts $f "// Functional model of $cell, a flip-flop with a shadow-latch error flag."
    puts $f "`timescale 1ns / 1ps"
    puts $f ""
    puts $f "module $cell ("
    puts $f "`ifdef USE_POWER_PINS"
    puts $f "    inout  VPWR,"
    puts $f "    inout  VGND,"
    puts $f "    inout  VPB,"
    puts $f "    inout  VNB,"
    puts $f "`endif"
    puts $f "    input  CLK,"
    puts $f "    input  D,"
    puts $f "    output reg Q,"
    puts $f "    output reg ERR"
    puts $f ");"
    puts $f ""
    puts $f "    // ERR is cleared by every rising edge, since on-time data raises no error"
    puts $f "    always @(posedge CLK) begin"
    puts $f "        Q   <= D;"
    puts $f "        ERR <= 1'b0;"
    puts $f "    end"
    puts $f ""
    puts $f "endmodule"
    close $f
}

# ANTENNA AREAS
# Gate area is the sum of W L on the net. Diffusion area is every source
# or drain region the net contacts, from gate edge to gate edge.
proc antenna_areas {cols xs devices} {
    global dev
    array set gatearea {}
    array set diffarea {}
    foreach d $devices {
        lassign $d name drain gatenet source r w l
        set gatearea($gatenet) [expr {[get_or_zero gatearea $gatenet] + $w * $l}]
    }
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $cols $i]
        if {[lindex $col 0] ne "c"} continue
        foreach r {n p} index {1 2} {
            set net [lindex $col $index]
            if {![is_signal $net]} continue
            set x [lindex $xs $i]
            set lo [expr {$x - $dev(encl)}]
            set hi [expr {$x + $dev(encl)}]
            set area 0
            foreach side {-1 1} {
                set j [expr {$i + $side}]
                if {$j < 0 || $j >= $n} continue
                set g [lindex $cols $j]
                set entry [lindex $g $index]
                if {[llength $entry] == 4} {
                    set edge [expr {[lindex $xs $j] - $side * [lindex $entry 3] / 2.0}]
                    set area [expr {$area + abs($edge - $x) * [lindex $entry 2]}]
                } else {
                    set area [expr {$area + $dev(encl) * 0.42}]
                }
            }
            set diffarea($net) [expr {[get_or_zero diffarea $net] + $area}]
        }
    }
    return [list [array get gatearea] [array get diffarea]]
}

proc get_or_zero {name key} {
    upvar $name a
    if {[info exists a($key)]} {return $a($key)}
    return 0
}

# LEF FINISHING
# Magic writes the geometry. Antenna areas are added to each signal pin
# after its USE line.
proc finish_lef {path signals gatelist difflist} {
    array set gatearea $gatelist
    array set diffarea $difflist
    set f [open $path]
    set text [read $f]
    close $f
    # Magic already gives the areas it finds, so only missing ones are added
    set out {}
    set pin ""
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
            set pin $name
            set seen {}
        }
        if {[regexp {^\s*(ANTENNA\w+)} $line -> key]} {
            if {$key in $seen} continue
            lappend seen $key
        }
        if {$pin in $signals && [regexp {^\s*PORT} $line]} {
            set indent "    "
            if {"ANTENNAGATEAREA" ni $seen} {
                lappend out [format "%sANTENNAGATEAREA %.6f ;" $indent [get_or_zero gatearea $pin]]
            }
            if {"ANTENNADIFFAREA" ni $seen} {
                lappend out [format "%sANTENNADIFFAREA %.6f ;" $indent [get_or_zero diffarea $pin]]
            }
            set seen {ANTENNAGATEAREA ANTENNADIFFAREA}
        }
        lappend out $line
    }
    set f [open $path w]
    puts -nonewline $f [join $out \n]
    close $f
}
