# PIN ACCESS
# Each li1 strip reaches the met1 tracks whose mcon fits on it.
proc reach_of {kind side} {
    switch -- $kind {
        full  {return {0 1 2 3 4}}
        talln {return [expr {$side eq "n" ? {0 1 2 3} : {4}}]}
        tallp {return [expr {$side eq "p" ? {1 2 3 4} : {0}}]}
        pads  {return [expr {$side eq "n" ? {0} : {4}}]}
        split {return [expr {$side eq "n" ? {0 1 2} : {3 4}}]}
    }
}

# Li1 pieces of a diffusion column, as y ranges.
proc li_pieces {col kind} {
    global li
    lassign $col type nn pn
    switch -- $kind {
        full  {return [list $li(full)]}
        talln {return [list $li(talln) $li(pwr)]}
        split {return [list $li(splitn) $li(splitp)]}
        tallp {return [list $li(gnd) $li(tallp)]}
    }
    set pieces {}
    if {$nn eq "VGND"} {lappend pieces $li(gnd)} elseif {[is_signal $nn]} {lappend pieces $li(npad)}
    if {$pn eq "VPWR"} {lappend pieces $li(pwr)} elseif {[is_signal $pn]} {lappend pieces $li(ppad)}
    return $pieces
}

# A gate strip grows up and down until it meets li1 of a close neighbour.
proc gate_extent {cols xs kinds i} {
    global li gate
    lassign $li(full) low high
    set x [lindex $xs $i]
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {$j < 0 || $j >= [llength $cols]} continue
        if {abs([lindex $xs $j] - $x) >= 0.34 - 1e-6} continue
        foreach piece [li_pieces [lindex $cols $j] [lindex $kinds $j]] {
            lassign $piece a b
            if {$b < [lindex $gate(pad) 0]} {
                set low [expr {max($low, $b + 0.17)}]
            } elseif {$a > [lindex $gate(pad) 1]} {
                set high [expr {min($high, $a - 0.17)}]
            } else {
                error "li1 of column $j runs into the gate contact at $x"
            }
        }
    }
    return [list $low $high]
}

proc reach_span {extent} {
    global track
    lassign $extent low high
    set reach {}
    set t 0
    foreach y $track(y) {
        if {$y - 0.085 >= $low - 1e-6 && $y + 0.085 <= $high + 1e-6} {lappend reach $t}
        incr t
    }
    return $reach
}

proc collect_pins {cols xs kinds} {
    array set pins {}
    set cellpins {}
    set i -1
    foreach col $cols x $xs kind $kinds {
        incr i
        set pin [col_option $col pin]
        if {[lindex $col 0] eq "g"} {
            set nets {}
            foreach {r entry} [gate_rows $col] {lappend nets [lindex $entry 1]}
            set nets [lsort -unique $nets]
            if {[llength $nets] > 1} {
                error "gate column at $x carries two nets: $nets"
            }
            if {$nets ne ""} {
                set reach [reach_span [gate_extent $cols $xs $kinds $i]]
                lappend pins($nets) [list $x $reach]
                if {$pin ne ""} {lappend cellpins [list $pin $x $reach]}
            }
        } else {
            lassign $col type nn pn
            if {[is_signal $nn] && $nn eq $pn} {
                lappend pins($nn) [list $x [reach_of $kind n]]
            } else {
                if {[is_signal $nn]} {lappend pins($nn) [list $x [reach_of $kind n]]}
                if {[is_signal $pn]} {lappend pins($pn) [list $x [reach_of $kind p]]}
            }
            if {$pin ne ""} {lappend cellpins [list $pin $x [reach_of $kind n]]}
        }
    }
    return [list [array get pins] $cellpins]
}

