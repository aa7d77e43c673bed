namespace eval comb {
    # The tables take trtol 1, as the error flop's do.
    variable accuracy "trtol=1"
    # The kit's spinit sets ngbehavior=hsa and the sign-off simulates so.
    # Without it one leakage state at ff_n40C_1v95 came out 2.1 times lower.
    variable init {"set ngbehavior=hsa"}
}

proc comb::pins {} {
    return [list [dict get $::cell inputs] [list [dict get $::cell output]]]
}

# LOGIC
# The function is Liberty's, with | & ^ ! and parentheses over the input names.
proc comb::value {function state} {
    set text $function
    dict for {pin level} $state {
        regsub -all "\\m$pin\\M" $text [expr {$level ? 1 : 0}] text
    }
    if {![regexp {^[01|&!^() ]+$} $text]} { error "function '$function' is not given by the inputs [dict keys $state]" }
    return [expr [string map {| || & &&} $text]]
}

proc comb::states {inputs} {
    set states {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set state {}
        set bit [llength $inputs]
        foreach pin $inputs {
            incr bit -1
            lappend state $pin [expr {($code >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Side states of the other inputs in which pin moves the output, each with
# the output's edge for a rising pin.
proc comb::sides {function inputs pin} {
    set sides {}
    foreach state [states [lsearch -all -inline -not -exact $inputs $pin]] {
        set low [value $function [concat $state [list $pin 0]]]
        set high [value $function [concat $state [list $pin 1]]]
        if {$low != $high} { lappend sides $state [expr {$high ? "rise" : "fall"}] }
    }
    if {![llength $sides]} { error "$pin never moves the output of '$function'" }
    return $sides
}

proc comb::sense {sides} {
    set edges [lsort -unique [dict values $sides]]
    switch -- $edges {
        rise { return positive_unate }
        fall { return negative_unate }
    }
    return non_unate
}

# STIMULUS
# One pulse on pin: up at first, down half a period later.
proc comb::pulse {first half slew vdd} {
    set ramp [spice::ramp $slew]
    set points {}
    foreach {time level} [list $first 1 [expr {$first + $half}] 0] {
        set from [expr {1 - $level}]
        lappend points [expr {$time - 0.5 * $ramp}] [expr {$from * $vdd}] [expr {$time + 0.5 * $ramp}] [expr {$level * $vdd}]
    }
    return [concat 0.0 0.0 $points 1.0 0.0]
}

proc comb::level {level vdd} {
    return [list 0.0 [expr {$level * $vdd}] 1.0 [expr {$level * $vdd}]]
}

# RUNS
proc comb::run {pin side slew load half probes} {
    set stop [expr {[edge_time $slew] + 2 * $half - 0.5 * [spice::ramp $slew]}]
    set sources [dict create]
    dict set sources v[string tolower $pin] [pulse [edge_time $slew] $half $slew $::vdd]
    dict for {other level} $side {
        dict set sources v[string tolower $other] [level $level $::vdd]
    }
    set capacitors [dict create c[string tolower [dict get $::cell output]] $load]
    variable accuracy
    set path [file join $::runFolder wave.[pid].txt]
    if {[catch {spice::transient $sources $capacitors $stop $probes $path $accuracy} columns]} {
        spice::check_owner
        error $columns
    }
    spice::check_owner
    return $columns
}

proc comb::edge_time {slew} {
    return [expr {20e-12 + 0.5 * [spice::ramp $slew]}]
}

proc comb::half {} {
    return [expr {0.5 * [dict get $::corner period]}]
}

# ARCS
# Each edge of the pulse is judged from just before it to just before the
# next one, and the output must stand within 2% of its rail at both ends.
proc comb::windows {first half slew} {
    set ramp [spice::ramp $slew]
    set windows {}
    foreach time [list $first [expr {$first + $half}]] {
        lappend windows [expr {$time - 0.5 * $ramp - 10e-12}] [expr {$time + $half - 0.5 * $ramp - 10e-12}]
    }
    return $windows
}

proc comb::settled {times output edge first half slew vdd} {
    set high [expr {$edge eq "rise" ? $vdd : 0.0}]
    set low [expr {$vdd - $high}]
    foreach {from to} [windows $first $half $slew] begin [list $low $high] end [list $high $low] {
        if {abs([measure::value_at $times $output $from] - $begin) > 0.02 * $vdd
            || abs([measure::value_at $times $output $to] - $end) > 0.02 * $vdd} {
            return 0
        }
    }
    return 1
}

# Delay, transition and supplied energy of both output edges of one pulse.
proc comb::arcs {times input output supply edge first half slew vdd} {
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set result [dict create]
    foreach inputEdge {rise fall} outputEdge [list $edge $other] {from to} [windows $first $half $slew] {
        lassign [measure::arc $times $input $inputEdge $output $outputEdge $vdd $from] delay transition
        set charge [measure::charge $times $supply $from $to]
        dict set result $outputEdge [list $delay $transition [expr {$charge * $vdd}] [expr {$to - $from}]]
    }
    return $result
}

# The slower of two side states' arcs, entry by entry for each output edge.
proc comb::slower {first second} {
    set result [dict create]
    foreach edge {rise fall} {
        foreach point [list $first $second] {
            if {![dict exists $point $edge] || [llength [dict get $point $edge]] != 4} {
                error "slower: '$point' has no $edge arc"
            }
            foreach value [lrange [dict get $point $edge] 0 1] {
                if {![measure::finite $value] || $value <= 0} { error "slower: '$value' is not a delay or transition" }
            }
        }
        set a [dict get $first $edge]
        set b [dict get $second $edge]
        dict set result $edge [expr {[lindex $b 0] > [lindex $a 0] ? $b : $a}]
    }
    return $result
}

# A run whose output has not settled before the next edge is repeated with
# twice the half period, at most twice.
proc comb::grid_point {pin sides slew load} {
    set output [dict get $::cell output]
    set first [edge_time $slew]
    set probes [list v([string tolower $pin]) v([string tolower $output])]
    foreach supply [dict get $::cell supplies] { lappend probes "i(v[string tolower $supply])" }
    set worst {}
    foreach {side edge} $sides {
        set half [half]
        for {set tries 1} {1} {incr tries} {
            set columns [run $pin $side $slew $load $half $probes]
            lassign $columns times input out
            if {[settled $times $out $edge $first $half $slew $::vdd]} break
            if {$tries == 3} {
                error "$pin: the output does not settle within [format %.2f [expr {$half * 1e9}]] ns of an edge at slew $slew, load $load"
            }
            set half [expr {2 * $half}]
        }
        set supply {}
        foreach power [lindex $columns 3] bias [lindex $columns 4] { lappend supply [expr {-($power + $bias)}] }
        set point [arcs $times $input $out $supply $edge $first $half $slew $::vdd]
        # Output edges are named by the output, so a falling arc of a
        # negative side state lines up with the rising one of a positive.
        set worst [expr {[llength $worst] ? [slower $worst $point] : $point}]
    }
    return $worst
}

# PIN CAPACITANCE
# Charge over swing for each edge of the pin, in its first side state, so
# that the output moves as it does in the arcs.
proc comb::charge_over_swing {times current from to vdd} {
    return [expr {abs([measure::charge $times $current $from $to]) / $vdd}]
}

proc comb::capacitance {pin sides} {
    set slew [dict get $::cell quick]
    set load [lindex [dict get $::cell loads] 0]
    set half [half]
    set probes [list "i(v[string tolower $pin])"]
    lassign [run $pin [lindex $sides 0] $slew $load $half $probes] times current
    set result [dict create]
    foreach edge {rise fall} {from to} [windows [edge_time $slew] $half $slew] {
        dict set result $edge [charge_over_swing $times $current $from $to $::vdd]
    }
    return $result
}

# LEAKAGE
# Supply currents and the output from ngspice's print, in the order asked.
proc comb::printed {text names} {
    set values {}
    foreach name $names {
        set pattern "[string map {( \\( ) \\)} $name] = (\\S+)"
        if {![regexp -line -nocase $pattern $text -> value] || ![measure::finite $value]} {
            error "leakage: ngspice printed no value for $name"
        }
        lappend values $value
    }
    return $values
}

proc comb::settles {volts level vdd} {
    return [expr {abs($volts - $level * $vdd) <= 0.1 * $vdd}]
}

# Inputs held high deliver gate leakage too, so every source at a level
# above ground is counted.
proc comb::leakage {} {
    set output [dict get $::cell output]
    set result {}
    foreach state [states [dict get $::cell inputs]] {
        set lines [list "option gmin=1e-15 abstol=1e-14 vntol=1e-7 itl1=500"]
        dict for {pin level} $state {
            lappend lines "alter @v[string tolower $pin]\[pwl\] = [spice::pwl [level $level $::vdd]]"
        }
        lappend lines op
        set names {}
        set levels {}
        foreach pin [dict get $::cell supplies] {
            lappend names "i(v[string tolower $pin])"
            lappend levels $::vdd
        }
        dict for {pin level} $state {
            lappend names "i(v[string tolower $pin])"
            lappend levels [expr {$level * $::vdd}]
        }
        lappend names "v([string tolower $output])"
        lappend lines "print [join $names]" "destroy all"
        set values [printed [spice::command [join $lines \n]] $names]
        set volts [lindex $values end]
        set expected [value [dict get $::cell function] $state]
        if {![settles $volts $expected $::vdd]} {
            error "leakage state [liberty::when $state] settles with $output at $volts V"
        }
        set sources {}
        foreach source $levels current [lrange $values 0 end-1] { lappend sources $source $current }
        lappend result $state [measure::leakage $sources]
    }
    return $result
}

# FLOW
proc comb::characterise {} {
    set function [dict get $::cell function]
    set inputs [dict get $::cell inputs]
    set result [dict create]

    spice::begin_step delay
    foreach pin $inputs {
        set sides [sides $function $inputs $pin]
        dict set result sense $pin [sense $sides]
        set i -1
        foreach slew [dict get $::cell slews] {
            incr i
            set j -1
            foreach load [dict get $::cell loads] {
                dict set result points $pin $i [incr j] [grid_point $pin $sides $slew $load]
            }
        }
    }
    spice::end_step

    spice::begin_step capacitance
    foreach pin $inputs {
        dict set result capacitance $pin [capacitance $pin [sides $function $inputs $pin]]
    }
    spice::end_step

    spice::begin_step leakage
    dict set result leakage [leakage]
    spice::end_step
    return $result
}

# ENERGY AND LIBERTY
proc comb::energy {result} {
    set powers {}
    foreach {state watts} [dict get $result leakage] { lappend powers $watts }
    set leakage [measure::mean $powers]
    dict for {pin rows} [dict get $result points] {
        dict for {i row} $rows {
            dict for {j point} $row {
                set load [lindex [dict get $::cell loads] $j]
                foreach edge {rise fall} {
                    lassign [dict get $point $edge] delay transition supplied duration
                    dict set result energy $pin $i $j $edge [measure::energy $supplied $::vdd $leakage $duration $load 1]
                }
            }
        }
    }
    return $result
}

proc comb::liberty {name area result} {
    return [liberty::comb_cell $name $area $::cell $result]
}
