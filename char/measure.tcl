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

# Straight line through the two entries of a table around X, carried on
# past its ends.
proc measure::interpolate {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} { error "interpolate: no table to read at $x" }
    set k 0
    while {$k < [llength $xs] - 2 && $x > [lindex $xs [expr {$k + 1}]]} { incr k }
    lassign [lrange $xs $k [expr {$k + 1}]] x0 x1
    lassign [lrange $ys $k [expr {$k + 1}]] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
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
#
# A probe may give a margin after its 0 or 1: a number that grows with x and
# is near zero at the boundary, such as the time by which a delay meets its
# limit. The search then steps to where a line through the margins crosses
# zero, taking the slope of an earlier search for its first step, and closes
# the bracket just under half a resolution each side of that point, so that
# two probes can finish it. The 0s and 1s alone set the bracket, so a margin
# that is off costs probes, not accuracy. The first step on an earlier slope
# goes at most reach times as far as the doubling step, and later ones at most
# twice as far, which keeps a probe that turns over more than once near its
# guess.
#
# Returns the x, the number of probes used and the margins' slope near the x
# (empty without margins).
proc measure::boundary {probe guess step resolution {limit 40} {span {}} {slope {}} {reach 2}} {
    set used 0
    set cache [dict create]
    set margins [dict create]
    if {[llength $span]} {
        lassign $span bottom top
        if {$guess < $bottom || $guess > $top} { error "boundary: the guess $guess lies outside $bottom to $top" }
    } else {
        set bottom -1e99
        set top 1e99
    }
    set test {{x} {
        upvar used used cache cache probe probe limit limit margins margins
        set key [format %.4e $x]
        if {[dict exists $cache $key]} { return [dict get $cache $key] }
        if {[incr used] > $limit} { error "boundary: no result within $limit probes" }
        set answer [{*}$probe $x]
        if {[catch {llength $answer} count] || $count ni {1 2} || [lindex $answer 0] ni {0 1}} {
            error "boundary: the probe gave '$answer', not 0 or 1 and a margin"
        }
        lassign $answer result margin
        if {$count == 2} {
            if {![measure::finite $margin]} { error "boundary: the probe gave the margin '$margin'" }
            dict set margins $key [list $x $margin]
        }
        dict set cache $key $result
        return $result
    }}
    set margin_at {{x} {
        upvar margins margins
        set key [format %.4e $x]
        if {![dict exists $margins $key]} { return "" }
        return [lindex [dict get $margins $key] 1]
    }}

    # Bracket
    set previous ""
    if {[apply $test $guess]} {
        set high $guess
        set low ""
    } else {
        set low $guess
        set high ""
    }
    while {$low eq "" || $high eq ""} {
        if {$low eq ""} {
            lassign [list $high -1] current direction
        } else {
            lassign [list $low 1] current direction
        }
        if {$previous eq ""} {
            set next [jump $current [apply $margin_at $current] "" "" $slope $direction $resolution [expr {$reach * $step}]]
        } else {
            set next [jump $current [apply $margin_at $current] $previous [apply $margin_at $previous] "" \
                $direction $resolution [expr {2 * $step}]]
        }
        if {$next eq ""} { set next [expr {$current + $direction * $step}] }
        set step [expr {$step * 2}]
        set next [expr {min($top, max($bottom, $next))}]
        set previous $current
        if {[apply $test $next]} {
            if {$low eq "" && $next <= $bottom} { error "boundary: the probe still passes at $bottom" }
            set high $next
        } else {
            if {$high eq "" && $next >= $top} { error "boundary: the probe still fails at $top" }
            set low $next
        }
    }

    # Close
    # Each probe lands 0.45 resolutions past where the margins put the
    # boundary: the zero of the line through the two margins nearest zero if
    # it lies inside the bracket, else of the line through the bracket's ends,
    # where an end kept twice in a row counts with half its margin (the
    # Illinois rule). A zero beyond an end moves the probe in from that end by
    # 0.9 resolutions, then by twice as much, and so on. Without margins, or
    # after four probes that each left more than 60% of the bracket, the
    # search bisects.
    set weights {low 1.0 high 1.0}
    set moved ""
    set slow 0
    set walk 0
    while {$high - $low > $resolution} {
        set width [expr {$high - $low}]
        set next [expr {0.5 * ($low + $high)}]
        set estimate ""
        if {$width > 2 * $resolution && $slow < 4} {
            set estimate [nearest_zero [dict values $margins] $low $high]
            set lowMargin [apply $margin_at $low]
            set highMargin [apply $margin_at $high]
            if {$estimate eq "" && $lowMargin ne "" && $highMargin ne ""} {
                set estimate [estimate $low [expr {[dict get $weights low] * $lowMargin}] \
                    $high [expr {[dict get $weights high] * $highMargin}]]
            }
        }
        if {$estimate eq $low || $estimate eq $high} {
            set inward [expr {min(0.5 * $width, 0.9 * $resolution * 2 ** $walk)}]
            set next [expr {$estimate eq $low ? $low + $inward : $high - $inward}]
            incr walk
        } else {
            set walk 0
            if {$estimate ne ""} {
                set next [expr {$estimate + 0.45 * $resolution}]
                if {$next > $high - 0.45 * $resolution} { set next [expr {$estimate - 0.45 * $resolution}] }
                set next [expr {min($high - 0.45 * $resolution, max($low + 0.45 * $resolution, $next))}]
            }
        }
        if {[apply $test $next]} {
            set high $next
            set side high
        } else {
            set low $next
            set side low
        }
        if {$side eq $moved} {
            set kept [expr {$side eq "high" ? "low" : "high"}]
            dict set weights $kept [expr {0.5 * [dict get $weights $kept]}]
        }
        dict set weights $side 1.0
        set moved $side
        if {$high - $low <= 0.6 * $width} { set slow 0 } else { incr slow }
    }
    return [list $high $used [fitted_slope [dict values $margins] $high [expr {16 * $resolution}]]]
}

