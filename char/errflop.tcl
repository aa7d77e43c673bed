namespace eval errflop {
    # The kit's spinit sets ngbehavior=hsa and the sign-off simulates so.
    variable init {"set ngbehavior=hsa"}
    variable state ""
    variable references {}
    variable slopes {}
    # Time step control. The tables take trtol 1, which keeps delays within
    # 0.3 ps and slews within 1.5% of trtol 0.15 at half the CPU. The searches
    # decide pass or fail only. At the default trtol 7 their boundaries lie up
    # to 4 ps from those of trtol 0.3, so they take trtol 4, which cuts that
    # by a quarter, and device bypass, which takes back about half of the
    # extra CPU. Bypass stays off for the tables, where it costs slews another
    # 0.7%. The close searches take the tables' setting, because the silent
    # sweep expects ERR for D right up to t_close, and at trtol 4 with bypass
    # the close of a rising D at ss came 1.4 ps late.
    variable accuracy {table "trtol=1 bypass=0" search "trtol=4 bypass=1" close "trtol=1 bypass=0"}
    variable mode search
    # The high phase is stated this share over the searched width. The
    # search takes a linear D of the first D slew at t_close - m; a D from a
    # kit buffer, whose edge has a tail, reaches the D inverter later and
    # needs more (window_last_shadowff_1, review row B13).
    variable highGuard 0.10
    # Q edges that are also run from the state after an error. The fall from
    # there is 0.1% to 0.4% faster than the error-free fall at every corner,
    # so only the rise is run.
    variable flaggedEdges {rise}
}

proc errflop::pins {} {
    return [list [list [dict get $::cell clock] [dict get $::cell data]] [list [dict get $::cell output] [dict get $::cell error]]]
}

# RUNS
# The stored bits are chosen by .nodeset through parameters, and a reset
# makes them take effect, so runs are grouped by start state.
proc errflop::use_state {name} {
    variable state
    if {$state eq $name} return
    set lines {}
    dict for {net level} [dict get $::cell states $name] {
        lappend lines "alterparam state_$net=[expr {$level * $::vdd}]"
    }
    lappend lines reset
    spice::command [join $lines \n]
    set state $name
}

# A run whose first edge would start before time 0 is moved later as a whole,
# so that the edge starts 20 ps into the run, and its times are given back on
# the caller's scale.
proc errflop::run {name clock data loads stop {extra {}}} {
    use_state $name
    set lead 20e-12
    set earliest 1e99
    foreach source [list $clock $data] {
        foreach {time slew} [lindex $source 1] {
            set earliest [expr {min($earliest, $time - 0.5 * [spice::ramp $slew])}]
        }
    }
    set shift [expr {$earliest < 0 ? $lead - $earliest : 0.0}]
    if {$shift > 0} { note [format "shift: run from state %s moved %.1f ps later" $name [expr {$shift * 1e12}]] }
    set sources [dict create]
    foreach pin [list [dict get $::cell clock] [dict get $::cell data]] source [list $clock $data] {
        set edges {}
        foreach {time slew} [lindex $source 1] { lappend edges [expr {$time + $shift}] $slew }
        dict set sources v[string tolower $pin] [spice::wave [lindex $source 0] $edges $::vdd]
    }
    set capacitors [dict create \
        c[string tolower [dict get $::cell output]] [lindex $loads 0] \
        c[string tolower [dict get $::cell error]] [lindex $loads 1]]
    set probes {}
    foreach pin [list [dict get $::cell clock] [dict get $::cell data] [dict get $::cell output] [dict get $::cell error]] {
        lappend probes "v([string tolower $pin])"
    }
    foreach pin [concat [dict get $::cell supplies] [dict get $::cell clock] [dict get $::cell data]] {
        lappend probes "i(v[string tolower $pin])"
    }
    foreach net $extra { lappend probes "v(xdut.$net)" }
    variable accuracy
    variable mode
    set path [file join $::runFolder wave.[pid].txt]
    if {[catch {spice::transient $sources $capacitors [expr {$stop + $shift}] $probes $path [dict get $accuracy $mode]} columns]} {
        spice::check_owner
        error $columns
    }
    spice::check_owner
    set times {}
    foreach time [lindex $columns 0] { lappend times [expr {$time - $shift}] }
    set waves [dict create time $times]
    foreach key {clock data output error} column [lrange $columns 1 4] {
        dict set waves $key $column
    }
    set supply {}
    foreach first [lindex $columns 5] second [lindex $columns 6] {
        lappend supply [expr {-($first + $second)}]
    }
    dict set waves supply $supply
    dict set waves clock_current [lindex $columns 7]
    dict set waves data_current [lindex $columns 8]
    foreach net $extra column [lrange $columns 9 end] { dict set waves $net $column }

    # Start state
    set slave [dict get $::cell states $name s]
    set flagged [expr {[dict get $::cell states $name sh] == $slave}]
    set q [lindex [dict get $waves output] 0]
    set err [lindex [dict get $waves error] 0]
    if {abs($q - $slave * $::vdd) > 0.1 * $::vdd || abs($err - $flagged * $::vdd) > 0.1 * $::vdd} {
        error "run from state $name starts with Q at $q V and ERR at $err V"
    }
    return $waves
}

