namespace eval spice {
    variable channel ""
    variable count 0
    variable log ""
    variable runs 0
    variable deck ""
    variable steps {}
    variable mark {}
    # Lines that void a run. ngspice goes on after most of them in pipe mode.
    variable fatal {^Error|[Ff]atal|aborted|timestep too small|could not find a valid modelname|failed!|singular matrix|[Nn]o convergence|[Uu]nknown (subckt|model|node)|not found|Warning: .*gmin stepping failed|Warning: .*source stepping failed|^Netlist line no\.|Run Spice anyway|[Ss]imulation interrupted|No circuit loaded|Unusual leading characters}
}

# MODELS
# The kit's combined model library under PDK_ROOT.
proc spice::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} { error "no sky130A models at $path" }
    return $path
}

# SESSION
# The sky130 models take seconds to load, so one ngspice process serves every
# run of a cell and corner. stdbuf keeps ngspice's output line by line, because
# the end marker of each command would otherwise stay in its buffer.
# Commands in init run before the deck is read, for settings such as
# ngbehavior that act only while a circuit is parsed.
proc spice::start {path logPath {init {}}} {
    variable channel
    variable log
    variable deck $path
    variable count 0
    variable runs 0
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    # ngspice's prompt swallows the end marker after a failed source
    if {![file readable $deck]} { error "ngspice has no deck $deck" }
    set log [open $logPath w]

    # A deck with a numparam error makes ngspice ask "Run Spice anyway? y/n"
    # and read the answer from the pipe, so only the end marker goes in until
    # the load has been judged.
    if {![llength $init]} {
        set channel [open "|stdbuf -oL ngspice -n -p [list $deck] 2>@1" r+]
        fconfigure $channel -buffering line -translation lf
        command ""
        command "set num_threads=1\nset wr_singlescale"
        return
    }
    set channel [open "|stdbuf -oL ngspice -n -p 2>@1" r+]
    fconfigure $channel -buffering line -translation lf
    command "set num_threads=1\nset wr_singlescale\n[join $init \n]"
    command "source $deck"
}

proc spice::command {text} {
    variable channel
    variable count
    variable log
    variable deck
    incr count
    set marker "@@end $count"
    set name [expr {$text eq "" ? "loading the deck" : "command: [lindex [split $text \n] 0]"}]
    puts $log "--> $text"
    if {[catch {
        if {$text ne ""} { puts $channel $text }
        puts $channel "echo $marker"
    } message]} {
        error "ngspice stopped: $message"
    }
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                flush $log
                set problem [problem $output $deck]
                if {$problem eq ""} { set problem "ended before command $count finished; see the log" }
                error "ngspice: $problem ($name)"
            }
            continue
        }
        if {$line eq $marker} break
        puts $log $line
        lappend output $line

        # The marker was taken as the answer, so nothing more will come.
        if {[string match "*Run Spice anyway*" $line]} {
            catch {puts $channel n}
            flush $log
            error "ngspice: [problem $output $deck] ($name)"
        }
    }
    flush $log
    set problem [problem $output $deck]
    if {$problem ne ""} { error "ngspice: $problem ($name)" }
    return [join $output \n]
}

# PROBLEMS
# The first line of OUTPUT from DECK that voids the run, with the lines that
# ngspice prints after it. A numparam failure names its line by number alone,
# and may follow a message on the line as numparam rewrote it, so the numbered
# line is read back from the deck and preferred.
proc spice::problem {output deck} {
    variable fatal
    set found ""
    set count [llength $output]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $output $i]
        if {![regexp $fatal $line] || [regexp {^ngspice [0-9]+ -> } $line]} continue
        set line [string trim $line]
        set next [string trim [lindex $output [expr {$i + 1}]]]
        set after [string trim [lindex $output [expr {$i + 2}]]]
        if {[regexp {^Netlist line no\. ([0-9]+):} $line -> number]} {
            return "[deck_line $deck $number] refused, $next"
        }
        if {$found ne ""} continue
        set following [join [lrange $output $i [expr {$i + 4}]] \n]
        if {[regexp {Unusual leading characters} $line]
            && [regexp -line {^\s*line no\. ([0-9]+) from file (.*?)!?$} $following -> number file]} {
            set where [expr {$file eq $deck ? [deck_line $deck $number] : "line $number of $file"}]
            set found "$where refused, unusual leading characters"
        } elseif {[regexp {(:|line)$} $line] && $next ne ""} {
            set found "$line $next"
            if {$after ne "" && ![regexp {^ngspice [0-9]+ -> } $after]} { append found " ($after)" }
        } else {
            set found $line
        }
    }
    return $found
}

# Line NUMBER of the deck, and where it came from when it lies between the
# "* netlist PATH" and "* end of netlist" comments.
proc spice::deck_line {deck number} {
    if {[catch {open $deck} handle]} { return "line $number of $deck (unreadable)" }
    set lines [split [read $handle] \n]
    close $handle
    if {$number < 1 || $number > [llength $lines]} { return "line $number of $deck (no such line)" }
    set text [string trim [lindex $lines [expr {$number - 1}]]]
    set start 0
    set index 0
    foreach line [lrange $lines 0 [expr {$number - 2}]] {
        incr index
        if {[regexp {^\* netlist (.+)$} $line -> path]} {
            set start $index
        } elseif {$line eq "* end of netlist"} {
            set start 0
        }
    }
    if {$start > 0 && $text ne "* end of netlist"} {
        return "line [expr {$number - $start}] of $path \"$text\""
    }
    return "line $number of $deck \"$text\""
}