# Next x of the bracketing steps from the current end towards the boundary
# (direction -1 or 1): the zero of the line through the two margins, or of
# the given slope through the one, passed by 0.45 resolutions and kept
# between 0.9 resolutions and cap from the end. Empty when the margins can't
# place the zero on that side; the caller then doubles its step.
proc measure::jump {current margin previous previousMargin slope direction resolution cap} {
    if {$margin eq ""} { return "" }
    if {$previousMargin ne "" && $previous != $current} {
        set slope [expr {($margin - $previousMargin) / double($current - $previous)}]
    }
    if {$slope eq "" || $slope <= 0} { return "" }
    set distance [expr {$direction * (-$margin / $slope) + 0.45 * $resolution}]
    if {$distance <= 0} { return "" }
    return [expr {$current + $direction * min($cap, max(0.9 * $resolution, $distance))}]
}

# Zero of the line through the two margins nearest zero, when it lies inside
# the bracket; else empty. Near the boundary these two know the local slope
# better than the bracket's ends.
proc measure::nearest_zero {points low high} {
    if {[llength $points] < 2} { return "" }
    lassign [lsort -real -index 1 [lmap point $points { list [lindex $point 0] [expr {abs([lindex $point 1])}] [lindex $point 1] }]] first second
    lassign $first x1 unused m1
    lassign $second x2 unused m2
    if {$x1 == $x2 || ($m1 - $m2) / ($x1 - $x2) <= 0} { return "" }
    set zero [expr {$x1 - $m1 * ($x1 - $x2) / ($m1 - $m2)}]
    if {$zero <= $low || $zero >= $high} { return "" }
    return $zero
}

# Where the margins of a bracket's failing and passing ends put the boundary:
# between them by a straight line, at the end whose margin lies past zero, or
# empty for a missing margin or one that does not grow.
proc measure::estimate {low lowMargin high highMargin} {
    if {$lowMargin eq "" || $highMargin eq "" || $highMargin <= $lowMargin} { return "" }
    if {$lowMargin >= 0} { return $low }
    if {$highMargin <= 0} { return $high }
    return [expr {$low - $lowMargin * ($high - $low) / ($highMargin - $lowMargin)}]
}

# Least-squares slope of the margins of points within reach of x, for the
# first step of the next search. Empty for fewer than two such points or a
# slope that is not positive.
proc measure::fitted_slope {points x reach} {
    set near {}
    foreach point $points {
        if {abs([lindex $point 0] - $x) <= $reach} { lappend near $point }
    }
    if {[llength $near] < 2} { return "" }
    set sumX 0.0
    set sumY 0.0
    foreach point $near {
        lassign $point px py
        set sumX [expr {$sumX + $px}]
        set sumY [expr {$sumY + $py}]
    }
    set meanX [expr {$sumX / [llength $near]}]
    set meanY [expr {$sumY / [llength $near]}]
    set sxx 0.0
    set sxy 0.0
    foreach point $near {
        lassign $point px py
        set sxx [expr {$sxx + ($px - $meanX) ** 2}]
        set sxy [expr {$sxy + ($px - $meanX) * ($py - $meanY)}]
    }
    if {$sxx <= 0 || $sxy <= 0} { return "" }
    return [expr {$sxy / $sxx}]
}

# Liberty tables and lists in the units of the library: ns, pF, pJ and nW.
proc measure::format_list {values scale} {
    set out {}
    foreach value $values { lappend out [format %.7f [expr {$value * $scale}]] }
    return [join $out {, }]
}
