# LI1 PIECES
# Every contact gets a piece of li1, {net y1 y2 grows x half foot}: its
# height, its centre and half width. A piece that grows is stretched by the
# router up or down to the met1 tracks and li1 bars it takes; the others
# are fixed. A gate's piece sits on its lane sx; when that is off its
# contact cx, a foot joins them in the contact's band and joins no route.
proc column_pieces {col x {cx ""} {sx ""}} {
    global li gate
    lassign $col type nn pn
    if {$cx eq ""} {set cx $x}
    if {$sx eq ""} {set sx $cx}
    if {$type eq "g"} {
        set lane [col_option $col strip]
        if {$lane ne ""} {
            return [list [list $lane {*}$li(full) 0 $sx 0.085 0]]
        }
        if {[col_option $col poly] ne ""} {return {}}
        set nets [lsort -unique [gate_nets $col]]
        if {$nets eq ""} {return {}}
        set band [col_option $col band]
        set range [expr {$band eq "" ? $gate(pad) : $li($band)}]
        set pieces [list [list $nets {*}$range 1 $sx 0.085 0]]
        if {abs($sx - $cx) > 1e-6} {
            lappend pieces [list $nets {*}$range 0 [expr {($cx + $sx) / 2.0}] [expr {abs($sx - $cx) / 2.0 + 0.085}] 1]
        }
        return $pieces
    }
    if {[is_signal $nn] && $nn eq $pn} {
        return [list [list $nn {*}$li(full) 0 $x 0.085 0]]
    }
    set pieces {}
    if {$nn eq "VGND"} {
        lappend pieces [list VGND {*}$li(gnd) 0 $x $li(gndhalf) 0]
    } elseif {[is_signal $nn]} {
        lappend pieces [list $nn {*}$li(npad) 1 $x 0.085 0]
    }
    if {$pn eq "VPWR"} {
        lappend pieces [list VPWR {*}$li(pwr) 0 $x 0.085 0]
    } elseif {[is_signal $pn]} {
        lappend pieces [list $pn {*}$li(ppad) 1 $x 0.085 0]
    }
    return $pieces
}

# Nets of a gate column's poly: its devices' gates, or the net of a
# column without devices that holds only a contact.
proc gate_nets {col} {
    set nets {}
    foreach {r entry} [gate_rows $col] {lappend nets [lindex $entry 1]}
    set contact [col_option $col contact]
    if {$contact ne ""} {lappend nets $contact}
    return $nets
}

