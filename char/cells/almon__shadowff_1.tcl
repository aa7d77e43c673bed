# Shadow-latch error flop, drive 1. Times in s and loads in F, as in the decks.
# s is the slave node (Q follows it) and sh the shadow latch, which holds the
# inverted D, so a start state with no error has sh opposite to Q. shb, the
# latch's other node, is set with it. e0 is the state after a late rising D
# was flagged, with sh equal to Q and ERR high. w is high while the shadow
# latch is open. Every run starts with CLK low, so every state also sets the
# clock inverters' outputs, the delay element and the window. Without them
# the KLU operating point of some device orders in the extracted netlist
# falls back on gmin stepping, which drops the nodesets and loses s or sh
# (sh at ff_n40C_1v95 after the shadow latch was resized).

set cell {
    flow errflop
    clock CLK
    data D
    output Q
    error ERR
    supplies {VPWR VPB}
    grounds {VGND VNB}
    states {
        q0 {s 0 sh 1 shb 0 xmain_clkn 1 xmain_clkp 0 xdelay_n1 1 xdelay_n2 0 clkd 1 wb 1 w 0}
        q1 {s 1 sh 0 shb 1 xmain_clkn 1 xmain_clkp 0 xdelay_n1 1 xdelay_n2 0 clkd 1 wb 1 w 0}
        e0 {s 0 sh 0 shb 1 xmain_clkn 1 xmain_clkp 0 xdelay_n1 1 xdelay_n2 0 clkd 1 wb 1 w 0}
    }
    setup pushout
    pushout 0.10
    window w
    shadow {sh shb}

    slews {0.01e-9 0.0531329e-9 0.122474e-9 0.282311e-9 0.650743e-9}
    loads {
        Q   {0.0005e-12 0.0034345e-12 0.0090016e-12 0.0235923e-12 0.0618331e-12}
        ERR {0.0005e-12 0.0013104e-12 0.0034345e-12 0.0090016e-12 0.0235923e-12}
    }
    clock_slews {0.01e-9 0.282311e-9 0.650743e-9}
    data_slews {0.01e-9 0.282311e-9 0.650743e-9}
    quick 0.05e-9
    max_transition 0.650743
    leakage_states {
        {CLK 0 D 0 Q 0}
        {CLK 0 D 1 Q 0}
        {CLK 0 D 0 Q 1}
        {CLK 0 D 1 Q 1}
    }
}
