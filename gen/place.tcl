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
        return [expr {[gate_rows $col] ne "" && [col_option $col poly] eq ""}]
    }
    expr {[is_signal [lindex $col 1]] || [is_signal [lindex $col 2]]}
}

proc snap5 {x} {
    expr {ceil($x / 0.005 - 1e-6) * 0.005}
}

# PLACEMENT
# Columns are packed left to right against the spacing rules of their
# neighbours. Pin columns are pushed onto the li1 track grid.
proc place_columns {cols} {
    global row dev gate rule
    set uses [net_uses $cols]
    set xs {}
    set kinds {}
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
            if {[gate_rows $gc] ne "" && $ckind in {full talln tallp split}} {
                set d [expr {max($d, $rule(lipitch))}]
            }
            # a pad beside a pin would block the router's via on it
            if {([col_option $prev pin] ne "" && [has_strip $col]) || ([col_option $col pin] ne "" && [has_strip $prev])} {
                set d [expr {max($d, $rule(pinclear))}]
            }
            set x [expr {$xp + $d}]
            # gate to previous gate, across one diffusion column
            if {$type eq "g" && [gate_rows $col] ne "" && $i >= 2} {
                for {set j [expr {$i - 2}]} {$j >= 0} {incr j -2} {
                    if {[gate_rows [lindex $cols $j]] ne ""} break
                }
                if {$j >= 0} {
                    # width steps need room for the source/drain extension
                    foreach index {1 2} {
                        set ea [lindex $cols $j $index]
                        set eb [lindex $col $index]
                        if {[llength $ea] == 4 && [llength $eb] == 4 && [lindex $ea 2] != [lindex $eb 2]} {
                            set x [expr {max($x, [lindex $xs $j] + ([lindex $ea 3] + [lindex $eb 3]) / 2.0 + 0.325)}]
                        }
                    }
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
        if {$pin ne ""} {
            set k [expr {ceil(($x - $row(site) / 2.0) / $row(site) - 1e-6)}]
            set x [expr {$row(site) / 2.0 + $k * $row(site)}]
        }
        lappend xs $x
        lappend kinds $kind
    }
    set width [expr {ceil(([lindex $xs end] + $row(edge)) / $row(site) - 1e-6) * $row(site)}]
    return [list $xs $kinds $width]
}