# STRIPS
# Sets strip(i,k) to the li1 height of piece k of column i and px(i,k) to
# its x extent, and lists the strips of every net.
proc collect_pins {cols xs kinds} {
    global strip piece px colx li
    array unset strip
    array unset piece
    array unset px
    array unset colx
    array unset ::foot
    array unset ::close
    array set pins {}
    set cellpins {}
    set i -1
    foreach col $cols x $xs kind $kinds {
        incr i
        set colx($i) $x
        set where "column at [format %.3f $x]"
        set joined [col_option $col poly]
        if {$joined ne ""} {
            set j [expr {$joined eq "left" ? $i - 2 : $i + 2}]
            set other [lindex $cols $j]
            set between [lindex $cols [expr {($i + $j) / 2}]]
            if {$joined ni {left right} || [lindex $other 0] ne "g" || [col_option $other poly] ne ""
                    || [lindex $between 0] ne "c" || [lsort -unique [gate_nets $other]] ne [lsort -unique [gate_nets $col]]} {
                error "gate column at [format %.3f $x] has no contacted gate of its net two columns to its $joined"
            }
        }
        if {[llength [lsort -unique [gate_nets $col]]] > 1} {
            error "gate column at [format %.3f $x] carries two nets: [lsort -unique [gate_nets $col]]"
        }
        set band [col_option $col band]
        if {$band ni {"" low high}} {
            error "$where has band [list $band], not low or high"
        }
        if {[col_option $col contact] ne "" && [gate_rows $col] ne ""} {
            error "$where has devices and a contact of its own net"
        }
        if {[col_option $col strip] ne "" && $joined eq ""} {
            error "$where holds a strip of [col_option $col strip] beside its own gate contact"
        }
        set pin [col_option $col pin]
        set k 0
        foreach p [column_pieces $col $x [get_or_default ::contactx $i $x] [get_or_default ::lanex $i $x]] {
            lassign $p net y1 y2 grows xc half foot
            set strip($i,$k) [list $y1 $y2]
            set piece($i,$k) [list $net $grows]
            set px($i,$k) [list [expr {$xc - $half}] [expr {$xc + $half}]]
            if {$foot} {
                set ::foot($i,$k) 1
            } else {
                if {$net eq $pin} {lappend cellpins [list $pin $xc $i,$k]}
                if {[is_signal $net]} {lappend pins($net) [list $xc $i,$k]}
            }
            incr k
        }
        if {$pin ne "" && [lsearch -index 0 $cellpins $pin] < 0} {
            error "column at [format %.3f $x] has no li1 of its pin $pin"
        }
    }

    # strips closer than 0.17 um on x, and all strips by left edge
    set ::bykey {}
    foreach key [lsort -dictionary [array names strip]] {
        lappend ::bykey [lindex $px($key) 0] $key
    }
    set ::bykey [lsort -stride 2 -real -index 0 $::bykey]
    foreach key [array names strip] {
        set ::close($key) {}
        lassign $px($key) x1 x2
        foreach {a other} $::bykey {
            if {$other ne $key && $a < $x2 + 0.17 - 1e-6 && [lindex $px($other) 1] > $x1 - 0.17 + 1e-6} {
                lappend ::close($key) $other
            }
        }
    }
    return [list [array get pins] $cellpins]
}

proc get_or_default {name key default} {
    upvar #0 $name a
    if {[info exists a($key)]} {return $a($key)}
    return $default
}

# LI1 CHECKS
# Li1 of other nets keeps 0.17 um on one axis at least. Columns closer
# than 0.34 um share the x axis.
proc li_clear {a1 a2 b1 b2} {
    expr {$a1 >= $b2 + 0.17 - 1e-6 || $b1 >= $a2 + 0.17 - 1e-6}
}

# Can piece i,k stretch over y1 to y2? Returns the new extent or "".
proc stretched {key y1 y2} {
    global strip piece px bars li
    lassign $strip($key) lo hi
    set lo2 [expr {min($lo, $y1)}]
    set hi2 [expr {max($hi, $y2)}]
    if {$lo2 >= $lo - 1e-6 && $hi2 <= $hi + 1e-6} {return [list $lo $hi]}
    lassign $piece($key) net grows
    if {!$grows} {return ""}
    if {$lo2 < [lindex $li(npad) 0] - 1e-6 || $hi2 > [lindex $li(ppad) 1] + 1e-6} {return ""}
    lassign $px($key) x1 x2
    foreach other $::close($key) {
        if {[lindex $piece($other) 0] eq $net} continue
        if {![li_clear $lo2 $hi2 {*}$strip($other)]} {return ""}
    }
    foreach band [array names bars] {
        foreach bar $bars($band) {
            lassign $bar b1 b2 owner
            if {$owner eq $net || $x1 >= $b2 + 0.17 - 1e-6 || $x2 <= $b1 - 0.17 + 1e-6} continue
            if {![li_clear $lo2 $hi2 [expr {$band - 0.085}] [expr {$band + 0.085}]]} {return ""}
        }
    }
    return [list $lo2 $hi2]
}