proc errflop::note {text} {
    set handle [open [file join $::runFolder search.log] a]
    puts $handle $text
    close $handle
}

proc errflop::at {waves key time} {
    return [measure::value_at [dict get $waves time] [dict get $waves $key] $time]
}

# HOLD
# t_close: the latest delay after the CLK edge at which a change of D still
# raises ERR, after either history: Q and the shadow latch holding at the
# edge ("hold") or turning over at it ("switch"). Each search ends on the
# first arrival with no ERR, so Liberty states the earlier of the two less the
# 1 ps resolution and a guard of 2 ps. The silent sweep runs D right up to
# t_close with steps of at most 10 ps, which put the close up to 2 ps from
# that of finer steps (review row B9). A D up to t_close is then flagged
# after both histories; after the one that closes later, a D up to that
# history's close is flagged too, which is a false ERR, never a missed one.
proc errflop::hold_probe {edge history clockSlew dataSlew hold} {
    set rampClock [spice::ramp $clockSlew]
    set rampData [spice::ramp $dataSlew]
    set edgeTime [expr {20e-12 + max(0.5 * $rampClock, 0.5 * $rampData - $hold)}]
    # Near t_close the shadow latch resolves slowly and ERR can rise a tail
    # later than usual, so the run is given two.
    set stop [expr {$edgeTime + max($hold, [dict get $::corner window]) + $rampData + 2 * [dict get $::corner tail]}]
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set stored [expr {$history eq "hold" ? $old : 1 - $old}]
    set waves [run q$stored [list 0 [list $edgeTime $clockSlew]] \
        [list $old [list [expr {$edgeTime + $hold}] $dataSlew]] [first_loads] $stop [shadow_nets]]
    set peak [measure::peak [dict get $waves time] [dict get $waves error] $edgeTime $stop]
    return [list [expr {$peak < 0.5 * $::vdd}] {*}[kept $waves $edgeTime $old]]
}

proc errflop::shadow_nets {} {
    return [list [dict get $::cell window] {*}[dict get $::cell shadow]]
}

# Margin of a hold run: how far the shadow latch leans towards the old D, a
# tenth of the corner's tail after the window closes. Near t_close it moves by
# 10 to 20 mV per ps and crosses zero within 1 to 3 ps of the ERR decision,
# long before ERR itself has settled. Empty when the window does not close
# within the run.
proc errflop::kept {waves edgeTime old} {
    set times [dict get $waves time]
    lassign [dict get $::cell shadow] latched opposite
    if {[catch {measure::crossing $times [dict get $waves [dict get $::cell window]] [expr {0.5 * $::vdd}] fall $edgeTime} closed]} {
        return {}
    }
    set time [expr {$closed + 0.1 * [dict get $::corner tail]}]
    if {$time > [lindex $times end]} { return {} }
    set lean [expr {[at $waves $latched $time] - [at $waves $opposite $time]}]
    return [list [expr {$old ? -$lean : $lean}]]
}

# The hold history closes its window earlier, so at most points one run of
# the switch history 1 ps before the hold history's t_close shows that it
# closes no earlier. The first column is searched in full, because the ERR
# arcs and the pulse runs need it.
proc errflop::switch_history {edge hold} {
    set clockSlews [dict get $::cell clock_slews]
    set dataSlews [dict get $::cell data_slews]
    set table $hold
    set row -1
    foreach clockSlew $clockSlews {
        incr row
        set column -1
        foreach dataSlew $dataSlews {
            incr column
            set probe [list errflop::hold_probe $edge switch $clockSlew $dataSlew]
            set earlier [lindex $hold $row $column]
            if {$column > 0 && ![lindex [{*}$probe [expr {$earlier - 1e-12}]] 0]} continue
            set guess [expr {$column == 0 && $row > 0 ? [lindex $table [expr {$row - 1}] 0] + $earlier - [lindex $hold [expr {$row - 1}] 0] : $earlier}]
            lassign [search hold $probe $guess 4e-12 [span]] found used
            note "hold $edge switch clock $clockSlew data $dataSlew: guess $guess, found $found, $used runs"
            lset table $row $column $found
        }
    }
    return $table
}

