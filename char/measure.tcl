namespace eval measure {}

# A number that a table or a pick may take: no nan, inf or overflow.
proc measure::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value] && abs($value) <= 1e30}
}

# CROSSINGS
# Time of the first crossing of level in the direction of edge (rise or fall)
# after the time from, by linear interpolation between samples.
proc measure::crossing {times values level edge {from -1e99}} {
    if {$edge ni {rise fall}} { error "edge is rise or fall, not '$edge'" }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing: [llength $times] times and [llength $values] values"
    }
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set lastTime [lindex $times 0]
    set lastOver [expr {$sign * ([lindex $values 0] - $level)}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set over [expr {$sign * ($value - $level)}]
        if {$lastOver < 0 && $over >= 0 && $time > $from} {
            set crossed [expr {$lastTime + ($time - $lastTime) * $lastOver / ($lastOver - $over)}]
            if {$crossed >= $from} { return $crossed }
        }
        set lastTime $time
        set lastOver $over
    }
    error "no [expr {$edge eq "rise" ? "rising" : "falling"}] crossing of $level after $from"
}

# Delay from the input's 50% point and the output's 20% to 80% time, both
# after the input edge. The slew is divided by the library's derate.
proc measure::arc {times input inputEdge output outputEdge vdd start {derate 1.0}} {
    set begin [crossing $times $input [expr {0.5 * $vdd}] $inputEdge $start]
    set middle [crossing $times $output [expr {0.5 * $vdd}] $outputEdge $begin]
    if {$outputEdge eq "rise"} {
        set first [crossing $times $output [expr {0.2 * $vdd}] rise $begin]
        set last [crossing $times $output [expr {0.8 * $vdd}] rise $first]
    } else {
        set first [crossing $times $output [expr {0.8 * $vdd}] fall $begin]
        set last [crossing $times $output [expr {0.2 * $vdd}] fall $first]
    }
    return [list [expr {$middle - $begin}] [expr {($last - $first) / $derate}]]
}

proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "value_at: $time lies outside the run"
    }
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $lastTime} { return $v }
            return [expr {$lastValue + ($v - $lastValue) * ($time - $lastTime) / ($t - $lastTime)}]
        }
        set lastTime $t
        set lastValue $v
    }
    return $lastValue
}

proc measure::peak {times values from to} {
    set most -1e99
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && $v > $most} { set most $v }
    }
    if {$most == -1e99} { error "peak: no sample between $from and $to" }
    return $most
}

# CHARGE AND ENERGY
# Charge delivered between two times, by the trapezoid rule on the samples and
# linear interpolation at both ends.
proc measure::charge {times currents from to} {
    if {$to <= $from} { error "charge: the interval $from to $to is empty" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "charge: $from to $to lies outside the run"
    }
    set total 0.0
    set lastTime $from
    set lastCurrent [value_at $times $currents $from]
    foreach t $times i $currents {
        if {$t <= $from} continue
        if {$t >= $to} break
        set total [expr {$total + 0.5 * ($i + $lastCurrent) * ($t - $lastTime)}]
        set lastTime $t
        set lastCurrent $i
    }
    set i [value_at $times $currents $to]
    return [expr {$total + 0.5 * ($i + $lastCurrent) * ($to - $lastTime)}]
}

# Internal energy of one edge: what the supplies deliver, less leakage over
# the interval and less half the load's CV2, which every edge of the output
# moves on average.
proc measure::energy {supplied vdd leakage duration load switched} {
    set cv2 [expr {$switched ? 0.5 * $load * $vdd * $vdd : 0.0}]
    return [expr {$supplied - $leakage * $duration - $cv2}]
}

# Power drawn at an operating point. ngspice gives the current into the
# positive node of each source, so a supply that delivers reads negative.
proc measure::leakage {supplies} {
    set total 0.0
    foreach {volts amperes} $supplies {
        if {![string is double -strict $volts] || ![string is double -strict $amperes]} {
            error "leakage: '$volts' and '$amperes' are not a voltage and a current"
        }
        set total [expr {$total - $volts * $amperes}]
    }
    if {$total < 0} { error "leakage: the supplies take $total W back" }
    return $total
}

# PICKS
proc measure::greatest {values} {
    if {![llength $values]} { error "greatest: no values" }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::least {values} {
    if {![llength $values]} { error "least: no values" }
    return [tcl::mathfunc::min {*}$values]
}

proc measure::mean {values} {
    if {![llength $values]} { error "mean: no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# SEARCHES
# The least x at which probe passes, to within resolution, for a probe that
# fails below some x and passes above it. The search starts with a bracket of
# one step each side of the guess and widens it by doubling, at most limit
# probes in all. A span {low high} keeps every probe inside it, so that a probe
# that never turns over ends the search at the span instead of running away.
# Returns the x and the number of probes used.
proc measure::boundary {probe guess step resolution {limit 40} {span {}}} {
    set used 0
    set cache [dict create]
    if {[llength $span]} {
        lassign $span bottom top
        if {$guess < $bottom || $guess > $top} { error "boundary: the guess $guess lies outside $bottom to $top" }
    } else {
        set bottom -1e99
        set top 1e99
    }
    set test {{x} {
        upvar used used cache cache probe probe limit limit
        set key [format %.4e $x]
        if {[dict exists $cache $key]} { return [dict get $cache $key] }
        if {[incr used] > $limit} { error "boundary: no result within $limit probes" }
        set result [{*}$probe $x]
        if {$result ni {0 1}} { error "boundary: the probe gave '$result', not 0 or 1" }
        dict set cache $key $result
        return $result
    }}
    if {[apply $test $guess]} {
        set high $guess
        set low [expr {max($bottom, $guess - $step)}]
        while {[apply $test $low]} {
            if {$low <= $bottom} { error "boundary: the probe still passes at $bottom" }
            set high $low
            set step [expr {$step * 2}]
            set low [expr {max($bottom, $high - $step)}]
        }
    } else {
        set low $guess
        set high [expr {min($top, $guess + $step)}]
        while {![apply $test $high]} {
            if {$high >= $top} { error "boundary: the probe still fails at $top" }
            set low $high
            set step [expr {$step * 2}]
            set high [expr {min($top, $low + $step)}]
        }
    }
    while {$high - $low > $resolution} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[apply $test $middle]} { set high $middle } else { set low $middle }
    }
    return [list $high $used]
}

# Liberty tables and lists in the units of the library: ns, pF, pJ and nW.
proc measure::format_list {values scale} {
    set out {}
    foreach value $values { lappend out [format %.7f [expr {$value * $scale}]] }
    return [join $out {, }]
}