# The widest extent piece key can stretch to, one li1 space from
# whatever is below and above it.
proc widest {key} {
    global strip piece px bars li
    lassign $strip($key) lo hi
    lassign $piece($key) net
    lassign [split $key ,] i
    lassign $px($key) x1 x2
    set low [lindex $li(npad) 0]
    set high [lindex $li(ppad) 1]
    set others {}
    foreach other [concat $::close($key) [array names strip $i,*]] {
        if {$other ne $key && [lindex $piece($other) 0] ne $net} {lappend others $strip($other)}
    }
    foreach band [array names bars] {
        foreach bar $bars($band) {
            lassign $bar b1 b2 owner
            if {$owner eq $net || $x1 >= $b2 + 0.17 - 1e-6 || $x2 <= $b1 - 0.17 + 1e-6} continue
            lappend others [list [expr {$band - 0.085}] [expr {$band + 0.085}]]
        }
    }
    foreach range $others {
        lassign $range a b
        if {$b <= $lo + 1e-6} {set low [expr {max($low, $b + 0.17)}]}
        if {$a >= $hi - 1e-6} {set high [expr {min($high, $a - 0.17)}]}
    }
    return [list $low $high]
}

# TRACK OCCUPANCY
# Each met1 track holds metal as {x1 x2 owner kind}. Kinds are wire, pad
# (round an mcon) and access, the met1 that a router above puts on a pin.
# Pieces of other owners clash when they come closer than the met1 spacing
# on both axes. Pads of one net on neighbouring tracks clash too, because
# their mcons would, and a pin's access points never clash with each other
# because the router above takes one.
proc half_height {kind} {
    global met1
    switch -- $kind {
        wire   {return $met1(wire)}
        pad    {return [lindex $met1(pad) 1]}
        access {return [lindex $met1(access) 1]}
    }
    error "no met1 kind $kind"
}

proc clashes {t x1 x2 owner kind} {
    global used track met1
    set y [lindex $track(y) $t]
    set h [half_height $kind]
    foreach u [list [expr {$t - 1}] $t [expr {$t + 1}]] {
        if {![info exists used($u)]} continue
        set gap [expr {abs([lindex $track(y) $u] - $y) - $h}]
        foreach item $used($u) {
            lassign $item a b owner2 kind2
            if {$owner2 eq $owner && ($u == $t || $kind ne "pad" || $kind2 ne "pad")} continue
            if {$gap - [half_height $kind2] >= $met1(space) - 1e-6} continue
            if {$x1 < $b + $met1(space) - 1e-6 && $x2 > $a - $met1(space) + 1e-6} {return 1}
        }
    }
    return 0
}

proc segment_metal {net lo hi} {
    global met1
    set half [lindex $met1(pad) 0]
    return [list \
        [list [expr {$lo - $half}] [expr {$hi + $half}] $net wire] \
        [list [expr {$lo - $half}] [expr {$lo + $half}] $net pad] \
        [list [expr {$hi - $half}] [expr {$hi + $half}] $net pad]]
}

proc access_metal {name x} {
    global met1
    set half [lindex $met1(access) 0]
    return [list [list [expr {$x - $half}] [expr {$x + $half}] pin:$name access]]
}

# CHANGES WITH UNDO
proc change {name key value} {
    upvar #0 $name var
    lappend ::trail [list $name $key [expr {[info exists var($key)] ? [list 1 $var($key)] : {0}}]]
    set var($key) $value
}

proc undo {mark} {
    while {[llength $::trail] > $mark} {
        lassign [lindex $::trail end] name key old
        upvar #0 $name var
        if {[lindex $old 0]} {set var($key) [lindex $old 1]} else {unset var($key)}
        set ::trail [lrange $::trail 0 end-1]
    }
}

