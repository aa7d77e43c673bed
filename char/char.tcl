# Usage: tclsh char/char.tcl -cell NAME -corner CORNER -netlist PATH -lef PATH -run FOLDER -out FILE [-err ff|statetable]

set here [file dirname [file normalize [info script]]]
foreach part {spice measure liberty} { source [file join $here $part.tcl] }
source [file join $here corners.tcl]

# ARGUMENTS
set options [dict create -err ff]
foreach {key value} $argv {
    if {$key ni {-cell -corner -netlist -lef -run -out -err}} {
        puts stderr "char: unknown option '$key'"
        exit 2
    }
    dict set options $key $value
}
foreach key {-cell -corner -netlist -lef -run -out} {
    if {![dict exists $options $key]} {
        puts stderr "char: $key is missing"
        exit 2
    }
}
set cellName [dict get $options -cell]
set cornerName [dict get $options -corner]
set runFolder [file normalize [dict get $options -run]]
set output [dict get $options -out]

proc fail {message} {
    puts stderr "char $::cellName $::cornerName: FAIL: $message"
    spice::stop
    file delete $::output
    exit 1
}

# INPUTS
if {![dict exists $corners $cornerName]} { fail "no corner '$cornerName' in char/corners.tcl" }
set corner [dict get $corners $cornerName]
set vdd [dict get $corner vdd]
set cellFile [file join $here cells $cellName.tcl]
if {![file exists $cellFile]} { fail "no cell data $cellFile" }
source $cellFile
source [file join $here [dict get $cell flow].tcl]

if {[catch {spice::models} models]} { fail $models }

proc subcircuit_ports {path name} {
    if {![file readable $path]} { fail "no netlist $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            return $ports
        }
    }
    fail "$path has no .subckt $name"
}

proc lef_area {path name} {
    if {![file readable $path]} { fail "no LEF $path for the cell's area" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO\\s+$name\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        fail "$path gives no SIZE for $name"
    }
    return [expr {$width * $height}]
}

set netlist [file normalize [dict get $options -netlist]]
set ports [subcircuit_ports $netlist $cellName]
set area [lef_area [dict get $options -lef] $cellName]
set flow [dict get $cell flow]
lassign [${flow}::pins] inputs outputs
set pins [concat $inputs $outputs [dict get $cell supplies] [dict get $cell grounds]]
foreach pin $pins {
    if {[lsearch -exact -nocase $ports $pin] < 0} { fail "$netlist: $cellName has no port $pin" }
}
foreach port $ports {
    if {[lsearch -exact -nocase $pins $port] < 0} { fail "$netlist: port $port of $cellName is not in the cell data" }
}

# DECK
file mkdir $runFolder
set handle [open [file join $runFolder owner] w]
puts $handle [pid]
close $handle
set deck [file join $runFolder char.spice]
set lines [list "* $cellName characterisation at $cornerName" \
    ".lib $models [dict get $corner process]" \
    {*}[spice::netlist_lines $netlist] \
    ".temp [dict get $corner temp]" \
    ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"]
set parameters {}
set nodesets {}
if {[dict exists $cell states]} {
    dict for {net level} [dict get $cell states q0] {
        lappend parameters "state_$net=[expr {$level * $vdd}]"
        lappend nodesets "v(xdut.$net)={state_$net}"
    }
    lappend lines ".param [join $parameters]"
}
foreach pin [dict get $cell supplies] { lappend lines "v[string tolower $pin] [string tolower $pin] 0 $vdd" }
foreach pin [dict get $cell grounds] { lappend lines "v[string tolower $pin] [string tolower $pin] 0 0" }
foreach pin $inputs {
    lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
}
foreach pin $outputs {
    lappend lines "c[string tolower $pin] [string tolower $pin] 0 1f"
}
lappend lines "xdut [string tolower [join $ports]] $cellName"
if {[llength $nodesets]} { lappend lines ".nodeset [join $nodesets]" }
lappend lines ".end"
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

# RUNS
proc own_cpu {} {
    set handle [open /proc/self/stat]
    set fields [split [read $handle]]
    close $handle
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

if {[catch {
    set init [expr {[info exists ${flow}::init] ? [set ${flow}::init] : {}}]
    spice::start $deck [file join $runFolder ngspice.log] $init
    set loaded [spice::cpu_seconds]
    puts [format "%-10s %-14s %-12s %4d runs %6.1f s CPU" $cellName $cornerName models 0 $loaded]
    set result [${flow}::characterise]
    set ngspiceSeconds [spice::cpu_seconds]
    set runs $spice::runs
    spice::stop
} message]} {
    fail "$message"
}

# ENERGY AND LIBERTY
if {[catch {
    set result [${flow}::energy $result]
    ${flow}::liberty $cellName $area $result
} text]} {
    fail $text
}
set handle [open $output.part w]
puts -nonewline $handle $text
close $handle
file rename -force $output.part $output

# REPORT
set handle [open [file join $runFolder result.tcl] w]
puts $handle [list set result $result]
close $handle
set tclSeconds [own_cpu]
set total [expr {$ngspiceSeconds + $tclSeconds}]
set budget 120.0
set report [format "%-10s %-14s %-12s %4d runs %6.1f s CPU (ngspice %.1f s, Tcl %.1f s), budget %.0f s%s" \
    $cellName $cornerName total $runs $total $ngspiceSeconds $tclSeconds $budget \
    [expr {$total > $budget ? [format ", %.1f s OVER" [expr {$total - $budget}]] : ""}]]
puts $report
foreach {step seconds count} $spice::steps { lappend steps [format "%s %.1f %d" $step $seconds $count] }
set handle [open [file join $runFolder cpu.txt] w]
puts $handle "models [format %.1f $loaded] 0"
puts $handle [join $steps \n]
puts $handle [format "total %.1f %d" $total $runs]
close $handle