# TRACK OCCUPANCY
proc span_free {spans lo hi {net ""}} {
    foreach s $spans {
        lassign $s a b owner
        if {$net ne "" && [lindex [split $owner #] 0] eq [lindex [split $net #] 0]} continue
        if {$lo < $b + 0.14 - 1e-6 && $hi > $a - 0.14 + 1e-6} {return 0}
    }
    return 1
}

proc common_reach {plist} {
    set common {0 1 2 3 4}
    foreach p $plist {
        set next {}
        foreach t $common {
            if {$t in [lindex $p 1]} {lappend next $t}
        }
        set common $next
    }
    return $common
}

# ROUTING
# Nets named long go onto met2 first, along track 1 or 3, and drop to
# each pin through a via1 pad at the same height. The rest are packed
# onto met1 tracks by the left-edge rule, outer tracks first because
# gate strips seldom reach them; a net that does not fit stops the build.
proc route_nets {pinlist cellpins {long {}}} {
    array set pins $pinlist
    for {set t 0} {$t < 5} {incr t} {
        set m1($t) {}
        set m2($t) {}
    }
    set routes {}

    set nets {}
    foreach net [array names pins] {
        if {[llength $pins($net)] < 2} continue
        set px {}
        foreach p $pins($net) {lappend px [lindex $p 0]}
        lappend nets [list $net [tcl::mathfunc::min {*}$px] [tcl::mathfunc::max {*}$px]]
    }
    set nets [lsort -real -index 1 $nets]

    set first {}
    set rest {}
    set direct {}
    set everypin {}
    foreach name $long {
        if {[string match *:pins $name]} {lappend everypin [string range $name 0 end-5]}
    }
    foreach item $nets {
        if {[lindex $item 0] in $everypin} {
            lappend direct $item
        } elseif {[lindex $item 0] in $long} {
            lappend first $item
        } else {
            lappend rest $item
        }
    }
    route_met2 $direct
    set rest [concat [route_long $first] $rest]
    route_met1 $rest

    # Every cell pin keeps one free mcon spot for the router above.
    foreach cp $cellpins {
        lassign $cp name x reach
        set done 0
        foreach t [lsort -command {apply {{a b} {expr {abs($a - 2) - abs($b - 2)}}}} $reach] {
            if {[span_free $m1($t) [expr {$x - 0.16}] [expr {$x + 0.16}]]} {
                lappend m1($t) [list [expr {$x - 0.16}] [expr {$x + 0.16}] pin:$name]
                lappend routes [list $name access $t [list [list $x $reach]]]
                set done 1
                break
            }
        }
        if {!$done} {error "pin $name has no free mcon spot"}
    }
    return $routes
}

proc crowding {x} {
    upvar 1 pins pins
    set count 0
    foreach net [array names pins] {
        if {[llength $pins($net)] < 2 || [common_reach $pins($net)] ni {{1 2 3} {1 2} {2 3} {1 3}}} continue
        set px {}
        foreach p $pins($net) {lappend px [lindex $p 0]}
        if {$x >= [tcl::mathfunc::min {*}$px] - 0.3 && $x <= [tcl::mathfunc::max {*}$px] + 0.3} {incr count}
    }
    return $count
}

# A long net is cut where its pins are far apart. Each group keeps its
# own met1 track, and met2 joins the groups through one via1 pad per
# group, placed on a pin strip of that group.
proc route_long {nets} {
    upvar m1 m1 m2 m2 routes routes pins pins
    global track
    set groups {}
    foreach item $nets {
        set net [lindex $item 0]
        set sorted [lsort -real -index 0 $pins($net)]
        set clusters {}
        set current {}
        foreach p $sorted {
            if {$current ne "" && [lindex $p 0] - [lindex $current end 0] > 3.0} {
                lappend clusters $current
                set current {}
            }
            lappend current $p
        }
        lappend clusters $current
        set done 0
        foreach t $track(m2) {
            set vias {}
            foreach cluster $clusters {
                # prefer the pin where fewest gate-bound nets pass
                set scored {}
                foreach p $cluster {
                    lappend scored [list [crowding [lindex $p 0]] $p]
                }
                set order {}
                foreach sp [lsort -integer -index 0 $scored] {lappend order [lindex $sp 1]}
                set chosen ""
                foreach p $order {
                    lassign $p x reach
                    if {$t in $reach && [span_free $m1($t) [expr {$x - 0.16}] [expr {$x + 0.16}]]} {
                        set chosen $p
                        break
                    }
                }
                if {$chosen eq ""} break
                lappend vias $chosen
            }
            if {[llength $vias] != [llength $clusters]} continue
            set lo [lindex $vias 0 0]
            set hi [lindex $vias end 0]
            if {![met2_free m2 $t $lo $hi]} continue
            foreach p $vias {
                set x [lindex $p 0]
                lappend m1($t) [list [expr {$x - 0.16}] [expr {$x + 0.16}] $net]
            }
            lappend m2($t) [list [expr {$lo - 0.16}] [expr {$hi + 0.16}]]
            lappend routes [list $net m2 $t $vias]
            set done 1
            break
        }
        if {!$done} {error "long net $net finds no met2 track"}
        set c 0
        foreach cluster $clusters {
            if {[llength $cluster] < 2} continue
            set key $net#[incr c]
            set pins($key) $cluster
            lappend groups [list $key [lindex $cluster 0 0] [lindex $cluster end 0]]
        }
    }
    return $groups
}

# Each net is a chain of segments between neighbouring pins, and a
# segment may take any track that both of its pin strips reach, so a net
# changes track on its own strips. Segments are searched depth first in
# left-edge order.
proc route_met1 {nets} {
    upvar m1 m1 routes routes pins pins
    set segments {}
    foreach item $nets {
        set net [lindex $item 0]
        set sorted [lsort -real -index 0 $pins($net)]
        for {set k 0} {$k < [llength $sorted] - 1} {incr k} {
            set a [lindex $sorted $k]
            set b [lindex $sorted [expr {$k + 1}]]
            set reach {}
            foreach t [lindex $a 1] {
                if {$t in [lindex $b 1]} {lappend reach $t}
            }
            lappend segments [list $net [lindex $a 0] [lindex $b 0] $reach]
        }
    }
    set segments [lsort -real -index 1 $segments]
    set budget 400000
    set ::route_budget $budget
    set ::route_deepest -1
    set plan [met1_search $segments 0 [array get m1] {}]
    if {$plan eq "" && [llength $segments] > 0} {
        lassign [lindex $segments $::route_deepest] net lo hi
        error "met1 tracks cannot take net $net near [format %.2f $lo] to [format %.2f $hi] within $budget steps"
    }
    foreach seg $segments t $plan {
        lassign $seg net lo hi
        set lo1 [expr {$lo - 0.145}]
        set hi1 [expr {$hi + 0.145}]
        lappend m1($t) [list $lo1 $hi1 $net]
        lappend routes [list [lindex [split $net #] 0] m1 $t [list [list $lo] [list $hi]]]
    }
    return {}
}

# Every later segment that overlaps this one must keep a free track.
proc lookahead {segments index m1name} {
    upvar $m1name m1
    set hi [lindex $segments $index 2]
    for {set k [expr {$index + 1}]} {$k < [llength $segments]} {incr k} {
        lassign [lindex $segments $k] net lo hi2 reach
        if {$lo - 0.145 > $hi + 0.145 + 0.14} break
        set ok 0
        foreach t $reach {
            if {[span_free $m1($t) [expr {$lo - 0.145}] [expr {$hi2 + 0.145}] $net]} {
                set ok 1
                break
            }
        }
        if {!$ok} {return 0}
    }
    return 1
}

proc met1_search {segments index state last} {
    if {$index >= [llength $segments]} {return {}}
    if {[incr ::route_budget -1] < 0} {return ""}
    array set m1 $state
    array set previous $last
    lassign [lindex $segments $index] net lo hi reach
    set lo1 [expr {$lo - 0.145}]
    set hi1 [expr {$hi + 0.145}]
    set order {0 4 1 3 2}
    if {[info exists previous($net)]} {
        set order [linsert [lsearch -all -inline -not $order $previous($net)] 0 $previous($net)]
    }
    foreach t $order {
        if {$t ni $reach || ![span_free $m1($t) $lo1 $hi1 $net]} continue
        set saved $m1($t)
        lappend m1($t) [list $lo1 $hi1 $net]
        if {![lookahead $segments $index m1]} {
            set m1($t) $saved
            continue
        }
        set previous($net) $t
        set rest [met1_search $segments [expr {$index + 1}] [array get m1] [array get previous]]
        if {$rest ne "" || $index + 1 >= [llength $segments]} {
            return [concat $t $rest]
        }
        set m1($t) $saved
    }
    if {$index > $::route_deepest} {set ::route_deepest $index}
    return ""
}

# A met2 run from lo to hi on track t, clear of other runs on it and of
# the via pads on the tracks either side, which would touch its own.
proc met2_free {m2name t lo hi} {
    upvar $m2name m2
    foreach u [list $t [expr {$t - 1}] [expr {$t + 1}]] {
        if {[info exists m2($u)] && ![span_free $m2($u) [expr {$lo - 0.16}] [expr {$hi + 0.16}]]} {return 0}
    }
    return 1
}

proc route_met2 {nets} {
    upvar m1 m1 m2 m2 routes routes pins pins
    global track
    foreach item $nets {
        lassign $item net lo hi
        set done 0
        foreach t $track(m2) {
            if {![met2_free m2 $t $lo $hi]} continue
            set ok 1
            foreach p $pins($net) {
                lassign $p x reach
                if {$t ni $reach || ![span_free $m1($t) [expr {$x - 0.16}] [expr {$x + 0.16}]]} {
                    set ok 0
                    break
                }
            }
            if {!$ok} continue
            foreach p $pins($net) {
                set x [lindex $p 0]
                lappend m1($t) [list [expr {$x - 0.16}] [expr {$x + 0.16}] $net]
            }
            lappend m2($t) [list [expr {$lo - 0.16}] [expr {$hi + 0.16}]]
            lappend routes [list $net m2 $t $pins($net)]
            set done 1
            break
        }
        if {!$done} {error "net $net ([format %.3f $lo] to [format %.3f $hi]) finds no track"}
    }
}
