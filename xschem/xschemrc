set almon_kit sky130A
if {[info exists env(PDK)] && $env(PDK) ne {}} {set almon_kit $env(PDK)}
source $env(PDK_ROOT)/$almon_kit/libs.tech/xschem/xschemrc

set ALMON_ROOT [file normalize [file dirname [info script]]/..]
append XSCHEM_LIBRARY_PATH :$ALMON_ROOT/design/ALMON_SKY130A

# NETLIST OUTPUT
set netlist_dir $ALMON_ROOT/build
set top_is_subckt 1

# Buses netlist as <7> for simulation. netlist.sh keeps [7] in the LVS netlist, as Magic extracts them.
if {![info exists bus_replacement_char]} {
  set bus_replacement_char {<>}
}