# OPTIONS
# A segment joins two strips of a net on an li1 bar across the channel
# or on a met1 track; a pin takes two tracks for the router above. Each
# option is checked without change and then applied.
proc option_fits {item option} {
    global track strip px bars met1
    lassign $item kind net lo hi a b
    lassign $option layer level
    if {$kind eq "access"} {
        foreach t $level {
            set y [lindex $track(y) $t]
            if {[stretched $a [expr {$y - 0.085}] [expr {$y + 0.085}]] eq ""} {return 0}
            foreach m [access_metal $net $lo] {
                if {[clashes $t {*}$m]} {return 0}
            }
        }
        return 1
    }
    if {$layer eq "met1"} {
        # two mcons of a segment need 0.19 um between them
        if {$hi - $lo < 0.36 - 1e-6} {return 0}
        set y [lindex $track(y) $level]
        foreach m [segment_metal $net $lo $hi] {
            if {[clashes $level {*}$m]} {return 0}
        }
        foreach key [list $a $b] {
            if {[stretched $key [expr {$y - 0.085}] [expr {$y + 0.085}]] eq ""} {return 0}
        }
        return 1
    }
    set y1 [expr {$level - 0.085}]
    set y2 [expr {$level + 0.085}]
    set x1 [expr {$lo - 0.085}]
    set x2 [expr {$hi + 0.085}]
    foreach bar $bars($level) {
        lassign $bar b1 b2 owner
        if {$owner ne $net && $x1 < $b2 + 0.17 - 1e-6 && $x2 > $b1 - 0.17 + 1e-6} {return 0}
    }
    foreach {left key} $::bykey {
        if {[lindex $px($key) 1] <= $x1 - 0.17 + 1e-6} continue
        if {$left >= $x2 + 0.17 - 1e-6} break
        if {$key eq $a || $key eq $b || [lindex $::piece($key) 0] eq $net} continue
        if {![li_clear $y1 $y2 {*}$strip($key)]} {return 0}
    }
    foreach key [list $a $b] {
        if {[stretched $key $y1 $y2] eq ""} {return 0}
    }
    return 1
}

proc apply_option {item option} {
    global track bars used
    lassign $item kind net lo hi a b
    lassign $option layer level
    if {$kind eq "access"} {
        foreach t $level {
            set y [lindex $track(y) $t]
            change strip $a [stretched $a [expr {$y - 0.085}] [expr {$y + 0.085}]]
            change used $t [concat $used($t) [access_metal $net $lo]]
        }
        return
    }
    if {$layer eq "met1"} {
        set y [lindex $track(y) $level]
        change used $level [concat $used($level) [segment_metal $net $lo $hi]]
        set y1 [expr {$y - 0.085}]
        set y2 [expr {$y + 0.085}]
    } else {
        change bars $level [concat $bars($level) [list [list [expr {$lo - 0.085}] [expr {$hi + 0.085}] $net]]]
        set y1 [expr {$level - 0.085}]
        set y2 [expr {$level + 0.085}]
    }
    foreach key [list $a $b] {
        change strip $key [stretched $key $y1 $y2]
    }
}

proc item_options {item} {
    global track li
    lassign $item kind net lo hi a b
    set tracks {}
    foreach t $track(order) {
        if {[info exists ::previous($net)] && $t == $::previous($net)} {
            set tracks [linsert $tracks 0 $t]
        } else {
            lappend tracks $t
        }
    }
    if {$kind eq "access"} {
        set pairs {}
        for {set i 0} {$i < [llength $tracks]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $tracks]} {incr j} {
                lappend pairs [list met1 [list [lindex $tracks $i] [lindex $tracks $j]]]
            }
        }
        return $pairs
    }
    set options {}
    foreach band $li(bars) {lappend options [list li1 $band]}
    foreach t $tracks {lappend options [list met1 $t]}
    return $options
}