# DECKS
# The netlist is copied into a deck rather than included, because ngspice
# numbers a numparam error by its line in the deck. A .end in it is made a
# comment, as ngspice ignores one in an included file.
proc spice::netlist_lines {path} {
    set handle [open $path]
    set lines [list "* netlist $path"]
    foreach line [split [string trimright [read $handle] \n] \n] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} { set line "* $line" }
        lappend lines $line
    }
    close $handle
    lappend lines "* end of netlist"
    return $lines
}

# A deck run on its own by ngspice -b, whose output is returned. ngspice
# carries on past some refused lines in batch mode, so its output is judged as
# a session's is.
proc spice::batch {deck {logPath ""}} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    set failed [catch {exec ngspice -b $deck </dev/null 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$logPath ne ""} {
        set handle [open $logPath w]
        puts $handle $output
        close $handle
    }
    set problem [problem [split $output \n] $deck]
    if {$problem ne ""} { error "ngspice: $problem" }
    if {$failed} { error "ngspice failed on $deck: [lindex [split [string trim $output] \n] end]" }
    return $output
}

proc spice::cpu_seconds {} {
    variable channel
    set handle [open /proc/[lindex [pid $channel] 0]/stat]
    set fields [split [read $handle]]
    close $handle
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Two characterisations in one run folder spoil each other's waves, so the
# run stops as soon as the folder's owner file names another process.
proc spice::check_owner {} {
    set path [file join $::runFolder owner]
    if {[catch {open $path} handle]} { error "the run folder lost its owner file; another run may have cleared it" }
    set owner [string trim [read $handle]]
    close $handle
    if {$owner ne [pid]} { error "process $owner took over the run folder" }
}

# STEPS
# CPU seconds and runs of each step of a characterisation, for its report.
proc spice::begin_step {name} {
    variable mark
    variable runs
    set mark [list $name [cpu_seconds] $runs]
}

proc spice::end_step {} {
    variable steps
    variable mark
    variable runs
    lassign $mark name seconds first
    set used [expr {[cpu_seconds] - $seconds}]
    set count [expr {$runs - $first}]
    lappend steps $name $used $count
    puts [format "%-10s %-14s %-12s %4d runs %6.1f s CPU" $::cellName $::cornerName $name $count $used]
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

# STIMULUS
# An edge of slew t (20% to 80%, derate 1) is a straight ramp over t / 0.6,
# centred on its 50% time, as the kit's driver waveform.
proc spice::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# A source that starts at LEVEL (0 or 1) and turns over at each of EDGES, a
# list of time and slew, as time and volts pairs. Edges closer than their
# ramps add up and are clipped to the rails, so a pulse shorter than its own
# edges never reaches the far rail.
proc spice::wave {level edges vdd} {
    set breaks {0.0}
    set ramps {}
    set sign [expr {$level ? -1 : 1}]
    foreach {time slew} $edges {
        set half [expr {0.5 * [ramp $slew]}]
        lappend ramps [expr {$time - $half}] [expr {$time + $half}] $sign
        lappend breaks [expr {$time - $half}] [expr {$time + $half}]
        set sign [expr {-$sign}]
    }
    foreach {time unused} [lrange $edges 2 end] {previous unused} [lrange $edges 0 end-2] {
        if {$time < $previous} { error "wave: the edge at $time s comes before the one at $previous s" }
    }
    set points {}
    foreach time [lsort -real -unique $breaks] {
        if {$time < 0} { error "wave: the edge at $time s starts before the run" }
        set share $level
        foreach {begin end direction} $ramps {
            set share [expr {$share + $direction * min(1.0, max(0.0, ($time - $begin) / ($end - $begin)))}]
        }
        lappend points $time [expr {min(1.0, max(0.0, $share)) * $vdd}]
    }
    lappend points 1.0 [lindex $points end]
    return $points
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
    set waves [fast_waves $text [expr {$columns + 1}]]
    if {[llength $waves]} { return [check_waves $path $waves $stop] }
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
    return [check_waves $path $waves $stop]
}

proc spice::check_waves {path waves stop} {
    set times [lindex $waves 0]
    if {[llength $times] < 2} { error "$path: no waves" }
    if {[lindex $times end] < $stop * 0.9999} {
        error "$path: the run ends at [lindex $times end] s, before $stop s"
    }
    return $waves
}

# Waves of plain numbers in full lines, read about twice as fast as line by
# line. Anything else gives an empty list, and the reading above names the
# fault.
proc spice::fast_waves {text width} {
    if {[regexp {[^-+.0-9eE\s]} $text]} { return {} }
    set rows [split [string trim $text] \n]
    foreach row $rows {
        if {[catch {llength $row} count] || $count != $width} { return {} }
    }
    set fields [join $rows]
    if {[catch {::tcl::mathop::+ {*}$fields}]} { return {} }
    set waves {}
    set count [llength $fields]
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        for {set index $column} {$index < $count} {incr index $width} { lappend values [lindex $fields $index] }
        lappend waves $values
    }
    return $waves
}
