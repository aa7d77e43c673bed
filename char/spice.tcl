namespace eval spice {
    variable channel ""
    variable count 0
    variable log ""
    variable runs 0
    # Lines that void a run. ngspice goes on after most of them in pipe mode.
    variable fatal {^Error|[Ff]atal|aborted|timestep too small|could not find a valid modelname|failed!|singular matrix|[Nn]o convergence|[Uu]nknown (subckt|model|node)|not found|Warning: .*gmin stepping failed|Warning: .*source stepping failed}
}

# SESSION
# The sky130 models take seconds to load, so one ngspice process serves every
# run of a cell and corner. stdbuf keeps ngspice's output line by line, because
# the end marker of each command would otherwise stay in its buffer.
# Commands in init run before the deck is read, for settings such as
# ngbehavior that act only while a circuit is parsed.
proc spice::start {deck logPath {init {}}} {
    variable channel
    variable log
    variable count 0
    variable runs 0
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    # ngspice's prompt swallows the end marker after a failed source
    if {![file readable $deck]} { error "ngspice has no deck $deck" }
    set log [open $logPath w]
    if {![llength $init]} {
        set channel [open "|stdbuf -oL ngspice -n -p [list $deck] 2>@1" r+]
        fconfigure $channel -buffering line -translation lf
        command "set num_threads=1\nset wr_singlescale"
        return
    }
    set channel [open "|stdbuf -oL ngspice -n -p 2>@1" r+]
    fconfigure $channel -buffering line -translation lf
    command "set num_threads=1\nset wr_singlescale\n[join $init \n]\nsource $deck"
}

proc spice::command {text} {
    variable channel
    variable count
    variable log
    variable fatal
    incr count
    set marker "@@end $count"
    puts $log "--> $text"
    if {[catch {puts $channel $text; puts $channel "echo $marker"} message]} {
        error "ngspice stopped: $message"
    }
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} { error "ngspice ended before command $count finished; see the log" }
            continue
        }
        if {$line eq $marker} break
        puts $log $line
        lappend output $line
    }
    flush $log
    foreach line $output {
        if {[regexp $fatal $line] && ![regexp {^ngspice [0-9]+ -> } $line]} {
            error "ngspice: $line (command: [lindex [split $text \n] 0])"
        }
    }
    return [join $output \n]
}

proc spice::cpu_seconds {} {
    variable channel
    set handle [open /proc/[lindex [pid $channel] 0]/stat]
    set fields [split [read $handle]]
    close $handle
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc spice::stop {} {
    variable channel
    variable log
    if {$channel eq ""} return
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    set channel ""
    catch {close $log}
}

# TRANSIENT RUNS
# Each source is a list of time and volts pairs. The waves come back through
# wrdata, one column per probe after the time.
proc spice::pwl {points} {
    set text {}
    foreach {time volts} $points {
        append text [format " %.6e %.6e" $time $volts]
    }
    return "\[$text \]"
}

proc spice::transient {sources loads stop probes path {options ""}} {
    variable runs
    incr runs
    set lines {}
    if {$options ne ""} { lappend lines "option $options" }
    dict for {source points} $sources {
        lappend lines "alter @$source\[pwl\] = [pwl $points]"
    }
    dict for {capacitor farads} $loads {
        lappend lines [format "alter %s = %.6e" $capacitor $farads]
    }
    set longest [expr {min(50e-12, $stop / 20.0)}]
    lappend lines [format "tran %.4e %.6e 0 %.4e" [expr {$longest / 10}] $stop $longest]
    lappend lines "wrdata $path [join $probes]"
    lappend lines "destroy all"
    file delete $path
    command [join $lines \n]
    return [read_waves $path [llength $probes] $stop]
}

proc spice::read_waves {path columns stop} {
    if {![file exists $path]} { error "ngspice wrote no waves to $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set waves [lrepeat [expr {$columns + 1}] {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns + 1} {
            error "$path:$number: [llength $fields] columns, expected [expr {$columns + 1}]"
        }
        set column 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path:$number: '$field' is not a number"
            }
            lset waves $column end+1 $field
            incr column
        }
    }
    set times [lindex $waves 0]
    if {[llength $times] < 2} { error "$path: no waves" }
    if {[lindex $times end] < $stop * 0.9999} {
        error "$path: the run ends at [lindex $times end] s, before $stop s"
    }
    return $waves
}