# Searches of one kind pass on the slope of their margins, which sizes the
# first step of the next one. The high phase passes again for pulses that
# never let the window open, so its margins step no further than doubling.
proc errflop::search {kind probe guess step span} {
    variable slopes
    set slope [expr {[dict exists $slopes $kind] ? [dict get $slopes $kind] : ""}]
    set reach [expr {$kind eq "high" ? 1 : 16}]
    lassign [measure::boundary $probe $guess $step 1e-12 40 $span $slope $reach] found used slope
    if {$slope ne ""} { dict set slopes $kind $slope }
    return [list $found $used]
}

proc errflop::span {{bottom ""}} {
    set period [dict get $::corner period]
    if {$bottom eq ""} { set bottom [expr {-$period}] }
    return [list $bottom $period]
}

proc errflop::first_loads {} {
    set loads [dict get $::cell loads]
    return [list [lindex [dict get $loads [dict get $::cell output]] 0] [lindex [dict get $loads [dict get $::cell error]] 0]]
}

# Visits a 3 x 3 grid in a snake, so that each point starts from the one
# before it.
proc errflop::snake {rows columns} {
    set order {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set k 0} {$k < $columns} {incr k} {
            set column [expr {$row % 2 ? $columns - 1 - $k : $k}]
            lappend order $row $column
        }
    }
    return $order
}

proc errflop::grid_search {kind edge history guess firstStep {model {}}} {
    set clockSlews [dict get $::cell clock_slews]
    set dataSlews [dict get $::cell data_slews]
    set table [lrepeat [llength $clockSlews] [lrepeat [llength $dataSlews] {}]]
    set previous {}
    foreach {row column} [snake [llength $clockSlews] [llength $dataSlews]] {
        if {$kind eq "setup"} {
            set probe [list errflop::setup_probe $edge [lindex $clockSlews $row] [lindex $dataSlews $column] [reference $edge [lindex $clockSlews $row]]]
        } else {
            set probe [list errflop::hold_probe $edge $history [lindex $clockSlews $row] [lindex $dataSlews $column]]
        }
        lassign [predict $table $model $previous $row $column $guess $firstStep] guess step
        lassign [search $kind $probe $guess $step [span]] found used
        note "$kind $edge $history clock [lindex $clockSlews $row] data [lindex $dataSlews $column]: guess $guess, found $found, $used runs"
        lset table $row $column $found
        set previous [list $row $column]
    }
    return $table
}

# Guess and first step of a search, from the results around it: the change
# between the same two points in the row above, a straight line through two
# results on the same row or column, or the change in the other edge's table.
proc errflop::predict {table model previous row column guess step} {
    if {![llength $previous]} {
        if {[llength $model]} { return [list [lindex $model $row $column] 8e-12] }
        return [list $guess $step]
    }
    lassign $previous lastRow lastColumn
    set last [lindex $table $lastRow $lastColumn]
    if {$row == $lastRow && $row > 0} {
        set above [expr {$row - 1}]
        return [list [expr {$last + [lindex $table $above $column] - [lindex $table $above $lastColumn]}] 2e-12]
    }
    # The result one step further back along the same row or column.
    if {$row == $lastRow} {
        set axis [dict get $::cell data_slews]
        lassign [list $lastColumn $column] from to
        set before [expr {2 * $lastColumn - $column}]
        set earlier [lindex $table $row $before]
    } else {
        set axis [dict get $::cell clock_slews]
        lassign [list $lastRow $row] from to
        set before [expr {2 * $lastRow - $row}]
        set earlier [lindex $table $before $column]
    }
    if {$before >= 0 && $before < [llength $axis] && $earlier ne ""} {
        return [list [extend $axis $before $from $to $earlier $last] 4e-12]
    }
    if {[llength $model]} {
        return [list [expr {$last + [lindex $model $row $column] - [lindex $model $lastRow $lastColumn]}] 4e-12]
    }
    return [list $last 8e-12]
}

