proc is_signal {net} {
    expr {$net ni {- | VGND VPWR} && [string index $net 0] ne "~"}
}

proc has_diff {net} {
    expr {$net ni {- |}}
}

proc gate_rows {col} {
    set rows {}
    foreach r {n p} index {1 2} {
        set entry [lindex $col $index]
        if {[llength $entry] == 4} {lappend rows $r $entry}
    }
    return $rows
}

proc gate_lmax {col} {
    set lmax 0
    foreach {r entry} [gate_rows $col] {
        set lmax [expr {max($lmax, [lindex $entry 3])}]
    }
    return $lmax
}

proc col_option {col key} {
    foreach {k v} [lrange $col 3 end] {
        if {$k eq $key} {return $v}
    }
    return ""
}

# Normalise spacers into gate columns with breaks in both rows.
proc expand_columns {cols} {
    set out {}
    foreach col $cols {
        if {[lindex $col 0] eq "s"} {
            lappend out {g | |}
        } else {
            lappend out $col
        }
    }
    return $out
}

# PIN NETS OF EACH NET
# Collect how every signal net is touched, to choose the li1 extent of
# each diffusion column.
proc net_uses {cols} {
    array set uses {}
    foreach col $cols {
        if {[lindex $col 0] eq "g"} {
            foreach {r entry} [gate_rows $col] {
                lappend uses([lindex $entry 1]) gate
            }
        } else {
            lassign $col kind nn pn
            if {[is_signal $nn] && $nn eq $pn} {
                lappend uses($nn) full
            } else {
                if {[is_signal $nn]} {lappend uses($nn) n}
                if {[is_signal $pn]} {lappend uses($pn) p}
            }
        }
    }
    return [array get uses]
}

proc li_kind {col uses_list} {
    array set uses $uses_list
    lassign $col kind nn pn
    set forced [col_option $col li]
    if {$forced ne ""} {return $forced}
    set ns [is_signal $nn]
    set ps [is_signal $pn]
    if {$ns && $ps} {
        if {$nn eq $pn} {return full}
        return pads
    }
    if {$ns} {
        if {$pn eq "VPWR"} {
            if {[lsort -unique $uses($nn)] eq "n"} {return pads}
            return talln
        }
        return full
    }
    if {$ps} {
        if {$nn eq "VGND"} {
            if {[lsort -unique $uses($pn)] eq "p"} {return pads}
            return tallp
        }
        return full
    }
    return pads
}

# Columns with an li1 strip that met1 may land on.
proc has_strip {col} {
    if {[lindex $col 0] eq "g"} {
        return [expr {([gate_nets $col] ne "" && [col_option $col poly] eq "") || [col_option $col strip] ne ""}]
    }
    expr {[is_signal [lindex $col 1]] || [is_signal [lindex $col 2]]}
}

proc snap5 {x} {
    expr {ceil($x / 0.005 - 1e-6) * 0.005}
}

