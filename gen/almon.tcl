#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {rules place route paint views} {
    source [file join $here $part.tcl]
}
set types {}
foreach file [lsort [glob -directory [file join $here cells] *.tcl]] {
    source $file
    lappend types [file rootname [file tail $file]]
}

# A failed run removes what it wrote, except the paths in keep.
set outputs {}
set created {}
proc fail {message {keep {}}} {
    global outputs created
    foreach path $outputs {
        if {$path ni $keep} {file delete -force $path}
    }
    foreach dir [lreverse $created] {
        catch {file delete $dir}
    }
    puts stderr $message
    exit 1
}

# Arguments are quoted with control characters replaced, so that the
# message stays on one line.
proc shown {text} {
    regsub -all {[[:cntrl:]]} $text ? text
    return "\"$text\""
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh gen/almon.tcl TYPE DRIVE"
    exit 2
}
lassign $argv type drive

# CELL TYPE AND DRIVE
# Drives are compared as strings, because 01, +1 and 0x1 would name other
# cells than almon__TYPE_1.
if {$type ni $types} {
    fail "unknown cell type [shown $type], the types are [join $types {, }]"
}
set drives [cell_drives_$type]
if {$drive ni $drives} {
    fail "$type has no drive [shown $drive], only [join $drives {, }]"
}
set cell almon__${type}_$drive

# PORTS
# The cell type gives its ports in .subckt order, each with its direction.
# Supplies are the four row nets, which the labels below know by name.
if {[catch {cell_ports_$type} portlist] || ![llength $portlist] || [llength $portlist] % 2} {
    fail "$type gives no ports as names with directions (cell_ports_$type)"
}
set ports {}
set signals {}
set pindirs {}
foreach {name direction} $portlist {
    switch -- $direction {
        input - output {
            lappend signals $name
            lappend pindirs $name $direction
        }
        supply {
            if {$name ni {VGND VNB VPB VPWR}} {
                fail "$type: supply port [shown $name] is not VGND, VNB, VPB or VPWR"
            }
        }
        default {
            fail "$type: port [shown $name] has direction [shown $direction], not input, output or supply"
        }
    }
    lappend ports $name
}
foreach dir {mag gds spice lef} {
    set view($dir) [file join $root build $dir $cell.$dir]
    lappend outputs $view($dir)
}
set script [file join $root build mag $cell.paint.tcl]
set log [file join $root build mag $cell.log]
lappend outputs $script $log

if {[catch {cell_$type $drive} description]} {
    fail "$cell: $description"
}
set cols [expand_columns $description]

# A cell type may ask for a style, which overrides some rules.
if {[info procs cell_style_$type] ne ""} {
    set name [cell_style_$type]
    if {![info exists style($name)]} {
        fail "$cell: no style [shown $name], the styles are [join [lsort [array names style]] {, }]"
    }
    foreach {var value} $style($name) {
        set $var $value
    }
}

# KIT
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "$cell: PDK_ROOT is not set"
}
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $rc]} {
    fail "$cell: no sky130A Magic rc file at $rc"
}

# DEVICE CHECKS
set devices [devices_of $cols]
foreach d $devices {
    lassign $d name drain gatenet source r w l
    # ngspice stops at ss on hvt pull-ups of this size ("Dsub is negative")
    if {$r eq "p" && $w >= 0.42 && $w <= 0.45 && $l >= 0.45 && $l <= 0.6} {
        fail "$cell: $name is a pfet_01v8_hvt of W $w L $l, a size ngspice cannot simulate at ss"
    }
}

# PLACE AND ROUTE
if {[catch {
    lassign [place_columns $cols] xs kinds width
    lassign [collect_pins $cols $xs $kinds] pinlist cellpins
    set routes [route_nets $pinlist $cellpins]
    set shapes [paint_cell $cols $xs $kinds $width $routes]
} message]} {
    fail "$cell: $message"
}

foreach dir {build build/mag build/gds build/spice build/lef} {
    set path [file join $root $dir]
    if {![file isdirectory $path]} {
        file mkdir $path
        lappend created $path
    }
}