proc errflop::extend {index first second third firstValue secondValue} {
    set x1 [lindex $index $first]
    set x2 [lindex $index $second]
    set x3 [lindex $index $third]
    return [expr {$secondValue + ($secondValue - $firstValue) * ($x3 - $x2) / ($x2 - $x1)}]
}

# SETUP
# The least time before the CLK edge at which D still gives a CLK to Q delay
# no more than 10% over that of D long settled.

proc errflop::reference {edge clockSlew} {
    variable references
    set key "$edge $clockSlew"
    if {[dict exists $references $key]} { return [dict get $references $key] }
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set edgeTime [expr {20e-12 + 0.5 * [spice::ramp $clockSlew]}]
    set stop [expr {$edgeTime + [dict get $::corner tail] + [spice::ramp $clockSlew]}]
    set waves [run q$old [list 0 [list $edgeTime $clockSlew]] [list [expr {1 - $old}] {}] [first_loads] $stop]
    lassign [measure::arc [dict get $waves time] [dict get $waves clock] rise [dict get $waves output] $edge $::vdd 0] delay
    dict set references $key $delay
    return $delay
}

proc errflop::setup_probe {edge clockSlew dataSlew reference setup} {
    set rampClock [spice::ramp $clockSlew]
    set rampData [spice::ramp $dataSlew]
    set edgeTime [expr {20e-12 + max(0.5 * $rampClock, $setup + 0.5 * $rampData)}]
    set limit [expr {$edgeTime + (1 + [dict get $::cell pushout]) * $reference}]
    set old [expr {$edge eq "rise" ? 0 : 1}]
    # The run goes on for 15% of the delay past the limit, so that a late Q
    # still gives its margin.
    set waves [run q$old [list 0 [list $edgeTime $clockSlew]] \
        [list $old [list [expr {$edgeTime - $setup} ] $dataSlew]] [first_loads] [expr {$limit + max(2e-12, 0.15 * $reference)}]]
    if {[catch {measure::crossing [dict get $waves time] [dict get $waves output] [expr {0.5 * $::vdd}] $edge $edgeTime} crossed]} {
        return 0
    }
    return [list [expr {$crossed <= $limit}] [expr {$limit - $crossed}]]
}

# DELAY, SLEW AND ENERGY
# Five CLK edges per point: Q falls with D on time, ERR rises for a late
# rising D while Q holds 0, ERR clears while Q holds, Q rises, and ERR rises
# for a late falling D while Q holds 1. The ERR rise is stated for the slower
# of the two late D edges, as the table has no when. The clear is taken with
# Q low because ERR clears faster with Q high, and the sign-off reaches only
# the low one (ERR high at power-up with Q low).
proc errflop::grid_point {slew loadQ loadErr lates} {
    lassign $lates lateRise lateFall
    set rampClock [spice::ramp $slew]
    set period [expr {[dict get $::corner period] + 2 * $rampClock}]
    set half [expr {0.5 * $period}]
    set dataSlew [lindex [dict get $::cell data_slews] 0]
    set first [expr {70e-12 + 0.5 * $rampClock}]
    set clockEdges {}
    foreach k {0 1 2 3 4} {
        set rise [expr {$first + $k * $period}]
        lappend clockEdges $rise $slew
        if {$k < 4} { lappend clockEdges [expr {$rise + $half}] $slew }
    }
    set second [expr {$first + $period}]
    set third [expr {$first + 2 * $period}]
    set fifth [expr {$first + 4 * $period}]
    set dataEdges [list [expr {$second + $lateRise}] $dataSlew \
        [expr {$second + $half + $rampClock}] $dataSlew \
        [expr {$third + $half + $rampClock}] $dataSlew \
        [expr {$fifth + $lateFall}] $dataSlew]
    set stop [expr {$fifth + $period - 0.5 * $rampClock}]
    set waves [run q1 [list 0 $clockEdges] [list 0 $dataEdges] [list $loadQ $loadErr] $stop]

    set times [dict get $waves time]
    set result [dict create]
    set late {}
    foreach k {0 1 2 3 4} pin {output error error output error} edge {fall rise fall rise rise} {
        set rise [expr {$first + $k * $period}]
        set from [expr {$rise - 0.5 * $rampClock - 10e-12}]
        set to [expr {$rise + $half - 0.5 * $rampClock - 10e-12}]
        lassign [measure::arc $times [dict get $waves clock] rise [dict get $waves $pin] $edge $::vdd $from] delay transition
        set charge [measure::charge $times [dict get $waves supply] $from $to]
        set entry [list $delay $transition [expr {$charge * $::vdd}] [expr {$to - $from}]]
        if {$pin eq "error" && $edge eq "rise"} {
            lappend late $entry
        } else {
            dict set result $pin $edge $entry
        }
    }
    dict set result error rise [later {*}$late]

    # Outputs that must stand. The masking race can give ERR a short glitch
    # in the cycle with on-time D, which is noted; past half of VDD it would
    # spoil the arcs.
    set glitch [measure::peak $times [dict get $waves error] 0 [expr {$second - 0.5 * $rampClock}]]
    if {$glitch > 0.5 * $::vdd} {
        error "ERR rose to $glitch V in the cycle with on-time D, at slew $slew"
    }
    if {$glitch > 0.1 * $::vdd} {
        note "glitch: ERR reaches $glitch V for on-time D at slew $slew, loads $loadQ $loadErr"
    }
    foreach time [list [expr {$third - 20e-12}] [expr {$first + 3 * $period - 20e-12}]] {
        if {[at $waves output $time] > 0.1 * $::vdd} {
            error "Q did not hold its 0 through the error cycles, at slew $slew"
        }
    }
    if {[at $waves output [expr {$stop - 1e-12}]] < 0.9 * $::vdd} {
        error "Q did not hold its 1 through the error cycle of a falling D, at slew $slew"
    }
    return $result
}

