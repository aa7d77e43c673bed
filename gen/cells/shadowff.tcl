# Columns of almon__shadowff_N, left to right.
#   c NET_N NET_P      diffusion column: a net gets a contact, ~net is diffusion
#                      without a contact, - is no diffusion
#   g N P              gate column, each row {name gate w l}, - for no gate
#                      (diffusion runs through), | for a diffusion break
# Device terminals come from the columns on either side of a gate. Options
# follow a column: pin NAME makes its li1 the cell pin, and poly left or
# poly right on a gate joins it in poly to the contacted gate of the same
# net two columns away, without a contact of its own. li pads on a contact
# column places it at the pad spacing from its gates, which is only safe
# beside gates without li1.

proc cell_drives_shadowff {} {
    return {1}
}

proc cell_ports_shadowff {} {
    return {CLK input D input VGND supply VNB supply VPB supply VPWR supply Q output ERR output}
}

proc cell_shadowff {drive} {
    if {$drive ne "1"} {
        error "shadowff drive $drive is not described"
    }
    set n15 {0.42 0.15}
    set n18 {0.42 0.18}

    # CLOCK BUFFERS AND DELAY ELEMENT
    set clock [list \
        {c clkn clkn} \
        [list g [list Xc1n CLK {*}$n15] [list Xc1p CLK 0.64 0.15] pin CLK] \
        {c VGND VPWR} \
        [list g [list Xd1n0 CLK {*}$n18] [list Xd1p CLK 1.0 0.25]] \
        {c d1 d1} \
        {s} \
        {c wb VPWR} \
        [list g [list Xwn1 CLK {*}$n15] [list Xwp1 CLK 1.0 0.25]] \
        {c ~wx wb} \
        [list g [list Xwn2 d3 {*}$n15] [list Xwp2 d3 1.0 0.25]] \
        {c VGND VPWR} \
        [list g [list Xc2n clkn {*}$n15] [list Xc2p clkn 0.64 0.15]] \
        {c clkp clkp} \
        {s} \
        {c d3 d3} \
        [list g [list Xd3n0 d2 {*}$n18] [list Xd3p d2 1.0 0.25]] \
        {c VGND VPWR} \
        [list g [list Xd2n0 d1 {*}$n18] [list Xd2p d1 0.5 0.92]] \
        {c d2 d2} \
        {s}]

    # MAIN FLOP
    # The slave inverter comes before the Q inverter, so that s and sb stay
    # off the Q pin. The Q column is spaced as pads, because the gate to its
    # right is joined in poly and has no li1 of its own. The shadow latch
    # takes the VGND column after that gate.
    set main [list \
        {c VGND VPWR} \
        [list g [list Xdn1 D {*}$n15] [list Xdp1 D 1.0 0.2] pin D] \
        {c dn dn} \
        [list g [list Xdn0 D {*}$n15] [list Xdp0 D 1.0 0.2] poly left] \
        {c VGND VPWR} \
        [list g | [list Xk1p1 mb 0.42 0.15]] \
        {c dn ~k1p} \
        [list g [list Xt1n clkn {*}$n15] [list Xk1p2 clkn 0.42 0.15]] \
        {c m m} \
        [list g [list Xk1n2 clkp {*}$n15] [list Xt1p clkp 0.42 0.15]] \
        {c ~k1n dn} \
        [list g [list Xk1n1 mb {*}$n15] |] \
        {c VGND VPWR} \
        [list g [list Xmn m {*}$n15] [list Xmp m 0.75 0.15]] \
        {c mb mb} \
        {g - |} \
        {c ~mb VPWR} \
        [list g - [list Xk2p1 sb 0.42 0.15]] \
        {c ~mb ~k2p} \
        [list g [list Xt2n clkp {*}$n15] [list Xk2p2 clkp 0.42 0.15]] \
        {c s s} \
        [list g [list Xk2n2 clkn {*}$n15] [list Xt2p clkn 0.42 0.15]] \
        {c ~k2n mb} \
        [list g [list Xk2n1 sb {*}$n15] |] \
        {c VGND VPWR} \
        [list g [list Xsn s {*}$n15] [list Xsp s 1.0 0.15]] \
        {c sb sb} \
        {s} \
        {c VGND VPWR} \
        [list g [list Xqn0 sb {*}$n15] [list Xqp sb 1.0 0.15]] \
        {c Q Q pin Q li pads} \
        [list g [list Xqn1 sb {*}$n15] | poly left]]

    # WINDOW INVERTER AND SHADOW LATCH
    # The latch is written by a clocked inverter from dn in two fingers, whose
    # gates take no charge back from the latch, so a slow D cannot be pushed
    # towards the level the latch held before the window opened. The w
    # inverter comes last, next to the comparator that reads w.
    set shadow [list \
        {c VGND sh} \
        [list g [list Xhn shb {*}$n15] [list Xhp shb 1.0 0.2]] \
        {c sh VPWR} \
        [list g | [list Xi2pa wb 1.0 0.15]] \
        {c shb ~iap} \
        [list g [list Xi1na dn {*}$n15] [list Xi1pa dn 1.0 0.15]] \
        {c ~ian shb} \
        [list g [list Xi2na w {*}$n15] [list Xk3p2 w 0.42 0.15]] \
        {c VGND ~k3p} \
        [list g [list Xk3n1 sh {*}$n18] [list Xk3p1 sh 0.42 0.15]] \
        {c ~k3n VPWR} \
        [list g [list Xk3n2 wb {*}$n18] [list Xi2pb wb 1.0 0.15]] \
        {c shb ~ibp} \
        [list g [list Xi1nb dn {*}$n15] [list Xi1pb dn 1.0 0.15]] \
        {c ~ibn shb} \
        [list g [list Xi2nb w {*}$n15] |] \
        {c VGND w} \
        [list g [list Xw2n wb {*}$n18] [list Xw2p wb 1.0 0.18]] \
        {c w VPWR} \
        {s}]

    # COMPARATOR AND ERR DRIVER
    # The mux passes Q when shb is high and qb otherwise, so its output is low
    # on a mismatch. The NOR holds ERR low while the window is open. Xna and Xpb
    # share the middle mux column, so mux lies under qb in the contact to its right.
    set compare [list \
        {c Q Q} \
        [list g - [list Xpa sh 1.0 0.25]] \
        {c ~Q mux} \
        [list g [list Xna shb {*}$n15] [list Xpb shb 1.0 0.25]] \
        {c mux qb} \
        [list g [list Xnb sh {*}$n15] -] \
        {c qb ~qb} \
        [list g [list Xqbn Q {*}$n18] [list Xqbp Q 0.42 0.15]] \
        {c VGND VPWR} \
        [list g [list Xnw w {*}$n18] [list Xpw w 0.42 0.15]] \
        {c ERR ~pm} \
        [list g [list Xnx mux {*}$n18] [list Xpx mux 1.0 0.25]] \
        {c VGND ERR pin ERR} \
        {s}]

    return [concat $clock $main $shadow $compare]
}
