# Corners of the almon Liberty files, and the only list of them that the flow
# reads. window is a first guess of t_close, used only to start the first
# search, and tail is the time given to ERR after the window closes.
set corners {
    tt_025C_1v80 {process tt temp 25  vdd 1.80 window 0.45e-9 tail 0.6e-9 period 3.0e-9}
    ss_100C_1v60 {process ss temp 100 vdd 1.60 window 0.80e-9 tail 1.2e-9 period 5.0e-9}
    ff_n40C_1v95 {process ff temp -40 vdd 1.95 window 0.30e-9 tail 0.4e-9 period 2.4e-9}
}

# COMMAND LINE
# With no argument the names are printed; with a name, its process, temp and vdd.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts [dict keys $corners]
    } elseif {[llength $argv] == 1 && [dict exists $corners [lindex $argv 0]]} {
        set corner [dict get $corners [lindex $argv 0]]
        puts [list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]
    } else {
        puts stderr "corners: '[join $argv]' is not one of [dict keys $corners]"
        exit 1
    }
}