# The point (delay, transition, charge, interval) of the two whose delay is
# the greater.
proc errflop::later {first second} {
    foreach point [list $first $second] {
        if {[llength $point] != 4 || ![measure::finite [lindex $point 0]]} {
            error "later: '$point' is not a point"
        }
    }
    return [expr {[lindex $second 0] > [lindex $first 0] ? $second : $first}]
}

# AFTER AN ERROR
# Q in the cycle after a flagged error, from rest in e0 with D on time. ERR
# clears at the same edge, and with sh equal to Q the comparator mux passes
# Q, which loads it. The run serves the Q arc only, so it ends once Q has had
# twice its error-free delay and transition.
proc errflop::flagged_point {slew loadQ loadErr edge clean} {
    lassign $clean delay transition
    set edgeTime [expr {20e-12 + 0.5 * [spice::ramp $slew]}]
    set stop [expr {$edgeTime + 2 * ($delay + $transition) + [spice::ramp $slew]}]
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set waves [run e$old [list 0 [list $edgeTime $slew]] [list [expr {1 - $old}] {}] [list $loadQ $loadErr] $stop]
    return [measure::arc [dict get $waves time] [dict get $waves clock] rise [dict get $waves output] $edge $::vdd 0]
}

# The slower state's delay and transition, with the charge and interval of
# the error-free run kept for the energy.
proc errflop::slower {clean flagged} {
    if {[llength $clean] != 4 || [llength $flagged] != 2} {
        error "slower: '$clean' and '$flagged' are not a point and a delay with its transition"
    }
    foreach value [concat [lrange $clean 0 1] $flagged] {
        if {![measure::finite $value] || $value <= 0} {
            error "slower: '$value' is not a delay or transition"
        }
    }
    if {[lindex $flagged 0] > [lindex $clean 0]} { return [lreplace $clean 0 1 {*}$flagged] }
    return $clean
}

# PULSE WIDTHS
# High phase: a late D at t_close - m must still raise ERR when CLK is high
# for only this long, after either history; Liberty adds the guard. Low phase: on-time D must be
# stored within Q's push-out limit and with no ERR glitch over 10% of VDD.
# A short low phase leaves the master latch little time to open before D
# comes and the delayed clock still high at the next edge, so W rises late.
proc errflop::high_probe {edge history clockSlew late width} {
    if {$width <= 0} { return 0 }
    set rampClock [spice::ramp $clockSlew]
    set dataSlew [lindex [dict get $::cell data_slews] 0]
    set edgeTime [expr {20e-12 + 0.5 * $rampClock}]
    set stop [expr {$edgeTime + max($width, $late) + $rampClock + [dict get $::corner tail]}]
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set stored [expr {$history eq "hold" ? $old : 1 - $old}]
    set waves [run q$stored [list 0 [list $edgeTime $clockSlew [expr {$edgeTime + $width}] $clockSlew]] \
        [list $old [list [expr {$edgeTime + $late}] $dataSlew]] [first_loads] $stop]

    # The margin is ERR's distance above half of VDD at the end. A pulse too
    # short for Q to take the on-time D also leaves ERR high, so Q must arrive
    # within the setup pushout of its settled delay, and the lesser margin
    # counts. Q's is taken at VDD per 10 ps, so that it takes over only within
    # a few ps of its limit.
    set margin [expr {[at $waves error [expr {$stop - 1e-12}]] - 0.5 * $::vdd}]
    if {$stored != $old} {
        set qEdge [expr {$old ? "rise" : "fall"}]
        if {[catch {ahead $waves $qEdge $clockSlew $edgeTime} early]} { return 0 }
        set margin [measure::least [list $margin [expr {$early * $::vdd / 10e-12}]]]
    }
    return [list [expr {$margin >= 0}] $margin]
}

