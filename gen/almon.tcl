#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {rules place route paint views} {
    source [file join $here $part.tcl]
}
foreach file [glob -directory [file join $here cells] *.tcl] {
    source $file
}

set ports {CLK D VGND VNB VPB VPWR Q ERR}
set signals {CLK D Q ERR}
set pindirs {CLK input D input Q output ERR output}

proc fail {message} {
    global outputs
    foreach path $outputs {file delete -force $path}
    puts stderr $message
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh gen/almon.tcl TYPE DRIVE"
    exit 2
}
lassign $argv type drive
set cell almon__${type}_$drive
set outputs {}
foreach {dir ext} {mag mag gds gds spice spice lef lef} {
    lappend outputs [file join $root build $dir $cell.$ext]
}

if {[info procs cell_$type] eq ""} {
    fail "$cell: unknown cell type $type"
}
if {![string is integer -strict $drive] || [catch {cell_$type $drive} description]} {
    fail "$cell: drive $drive is not available for $type"
}
set cols [expand_columns $description]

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
    set routes [route_nets $pinlist $cellpins [cell_long_$type]]
    set shapes [paint_cell $cols $xs $kinds $width $routes]
} message]} {
    fail "$cell: $message"
}

foreach dir {mag gds spice lef} {
    file mkdir [file join $root build $dir]
}

# MAGIC SCRIPT
set height $row(height)
set script [file join $root build mag $cell.paint.tcl]
set f [open $script w]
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
foreach {mask y1 y2} {NSDM -0.19 1.015 PSDM 1.355 2.91 HVTP 1.25 2.72} {
    puts $f "property MASKHINTS_$mask {0 [expr {round($y1 * $scale)}] [expr {round($width * $scale)}] [expr {round($y2 * $scale)}]}"
}
puts $f "property LEFclass CORE"
puts $f "property LEFsite unithd"
puts $f "property LEFsymmetry {X Y}"
puts $f "select top cell"
puts $f "cd [file join $root build mag]"
puts $f "save $cell"
puts $f "gds write [file join $root build gds $cell.gds]"
puts $f "lef write [file join $root build lef $cell.lef] -hide -pinonly"
puts $f "quit -noprompt"
close $f

set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {[catch {exec timeout 120 magic -dnull -noconsole -rcfile $rc $script </dev/null >& [file join $root build mag $cell.log]}]} {
    fail "$cell: magic failed, see build/mag/$cell.log"
}
file delete $script

# VIEWS
write_spice [file join $root build spice $cell.spice] $cell $ports $devices
lassign [antenna_areas $cols $xs $devices] gatearea diffarea
finish_lef [file join $root build lef $cell.lef] $signals $gatearea $diffarea
foreach path $outputs {
    if {![file exists $path]} {fail "$cell: $path was not written"}
}
puts "$cell: [expr {round($width / $row(site))}] sites, [llength $devices] transistors"