# MAGIC SCRIPT
set height $row(height)
set f [open $script w]
puts $f "puts \"technology \[tech name\]\""
puts $f "if {\[tech name\] ne \"sky130A\"} {quit -noprompt}"
puts $f "drc off"
puts $f "load $cell -silent"
foreach s $shapes {
    lassign $s layer x1 y1 x2 y2
    puts $f [format "box %.3fum %.3fum %.3fum %.3fum; paint %s" $x1 $y1 $x2 $y2 $layer]
}

set index 0
proc port_label {f name layer box class use} {
    global index
    lassign $box x1 y1 x2 y2
    puts $f [format "box %.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    puts $f "label $name FreeSans 0.2um 0 0 0 c $layer"
    puts $f "port make [incr index]"
    puts $f "port class $class"
    puts $f "port use $use"
}
set portbox(VGND) [list 0 -0.24 $width 0.24]
set portbox(VPWR) [list 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]]
set portbox(VPB) [list 0.145 [expr {$height - 0.085}] 0.315 [expr {$height + 0.085}]]
set portbox(VNB) {0.145 -0.085 0.315 0.085}
foreach name $ports {
    switch -- $name {
        VGND {port_label $f VGND metal1 $portbox(VGND) bidirectional ground}
        VPWR {port_label $f VPWR metal1 $portbox(VPWR) bidirectional power}
        VPB  {port_label $f VPB nwell $portbox(VPB) bidirectional power}
        VNB  {port_label $f VNB pwell $portbox(VNB) bidirectional ground}
        default {
            array set dirs $pindirs
            port_label $f $name locali [pin_rect $cols $xs $kinds $name] $dirs($name) signal
        }
    }
}
set scale 100
puts $f "property FIXED_BBOX {0 0 [expr {round($width * $scale)}] [expr {round($height * $scale)}]}"
# Implants span the whole row as in the kit, so that abutting cells never
# leave a gap under the 0.38 um implant spacing.
# In the dense style NPC spans the high contact band in the same way, so
# that a contact near the edge merges with a neighbour's band.
set hints {NSDM -0.19 1.015 PSDM 1.355 2.91 HVTP 1.25 2.72}
if {$gate(npc) ne ""} {lappend hints NPC {*}$gate(npc)}
foreach {mask y1 y2} $hints {
    puts $f "property MASKHINTS_$mask {0 [expr {round($y1 * $scale)}] [expr {round($width * $scale)}] [expr {round($y2 * $scale)}]}"
}
puts $f "property LEFclass CORE"
puts $f "property LEFsite unithd"
puts $f "property LEFsymmetry {X Y}"
puts $f "select top cell"
puts $f "cd [file join $root build mag]"
puts $f "save $cell"
puts $f "gds write $view(gds)"
puts $f "lef write $view(lef)"
puts $f "quit -noprompt"
close $f

if {[catch {exec timeout 120 magic -dnull -noconsole -rcfile $rc $script </dev/null >& $log}]} {
    fail "$cell: magic failed, see build/mag/$cell.log" [list $script $log]
}

# Magic falls back to its minimum technology when the rc file does not load
# sky130A, and then writes empty views without an error.
set f [open $log]
set text [read $f]
close $f
if {![regexp -line {^technology (.*)$} $text -> tech]} {
    fail "$cell: magic did not report its technology"
}
if {$tech ne "sky130A"} {
    fail "$cell: magic loaded technology $tech from $rc, not sky130A"
}
foreach dir {mag gds lef} {
    if {![file isfile $view($dir)] || [file size $view($dir)] == 0} {
        fail "$cell: magic left build/$dir/$cell.$dir missing or empty"
    }
}
file delete $script

# VIEWS
if {[catch {
    write_spice $view(spice) $cell $ports $devices
    lassign [antenna_areas $cols $xs $devices] gatearea diffarea
    finish_lef $view(lef) $signals $gatearea $diffarea
} message]} {
    fail "$cell: $message"
}
foreach dir {mag gds spice lef} {
    if {![file isfile $view($dir)] || [file size $view($dir)] == 0} {
        fail "$cell: build/$dir/$cell.$dir is empty"
    }
}
puts "$cell: [expr {round($width / $row(site))}] sites, [llength $devices] transistors"