# D reaches the new level at ARRIVAL from the rising edge that ends the low
# phase, the latest on-time D (t_open - m), with the first D slew of the
# setup table that gave t_open. The first edge keeps the stored
# bit (hold) or turns it over to the old level (switch), so that Q and the
# shadow latch either hold or turn at the edge before. A DC start with CLK
# high leaves the master latch to chance, so the run starts with CLK low,
# and the first high phase outlasts its window.
proc errflop::low_probe {edge history clockSlew arrival width} {
    if {$width <= 0} { return 0 }
    set rampClock [spice::ramp $clockSlew]
    set window [dict get $::corner window]
    set first [expr {20e-12 + 0.5 * $rampClock}]
    set fall [expr {$first + 2 * $window + $rampClock + 0.2e-9 - min(0.0, $width + $arrival)}]
    set rise [expr {$fall + $width}]
    set stop [expr {$rise + $rampClock + $window + [dict get $::corner tail]}]
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set stored [expr {$history eq "hold" ? $old : 1 - $old}]
    set waves [run q$stored [list 0 [list $first $clockSlew $fall $clockSlew $rise $clockSlew]] \
        [list $old [list [expr {$rise + $arrival}] [lindex [dict get $::cell data_slews] 0]]] [first_loads] $stop]
    set glitch [measure::peak [dict get $waves time] [dict get $waves error] $first $stop]
    set q [at $waves output [expr {$stop - 1e-12}]]
    set taken [expr {$old ? $q < 0.1 * $::vdd : $q > 0.9 * $::vdd}]
    # Q must also be on time: after a short low phase the master can be left
    # near its switching point and resolve late with ERR low.
    if {[catch {ahead $waves $edge $clockSlew $rise} early]} { return 0 }
    return [expr {$taken && $early >= 0 && $glitch < 0.1 * $::vdd}]
}

# Time by which Q's EDGE after the CLK edge at TIME comes before its push-out
# limit, negative when late; an error when Q does not cross.
proc errflop::ahead {waves edge clockSlew time} {
    set limit [expr {$time + (1 + [dict get $::cell pushout]) * [reference $edge $clockSlew]}]
    set crossed [measure::crossing [dict get $waves time] [dict get $waves output] [expr {0.5 * $::vdd}] $edge $time]
    return [expr {$limit - $crossed}]
}

# PIN CAPACITANCE
# Charge over swing for each edge of D (CLK low) and of CLK (D equal to Q),
# so that no output moves.
proc errflop::capacitance {} {
    set slew [dict get $::cell quick]
    set half [expr {0.5 * [spice::ramp $slew] + 5e-12}]
    set period [dict get $::corner period]
    set times [list 0.05e-9 0.55e-9 1.05e-9 [expr {1.05e-9 + 0.5 * $period}]]
    set stop [expr {[lindex $times 3] + 0.5 * $period}]
    set waves [run q0 [list 0 [list [lindex $times 2] $slew [lindex $times 3] $slew]] \
        [list 0 [list [lindex $times 0] $slew [lindex $times 1] $slew]] [first_loads] $stop]
    set result [dict create]
    foreach pin [list [dict get $::cell data] [dict get $::cell data] [dict get $::cell clock] [dict get $::cell clock]] \
            key {data_current data_current clock_current clock_current} edge {rise fall rise fall} \
            from [lrange $times 0 3] to [concat [lrange $times 1 3] [expr {$stop + $half - 1e-12}]] {
        set charge [measure::charge [dict get $waves time] [dict get $waves $key] [expr {$from - $half}] [expr {$to - $half}]]
        dict set result $pin $edge [expr {abs($charge) / $::vdd}]
    }
    if {[measure::peak [dict get $waves time] [dict get $waves output] 0 $stop] > 0.1 * $::vdd ||
        [measure::peak [dict get $waves time] [dict get $waves error] 0 $stop] > 0.1 * $::vdd} {
        error "an output moved in the capacitance run"
    }
    return $result
}

