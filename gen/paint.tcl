# Rectangles are {layer x1 y1 x2 y2} in um. Labels are {name layer x1 y1 x2 y2 class use}.

proc rect {layer x1 y1 x2 y2} {
    upvar shapes shapes
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

proc row_range {r width} {
    global dev
    if {$r eq "n"} {
        return [list $dev(nbot) $dev(ntop)]
    }
    return [list [expr {$dev(ptop) - $width}] $dev(ptop)]
}

proc paint_cell {cols xs kinds width routes} {
    global row dev gate li track met1 strip
    set shapes {}
    set h $row(height)

    # RAILS AND WELLS
    rect locali 0 -0.085 $width 0.085
    rect locali 0 [expr {$h - 0.085}] $width [expr {$h + 0.085}]
    rect metal1 0 -$row(rail) $width $row(rail)
    rect metal1 0 [expr {$h - $row(rail)}] $width [expr {$h + $row(rail)}]
    for {set x [expr {$row(site) / 2.0}]} {$x < $width} {set x [expr {$x + $row(site)}]} {
        rect viali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect viali [expr {$x - 0.085}] [expr {$h - 0.085}] [expr {$x + 0.085}] [expr {$h + 0.085}]
    }
    rect nwell -0.19 $row(nwell) [expr {$width + 0.19}] [expr {$h + 0.19}]
    rect pwell 0.145 -0.085 [expr {$width - 0.145}] 1.015

    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $cols $i]
        set x [lindex $xs $i]
        if {[lindex $col 0] eq "c"} {
            set widths {}
            foreach r {n p} index {1 2} {
                set found {}
                foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    set entry [lindex $cols $j $index]
                    if {$j >= 0 && [llength $entry] == 4} {lappend found [lindex $entry 2]}
                }
                # a diffusion end takes the width of its only device
                lappend widths [expr {[llength $found] == 1 ? [lindex $found 0] : 0.42}]
            }
            paint_contact_column $col $x [lindex $kinds $i] $widths
            continue
        }
        if {$i == 0 || $i == $n - 1} continue
        set left [lindex $cols [expr {$i - 1}]]
        set right [lindex $cols [expr {$i + 1}]]
        set xl [lindex $xs [expr {$i - 1}]]
        set xr [lindex $xs [expr {$i + 1}]]

        # DIFFUSION BETWEEN NEIGHBOURS
        foreach r {n p} index {1 2} {
            set entry [lindex $col $index]
            if {$entry eq "|"} continue
            if {![has_diff [lindex $left $index]] || ![has_diff [lindex $right $index]]} continue
            set w [expr {[llength $entry] == 4 ? [lindex $entry 2] : 0.42}]
            lassign [row_range $r $w] y1 y2
            # a wider device reaches past the contact up to the narrower gate
            set x1 $xl
            set x2 $xr
            if {$i >= 2} {
                set other [lindex $cols [expr {$i - 2}] $index]
                if {[llength $other] == 4 && [lindex $other 2] < $w} {
                    set x1 [expr {[lindex $xs [expr {$i - 2}]] + [lindex $other 3] / 2.0 + 0.075}]
                }
            }
            if {$i + 2 < $n} {
                set other [lindex $cols [expr {$i + 2}] $index]
                if {[llength $other] == 4 && [lindex $other 2] < $w} {
                    set x2 [expr {[lindex $xs [expr {$i + 2}]] - [lindex $other 3] / 2.0 - 0.075}]
                }
            }
            rect [expr {$r eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
        }

        # GATE POLY, CHANNELS AND CONTACT
        set rows [gate_rows $col]
        if {[gate_nets $col] eq ""} continue
        set band [band_of $cols $i]
        if {$band eq ""} {
            lassign $gate(pad) pad1 pad2
            lassign $gate(licon) c1 c2
        } else {
            lassign $gate($band) c1 c2
            set pad1 [expr {$c1 - 0.08}]
            set pad2 [expr {$c2 + 0.08}]
        }
        set lmax [gate_lmax $col]
        set half [expr {max($gate(padw), $lmax) / 2.0}]
        set padhalf [expr {$gate(padw) / 2.0}]
        set joined [col_option $col poly]
        set cx $::contactx($i)
        if {$band eq ""} {
            rect poly [expr {$x - $half}] $pad1 [expr {$x + $half}] $pad2
        } elseif {$joined eq ""} {
            rect poly [expr {min($x - $lmax / 2.0, $cx - $padhalf)}] $pad1 [expr {max($x + $lmax / 2.0, $cx + $padhalf)}] $pad2
        }
        foreach {r entry} $rows {
            lassign $entry name net w l
            lassign [row_range $r $w] y1 y2
            set hl [expr {$l / 2.0}]
            if {$r eq "n"} {
                rect poly [expr {$x - $hl}] [expr {$y1 - $dev(endcap)}] [expr {$x + $hl}] $pad1
            } else {
                rect poly [expr {$x - $hl}] $pad2 [expr {$x + $hl}] [expr {$y2 + $dev(endcap)}]
            }
        }
        foreach {r entry} $rows {
            lassign $entry name net w l
            lassign [row_range $r $w] y1 y2
            set hl [expr {$l / 2.0}]
            rect [expr {$r eq "n" ? "nfet" : "pfethvt"}] [expr {$x - $hl}] $y1 [expr {$x + $hl}] $y2
        }
        # a joined gate has no contact of its own, poly runs over the
        # diffusion column between to the contacted one
        if {$joined ne ""} {
            set j [expr {$joined eq "left" ? $i - 2 : $i + 2}]
            set xj [lindex $xs $j]
            if {$band eq ""} {
                set halfj [expr {max($gate(padw), [gate_lmax [lindex $cols $j]]) / 2.0}]
                rect poly [expr {min($x - $half, $xj - $halfj)}] $pad1 [expr {max($x + $half, $xj + $halfj)}] $pad2
            } else {
                set cj $::contactx($j)
                rect poly [expr {min($x - $lmax / 2.0, $cj - $padhalf)}] $pad1 [expr {max($x + $lmax / 2.0, $cj + $padhalf)}] $pad2
            }
            continue
        }
        rect polycont [expr {$cx - 0.085}] $c1 [expr {$cx + 0.085}] $c2
    }

    # LI1 STRIPS AND ROUTES
    foreach key [array names strip] {
        lassign $::px($key) x1 x2
        lassign $strip($key) y1 y2
        rect locali $x1 $y1 $x2 $y2
    }
    foreach fill [notch_fills] {
        rect locali {*}$fill
    }
    lassign $met1(pad) padx pady
    set wire $met1(wire)
    foreach route $routes {
        lassign $route net kind layer level lo hi
        if {$kind ne "segment"} continue
        if {$layer eq "li1"} {
            rect locali [expr {$lo - 0.085}] [expr {$level - 0.085}] [expr {$hi + 0.085}] [expr {$level + 0.085}]
            continue
        }
        set y [lindex $track(y) $level]
        rect metal1 $lo [expr {$y - $wire}] $hi [expr {$y + $wire}]
        foreach x [list $lo $hi] {
            rect metal1 [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    return $shapes
}

# Strips of one net closer than the li1 space are filled between where
# they overlap in height, so that no notch is left. Returns {x1 y1 x2 y2}.
proc notch_fills {} {
    global strip piece px
    set fills {}
    foreach key [lsort -dictionary [array names strip]] {
        lassign $px($key) a1 a2
        lassign $strip($key) ya1 ya2
        foreach other $::close($key) {
            lassign $px($other) b1 b2
            if {[lindex $piece($other) 0] ne [lindex $piece($key) 0] || $b1 <= $a2 + 1e-6} continue
            lassign $strip($other) yb1 yb2
            set y1 [expr {max($ya1, $yb1)}]
            set y2 [expr {min($ya2, $yb2)}]
            if {$y2 > $y1 + 1e-6} {lappend fills [list $a2 $y1 $b1 $y2]}
        }
    }
    return $fills
}

proc paint_contact_column {col x kind widths} {
    global dev li
    upvar shapes shapes
    lassign $col type nn pn
    foreach r {n p} net [list $nn $pn] w $widths {
        if {![has_diff $net]} continue
        lassign [row_range $r $w] y1 y2
        rect [expr {$r eq "n" ? "ndiff" : "pdiff"}] [expr {$x - $dev(encl)}] $y1 [expr {$x + $dev(encl)}] $y2
        if {[string index $net 0] eq "~"} continue
        set licon [expr {$net eq "VGND" ? "gndlicon" : "${r}licon"}]
        lassign $dev($licon) c1 c2
        rect [expr {$r eq "n" ? "ndiffc" : "pdiffc"}] [expr {$x - 0.085}] $c1 [expr {$x + 0.085}] $c2
    }
}

# Li1 rectangle of a cell pin, for its label.
proc pin_rect {cols xs kinds name} {
    global strip piece px
    foreach key [array names strip] {
        if {[lindex $piece($key) 0] ne $name || [info exists ::foot($key)]} continue
        lassign [split $key ,] i
        if {[col_option [lindex $cols $i] pin] ne $name} continue
        lassign $px($key) x1 x2
        lassign $strip($key) y1 y2
        return [list $x1 $y1 $x2 $y2]
    }
    error "no pin $name"
}

# Contact band of a gate column: its own, or that of the gate its poly
# joins.
proc band_of {cols i} {
    set col [lindex $cols $i]
    set band [col_option $col band]
    set joined [col_option $col poly]
    if {$band eq "" && $joined ne ""} {
        set j [expr {$joined eq "left" ? $i - 2 : $i + 2}]
        set band [col_option [lindex $cols $j] band]
    }
    return $band
}
