# Writes the placed instances of an OpenROAD database and what each one drives,
# for block/window_cost.tcl. Usage: openroad -no_init -exit with ODB and GRAPH set.
read_db $::env(ODB)
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set handle [open $::env(GRAPH).part w]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {double([$master getWidth]) * [$master getHeight] / $units / $units}]
    set sinks {}
    foreach term [$inst getITerms] {
        if {[$term getIoType] ne "OUTPUT" || [$term getNet] eq "NULL"} continue
        foreach sink [[$term getNet] getITerms] {
            if {[$sink getIoType] ne "INPUT"} continue
            lappend sinks [[$sink getInst] getName]/[[$sink getMTerm] getName]
        }
    }
    puts $handle [list [$inst getName] [$master getName] [format %.4f $area] $sinks]
}
close $handle
file rename -force $::env(GRAPH).part $::env(GRAPH)