# LEAKAGE
proc errflop::leakage {} {
    set result {}
    foreach entry [lsort -index 5 [dict get $::cell leakage_states]] {
        set q [dict get $entry Q]
        use_state q$q
        # Past the default 100 iterations the operating point falls back on gmin
        # stepping, which drops the nodesets and at ff can flip the shadow latch.
        set lines [list "option gmin=1e-15 abstol=1e-14 vntol=1e-7 itl1=500"]
        foreach pin [list [dict get $::cell clock] [dict get $::cell data]] {
            set volts [expr {[dict get $entry $pin] * $::vdd}]
            lappend lines "alter @v[string tolower $pin]\[pwl\] = [spice::pwl [list 0 $volts 1e-6 $volts]]"
        }
        lappend lines op
        set names {}
        foreach pin [dict get $::cell supplies] { lappend names "i(v[string tolower $pin])" }
        lappend names "v([string tolower [dict get $::cell output]])" "v([string tolower [dict get $::cell error]])"
        lappend lines "print [join $names]" "destroy all"
        set text [spice::command [join $lines \n]]
        set values {}
        foreach name $names {
            set pattern "[string map {( \\( ) \\)} $name] = (\\S+)"
            if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
                error "leakage: ngspice printed no value for $name"
            }
            lappend values $value
        }
        set supplies {}
        foreach value [lrange $values 0 end-2] { lappend supplies $::vdd $value }
        lassign [lrange $values end-1 end] qVolts errVolts
        if {abs($qVolts - $q * $::vdd) > 0.1 * $::vdd || $errVolts > 0.1 * $::vdd} {
            error "leakage state $entry settles with Q at $qVolts V and ERR at $errVolts V"
        }
        lappend result $entry [measure::leakage $supplies]
    }
    return $result
}

