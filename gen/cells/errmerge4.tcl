# Columns of almon__errmerge4_N, left to right: NOR(A, B), NAND(y1, y2) and
# NOR(C, D), so X = A | B | C | D. The notation is that of shadowff.tcl.

proc cell_drives_errmerge4 {} {
    return {1}
}

proc cell_ports_errmerge4 {} {
    return {A input B input C input D input VGND supply VNB supply VPB supply VPWR supply X output}
}

proc cell_errmerge4 {drive} {
    if {$drive ne "1"} {
        error "errmerge4 drive $drive is not described"
    }
    set n15 {0.42 0.15}
    # NOR pull-ups sit off with a low drain in most sleep states, where
    # W 1.0 L 0.25 has the least GIDL. The NAND pull-ups drive X.
    set pnor {1.0 0.25}
    set pnand {1.0 0.15}

    # NOR(A, B)
    # A's pull-up is next to y1, so that A is the fast input.
    set first [list \
        {c VGND y1} \
        [list g [list Xan A {*}$n15] [list Xap A {*}$pnor] pin A] \
        {c y1 ~m1} \
        [list g [list Xbn B {*}$n15] [list Xbp B {*}$pnor] pin B] \
        {c VGND VPWR}]

    # NAND(y1, y2)
    # y1's pull-down is next to X for the same reason.
    set merge [list \
        {g | -} \
        {c X VPWR pin X} \
        [list g [list Xn1 y1 {*}$n15] [list Xp1 y1 {*}$pnand]] \
        {c ~n X} \
        [list g [list Xn2 y2 {*}$n15] [list Xp2 y2 {*}$pnand]] \
        {c VGND VPWR}]

    # NOR(C, D)
    set second [list \
        [list g [list Xdn D {*}$n15] [list Xdp D {*}$pnor] pin D] \
        {c y2 ~m2} \
        [list g [list Xcn C {*}$n15] [list Xcp C {*}$pnor] pin C] \
        {c VGND y2}]

    return [concat $first $merge $second]
}

proc cell_long_errmerge4 {} {
    return {}
}
