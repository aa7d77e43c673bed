# Columns of almon__errmerge4_N, left to right: NOR(A, B), NAND(y1, y2) and
# NOR(C, D), so X = A | B | C | D. The notation is that of shadowff.tcl,
# drawn in the dense style (gen/rules.tcl), with three more options on a
# gate column:
#   band low|high   its contact in the low or high band instead of the middle
#   contact NET     a column without devices holds a contact of NET, for the
#                   gate whose poly joins it
#   strip NET       a joined gate's lane holds a full li1 strip of NET

proc cell_drives_errmerge4 {} {
    return {1}
}

proc cell_ports_errmerge4 {} {
    return {A input B input C input D input VGND supply VNB supply VPB supply VPWR supply X output}
}

proc cell_style_errmerge4 {} {
    return dense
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
    # y1 is a full column at the left edge and comes back from the far n
    # contact on the li1 bar at 0.74, under the input contacts in the high
    # band. A's pull-up is next to y1, so that A is the fast input.
    set first [list \
        {c y1 y1} \
        [list g [list Xan A {*}$n15] [list Xap A {*}$pnor] pin A band high] \
        {c VGND ~m1} \
        [list g [list Xbn B {*}$n15] [list Xbp B {*}$pnor] pin B band high] \
        {c y1 VPWR li pads}]

    # NAND(y1, y2)
    # The n diffusion breaks against y1. The contact of y1's gate sits in
    # the break, joined over the X contact by poly, so that the gate's own
    # lane takes the X pin between the n and p contacts of X. y1's
    # pull-down is next to X.
    set merge [list \
        {g | - contact y1 band low} \
        {c X ~VPWR li pads} \
        [list g [list Xn1 y1 {*}$n15] [list Xp1 y1 {*}$pnand] poly left strip X pin X] \
        {c ~n X li pads} \
        [list g [list Xn2 y2 {*}$n15] [list Xp2 y2 {*}$pnand] band low] \
        {c VGND VPWR}]

    # NOR(C, D)
    # y2 crosses the channel between the input contacts, C's pull-up is
    # next to it.
    set second [list \
        [list g [list Xdn D {*}$n15] [list Xdp D {*}$pnor] pin D band high] \
        {c y2 ~m2} \
        [list g [list Xcn C {*}$n15] [list Xcp C {*}$pnor] pin C band high] \
        {c VGND y2 li pads}]

    return [concat $first $merge $second]
}

proc cell_long_errmerge4 {} {
    return {}
}