# FLOW
proc errflop::characterise {} {
    variable flaggedEdges
    set clockSlews [dict get $::cell clock_slews]
    set dataSlews [dict get $::cell data_slews]
    set result [dict create]

    spice::begin_step hold
    variable mode close
    set model {}
    foreach edge {rise fall} {
        set model [grid_search hold $edge hold [dict get $::corner window] 50e-12 $model]
        set closes($edge,hold) $model
        set closes($edge,switch) [switch_history $edge $model]
        dict set result hold $edge [flagged_table $closes($edge,hold) $closes($edge,switch) 3e-12]
    }
    spice::end_step

    spice::begin_step setup
    variable mode search
    set model {}
    foreach edge {rise fall} {
        set model [grid_search setup $edge {} 0.1e-9 20e-12 $model]
        dict set result setup $edge $model
    }
    spice::end_step

    # Late arrival for the ERR arcs and the pulse runs: the stated t_close
    # less m at the first D slew, as in the window bench, after either
    # history. m is the bench's margin, the larger of 10 ps and 5% of the
    # lesser of the two D edges' windows. The low phase takes on-time D at
    # t_open - m.
    set lates {}
    for {set row 0} {$row < [llength $clockSlews]} {incr row} {
        set windows {}
        foreach edge {rise fall} {
            lappend windows [expr {[lindex [dict get $result hold $edge] $row 0] + [lindex [dict get $result setup $edge] $row 0]}]
        }
        set margin [expr {max(10e-12, 0.05 * [measure::least $windows])}]
        dict set lates $row margin $margin
        foreach edge {rise fall} {
            dict set lates $row $edge [expr {[lindex [dict get $result hold $edge] $row 0] - $margin}]
        }
    }
    dict set result late $lates

    spice::begin_step delay
    variable mode table
    set slews [dict get $::cell slews]
    set loadsQ [dict get $::cell loads [dict get $::cell output]]
    set loadsErr [dict get $::cell loads [dict get $::cell error]]
    set points [dict create]
    set i -1
    foreach slew $slews {
        incr i
        set late {}
        foreach edge {rise fall} {
            set arrivals {}
            dict for {row edges} $lates { lappend arrivals [dict get $edges $edge] }
            lappend late [measure::interpolate $clockSlews $arrivals $slew]
        }
        set j -1
        foreach loadQ $loadsQ loadErr $loadsErr {
            dict set points $i [incr j] [grid_point $slew $loadQ $loadErr $late]
        }
    }
    spice::end_step

    spice::begin_step flagged
    set i -1
    foreach slew $slews {
        incr i
        set j -1
        foreach loadQ $loadsQ loadErr $loadsErr {
            incr j
            foreach edge $flaggedEdges {
                set clean [dict get $points $i $j output $edge]
                set after [flagged_point $slew $loadQ $loadErr $edge $clean]
                dict set result flagged $i $j $edge $after
                dict set points $i $j output $edge [slower $clean $after]
            }
        }
    }
    dict set result points $points
    spice::end_step

    spice::begin_step pulse
    variable mode search
    set high {}
    set low {}
    set row -1
    foreach clockSlew $clockSlews {
        incr row
        set widths {}
        foreach edge {rise fall} {
            set late [dict get $lates $row $edge]
            foreach history {hold switch} {
                lassign [pulse_guess high $edge $late 0] guess step
                lassign [search high [list errflop::high_probe $edge $history $clockSlew $late] $guess $step [span 0]] width used
                note "high $edge $history clock $clockSlew late $late: guess $guess, found $width, $used runs"
                lappend widths $width
                set found(high,$edge) [list $width 0]
            }
        }
        variable highGuard
        lappend high [expr {(1 + $highGuard) * [measure::greatest $widths]}]
        set widths {}
        set margin [dict get $lates $row margin]
        foreach edge {rise fall} {
            set arrival [expr {-[lindex [dict get $result setup $edge] $row 0] - $margin}]
            foreach history {hold switch} {
                lassign [pulse_guess low $edge [dict get $::corner window] [spice::ramp $clockSlew]] guess step
                lassign [search low [list errflop::low_probe $edge $history $clockSlew $arrival] $guess $step [span 0]] width used
                note "low $edge $history clock $clockSlew arrival $arrival: guess $guess, found $width, $used runs"
                lappend widths $width
                set found(low,$edge) [list $width [spice::ramp $clockSlew]]
            }
        }
        lappend low [measure::greatest $widths]
    }
    dict set result pulse high $high
    dict set result pulse low $low
    spice::end_step

    spice::begin_step capacitance
    variable mode table
    dict set result capacitance [capacitance]
    spice::end_step

    spice::begin_step leakage
    dict set result leakage [leakage]
    spice::end_step
    return $result
}

# Each pulse search starts from the same edge's width one CLK slew lower, and
# the first row from the late D or the window with a wide first step. The low
# phase grows by about half of the CLK ramp. The low phase for a falling D
# starts from the rising D's at the same slew, which lies within 4 to 62 ps of
# it at every corner.
proc errflop::pulse_guess {phase edge start ramp} {
    upvar 1 found found
    set from $phase,$edge
    if {$phase eq "low" && $edge eq "fall"} { set from low,rise }
    if {![info exists found($from)]} { return [list [expr {max(1e-12, $start + 20e-12)}] 32e-12] }
    lassign $found($from) width lastRamp
    return [list [expr {max(1e-12, $width + ($phase eq "low" ? 0.5 * ($ramp - $lastRamp) : 0.0))}] 16e-12]
}

# The lesser of two tables' entries, less the search's resolution.
proc errflop::flagged_table {first second resolution} {
    set table {}
    foreach rowFirst $first rowSecond $second {
        set row {}
        foreach a $rowFirst b $rowSecond { lappend row [expr {[measure::least [list $a $b]] - $resolution}] }
        lappend table $row
    }
    return $table
}

# ENERGY AND LIBERTY
proc errflop::energy {result} {
    set powers {}
    foreach {state watts} [dict get $result leakage] { lappend powers $watts }
    set leakage [measure::mean $powers]
    dict for {i row} [dict get $result points] {
        dict for {j point} $row {
            foreach key {output error} pin [list [dict get $::cell output] [dict get $::cell error]] {
                set load [lindex [dict get $::cell loads $pin] $j]
                foreach edge {rise fall} {
                    lassign [dict get $point $key $edge] delay transition supplied duration
                    dict set result energy $i $j $key $edge [measure::energy $supplied $::vdd $leakage $duration $load 1]
                }
            }
        }
    }
    return $result
}

proc errflop::liberty {name area result} {
    return [liberty::cell $name $area $::cell $result $::vdd [dict get $::options -err]]
}