# ROUTING
# Every net is a chain of segments between neighbouring strips. Segments
# and pins are searched depth first in left-edge order, li1 before met1.
# A net that does not fit stops the build.
proc route_nets {pinlist cellpins} {
    global track met1 row li used bars strip
    array set pins $pinlist

    # rails
    set bottom [expr {[lindex $track(y) 0] - [lindex $met1(access) 1] - $met1(space)}]
    set top [expr {[lindex $track(y) end] + [lindex $met1(access) 1] + $met1(space)}]
    if {$bottom < $row(rail) - 1e-6 || $top > $row(height) - $row(rail) + 1e-6} {
        error "met1 tracks [join $track(y) { }] leave no access clear of the rails"
    }

    set items {}
    foreach net [lsort [array names pins]] {
        set sorted [lsort -real -index 0 $pins($net)]
        foreach p [lrange $sorted 0 end-1] q [lrange $sorted 1 end] {
            lappend items [list segment $net [lindex $p 0] [lindex $q 0] [lindex $p 1] [lindex $q 1]]
        }
    }
    foreach cp $cellpins {
        lassign $cp name x key
        lappend items [list access $name $x $x $key $key]
    }
    set items [lsort -real -index 2 $items]

    array unset used
    array unset bars
    for {set t 0} {$t < [llength $track(y)]} {incr t} {set used($t) {}}
    foreach band $li(bars) {set bars($band) {}}
    set ::trail {}
    array unset ::previous
    # the furthest item found without a place names the failure
    set ::route_budget 200000
    set ::route_stuck 0
    set plan [route_search $items 0]
    if {$plan eq "" && [llength $items] > 0} {
        if {$::route_budget < 0} {
            error "li1 and met1 routing gave up after 200000 steps"
        }
        lassign [lindex $items $::route_stuck] kind net lo hi
        if {$kind eq "access"} {
            error "pin $net at [format %.2f $lo] keeps no two free met1 tracks"
        }
        error "li1 and met1 cannot take net $net from [format %.2f $lo] to [format %.2f $hi]"
    }
    # pins take the whole height left to them
    foreach cp $cellpins {
        set key [lindex $cp 2]
        set strip($key) [widest $key]
    }
    report_access $cellpins

    set routes {}
    foreach item $items option $plan {
        lassign $item kind net lo hi
        lappend routes [list $net $kind {*}$option $lo $hi]
    }
    return $routes
}

# Every track where a pin's strip takes an mcon and the router's via1
# clears the cell's own met1 and the rails.
proc report_access {cellpins} {
    global strip track
    foreach cp $cellpins {
        lassign $cp name x key
        lassign $strip($key) lo hi
        set ys {}
        set t 0
        foreach y $track(y) {
            if {$y - 0.085 >= $lo - 1e-6 && $y + 0.085 <= $hi + 1e-6 && ![clashes $t {*}[lindex [access_metal $name $x] 0]]} {
                lappend ys $y
            }
            incr t
        }
        puts [format "pin %s: li1 %.3f %.3f %.3f %.3f, access at x %.3f, y %s" $name \
            [expr {$x - 0.085}] $lo [expr {$x + 0.085}] $hi $x [join $ys { }]]
    }
}

# Every later item that overlaps this one must keep a free option.
proc lookahead {items index} {
    set hi [lindex $items $index 3]
    for {set k [expr {$index + 1}]} {$k < [llength $items]} {incr k} {
        set item [lindex $items $k]
        if {[lindex $item 2] > $hi + 0.75} break
        set free 0
        foreach option [item_options $item] {
            if {[option_fits $item $option]} {
                set free 1
                break
            }
        }
        if {!$free} {
            set ::route_stuck [expr {max($::route_stuck, $k)}]
            return 0
        }
    }
    return 1
}

proc route_search {items index} {
    if {$index >= [llength $items]} {return {}}
    if {[incr ::route_budget -1] < 0} {return ""}
    set item [lindex $items $index]
    set net [lindex $item 1]
    set tried 0
    foreach option [item_options $item] {
        if {![option_fits $item $option]} continue
        incr tried
        set mark [llength $::trail]
        apply_option $item $option
        if {[lindex $option 0] eq "met1" && [lindex $item 0] eq "segment"} {
            change ::previous $net [lindex $option 1]
        }
        if {[lookahead $items $index]} {
            set rest [route_search $items [expr {$index + 1}]]
            if {$rest ne "" || $index + 1 >= [llength $items]} {
                return [linsert $rest 0 $option]
            }
        }
        undo $mark
    }
    if {!$tried} {set ::route_stuck [expr {max($::route_stuck, $index)}]}
    return ""
}