# PLACEMENT
# Columns are packed left to right against the spacing rules of their
# neighbours. Pin columns are pushed onto the li1 track grid. In the dense
# style (rule(lanes)) every column's li1 is kept 0.17 um from the li1
# placed before it instead: gate contacts slide off their gates and pin
# strips move to the grid, see place_gate.
proc place_columns {cols} {
    global row dev gate rule
    array unset ::contactx
    array unset ::lanex
    set uses [net_uses $cols]
    set xs {}
    set kinds {}
    set placed {}
    set right {}
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $cols $i]
        set type [lindex $col 0]
        set kind [expr {$type eq "c" ? [li_kind $col $uses] : "gate"}]
        if {$i == 0} {
            set x $row(edge)
        } else {
            set x 0
            # adjacent column
            set prev [lindex $cols [expr {$i - 1}]]
            set xp [lindex $xs end]
            if {$type eq "g"} {
                set cc $prev
                set gc $col
                set ckind [lindex $kinds end]
            } else {
                set cc $col
                set gc $prev
                set ckind $kind
            }
            set d 0
            foreach {r entry} [gate_rows $gc] {
                set net [lindex $cc [expr {$r eq "n" ? 1 : 2}]]
                if {[has_diff $net] && [string index $net 0] ne "~"} {
                    set d [expr {max($d, [lindex $entry 3] / 2.0 + $rule(contgate))}]
                }
            }
            if {!$rule(lanes)} {
                if {[gate_rows $gc] ne "" && $ckind in {full talln tallp split}} {
                    set d [expr {max($d, $rule(lipitch))}]
                }
                # a pad beside a pin would block the router's via on it
                if {([col_option $prev pin] ne "" && [has_strip $col]) || ([col_option $col pin] ne "" && [has_strip $prev])} {
                    set d [expr {max($d, $rule(pinclear))}]
                }
            }
            set x [expr {$xp + $d}]
            # gate to previous gate, across one diffusion column
            if {$type eq "g" && [gate_rows $col] ne "" && $i >= 2 && !$rule(lanes)} {
                for {set j [expr {$i - 2}]} {$j >= 0} {incr j -2} {
                    if {[gate_rows [lindex $cols $j]] ne ""} break
                }
                if {$j >= 0} {
                    set x [step_room $cols $xs $j $col $x]
                    set wa [expr {max($gate(padw), [gate_lmax [lindex $cols $j]])}]
                    set wb [expr {max($gate(padw), [gate_lmax $col])}]
                    set x [expr {max($x, [lindex $xs $j] + ($wa + $wb) / 2.0 + $rule(polyspace))}]
                }
            }
            # diffusion breaks across a gate column
            if {$type eq "c" && $i >= 2} {
                set cprev [lindex $cols [expr {$i - 2}]]
                foreach r {n p} index {1 2} {
                    if {[lindex $prev $index] eq "|" && [has_diff [lindex $cprev $index]] && [has_diff [lindex $col $index]]} {
                        set x [expr {max($x, [lindex $xs end-1] + $dev(break))}]
                    }
                }
                set x [expr {max($x, [lindex $xs end-1] + $rule(lipitch))}]
            }
        }
        set pin [col_option $col pin]
        set x [snap5 $x]
        if {$rule(lanes) && $type eq "g"} {
            lassign [place_gate $cols $xs $i $x $placed $right] x cx sx pieces edge
            lappend right $edge
            set placed [concat $placed $pieces]
        } else {
            if {$rule(lanes) && $type eq "c"} {
                set x [snap5 [expr {$x + [lane_shift [contact_li $col $kind $x] $placed]}]]
            }
            if {$pin ne ""} {
                set k [expr {ceil(($x - $row(site) / 2.0) / $row(site) - 1e-6)}]
                set x [expr {$row(site) / 2.0 + $k * $row(site)}]
            }
            set cx $x
            set sx $x
            if {$rule(lanes)} {
                set placed [concat $placed [contact_li $col $kind $x]]
            }
            lappend right ""
        }
        set ::contactx($i) $cx
        set ::lanex($i) $sx
        lappend xs $x
        lappend kinds $kind
    }
    set reach [expr {[lindex $xs end] + $row(edge)}]
    if {$rule(lanes)} {
        foreach piece $placed {
            lassign $piece x1 x2
            if {$x1 < $rule(liedge) - 1e-6} {
                error "li1 at [format %.3f $x1] is closer than $rule(liedge) to the cell edge"
            }
            set reach [expr {max($reach, $x2 + $rule(liedge))}]
        }
        foreach edge $right {
            if {$edge ne ""} {set reach [expr {max($reach, $edge + $rule(polyedge))}]}
        }
    }
    set width [expr {ceil($reach / $row(site) - 1e-6) * $row(site)}]
    return [list $xs $kinds $width]
}

# Width steps between gate j and gate col need room for the source/drain
# extension.
proc step_room {cols xs j col x} {
    foreach index {1 2} {
        set ea [lindex $cols $j $index]
        set eb [lindex $col $index]
        if {[llength $ea] == 4 && [llength $eb] == 4 && [lindex $ea 2] != [lindex $eb 2]} {
            set x [expr {max($x, [lindex $xs $j] + ([lindex $ea 3] + [lindex $eb 3]) / 2.0 + 0.325)}]
        }
    }
    return $x
}

# LI1 LANES
# Pieces are {x1 x2 y1 y2 net}. A column crossing the channel keeps its
# whole height for the router.
proc contact_li {col kind x} {
    global li
    set out {}
    foreach p [column_pieces $col $x] {
        lassign $p net y1 y2 grows xc half
        if {[is_signal $net] && $kind in {full talln tallp}} {
            set y1 [lindex $li(npad) 0]
            set y2 [lindex $li(ppad) 1]
        }
        lappend out [list [expr {$xc - $half}] [expr {$xc + $half}] $y1 $y2 $net]
    }
    return $out
}

