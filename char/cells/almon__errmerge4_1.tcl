# Error merge gate, drive 1. Times in s and loads in F, as in the decks.
# The grid is five of the seven points of sky130_fd_sc_hd__or4_1's tables.

set cell {
    flow comb
    inputs {A B C D}
    output X
    function "(A|B|C|D)"
    supplies {VPWR VPB}
    grounds {VGND VNB}

    slews {0.01e-9 0.0531329e-9 0.122474e-9 0.282311e-9 0.650743e-9}
    loads {0.0005e-12 0.0034729e-12 0.0091529e-12 0.0241225e-12 0.0635748e-12}
    quick 0.05e-9
    max_transition 0.650743
}