# How far pieces must move right to keep 0.17 um from the placed li1 of
# other nets that they overlap in height or come within 0.17 um of.
proc lane_shift {pieces placed} {
    set shift 0
    foreach p $pieces {
        lassign $p x1 x2 y1 y2 net
        foreach q $placed {
            lassign $q a1 a2 b1 b2 other
            if {$other eq $net || $y1 >= $b2 + 0.17 - 1e-6 || $b1 >= $y2 + 0.17 - 1e-6} continue
            set shift [expr {max($shift, $a2 + 0.17 - $x1)}]
        }
    }
    return $shift
}

# GATES IN THE DENSE STYLE
# The gate keeps 0.21 um of poly space from the previous gate's poly,
# pad included. Its contact (at cx) starts on the gate and slides right
# until its pad clears that poly and its li1 the placed li1. A pin strip
# (at sx) takes the first grid x at or right of the contact's left edge
# where strip and foot are clear. A gate column without devices holds
# only a contact, for the gate whose poly joins it. Returns x, cx, sx,
# the column's li1 and its right poly edge.
proc place_gate {cols xs i x placed right} {
    global gate li rule row
    set col [lindex $cols $i]
    set lmax [gate_lmax $col]
    set band [col_option $col band]
    set joined [col_option $col poly]
    set lane [col_option $col strip]
    set own [expr {$joined eq "" && [gate_nets $col] ne ""}]
    set partner [expr {$joined eq "left" ? $i - 2 : -1}]

    # previous poly
    set edge ""
    for {set j [expr {$i - 2}]} {$j >= 0} {incr j -2} {
        if {[gate_nets [lindex $cols $j]] ne ""} break
    }
    if {$j >= 0 && $j != $partner && [col_option [lindex $cols $j] poly] ne "right" && [lindex $right $j] ne ""} {
        set edge [lindex $right $j]
        if {[gate_rows $col] ne ""} {
            set x [step_room $cols $xs $j $col $x]
        }
        set half [expr {$own && $band eq "" ? max($gate(padw), $lmax) / 2.0 : $lmax / 2.0}]
        set x [expr {max($x, $edge + $rule(polyspace) + $half)}]
    }
    set x [snap5 $x]

    # contact
    set cx $x
    set net [expr {$lane ne "" ? $lane : [lsort -unique [gate_nets $col]]}]
    set range [expr {$band eq "" ? $gate(pad) : $li($band)}]
    if {$own} {
        if {$band ne "" && $edge ne ""} {
            set cx [expr {max($cx, $edge + $rule(polyspace) + $gate(padw) / 2.0)}]
        }
        set shift [lane_shift [list [list [expr {$cx - 0.085}] [expr {$cx + 0.085}] {*}$range $net]] $placed]
        set cx [snap5 [expr {$cx + $shift}]]
        if {$band eq "" || [gate_rows $col] eq ""} {set x $cx}
    }

    # lane
    set sx $cx
    set tries 0
    while 1 {
        if {[col_option $col pin] ne ""} {
            set k [expr {ceil(($cx - 0.085 - $row(site) / 2.0) / $row(site) - 1e-6) + $tries}]
            set sx [expr {$row(site) / 2.0 + $k * $row(site)}]
        }
        set pieces {}
        if {$lane ne ""} {
            lappend pieces [list [expr {$sx - 0.085}] [expr {$sx + 0.085}] {*}$li(full) $net]
        } elseif {$own} {
            lappend pieces [list [expr {min($cx, $sx) - 0.085}] [expr {max($cx, $sx) + 0.085}] {*}$range $net]
        }
        if {[lane_shift $pieces $placed] <= 1e-6} break
        if {[col_option $col pin] eq "" || [incr tries] > 2} {
            error "gate column at [format %.3f $x] finds no li1 lane clear of its neighbours"
        }
    }

    # right poly edge
    if {$own && $band eq ""} {
        set end [expr {$x + max($gate(padw), $lmax) / 2.0}]
    } elseif {$own} {
        set end [expr {max($x + $lmax / 2.0, $cx + $gate(padw) / 2.0)}]
    } elseif {[gate_rows $col] ne ""} {
        set end [expr {$x + $lmax / 2.0}]
    } else {
        set end ""
    }
    return [list $x $cx $sx $pieces $end]
}
