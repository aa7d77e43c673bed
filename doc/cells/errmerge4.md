# almon__errmerge4: error merge gate

The merge gate combines four ERR outputs into one, X = A | B | C | D. It is built as two stages, y1 = NOR(A, B) and y2 = NOR(C, D) followed by X = NAND(y1, y2), so that no pull-up stack is deeper than two. Every pull-up is a pfet_01v8_hvt and every pull-down an nfet_01v8, as in the kit's hd cells.

At drive 1 the cell has 12 transistors in 13 sites (5.98 um by 2.72 um, 16.266 um2), 2.17 times sky130_fd_sc_hd__or4_1. The area goal of 1.5 times or4_1 (9 sites) is missed, see Layout below.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| A, B, C, D | input | ERR outputs to merge; A is the fastest input |
| X | output | merged error, high when any input is high |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | bias | n-well and p-substrate, tied by the taps |

The SPICE port order is A B C D VGND VNB VPB VPWR X, as in or4_1.

## Circuit

The schematic (design/ALMON_SKY130A/almon__errmerge4_1.sch) is flat.

| Stage | Devices | Function |
|---|---|---|
| NOR(A, B) | Map, Mbp in series, Man, Mbn in parallel | y1; A's pull-up is next to y1 |
| NOR(C, D) | Mcp, Mdp in series, Mcn, Mdn in parallel | y2; C's pull-up is next to y2 |
| NAND(y1, y2) | Mp1, Mp2 in parallel, Mn1, Mn2 in series | X; y1's pull-down is next to X |

A is the input that the specification compares with or4_1, so its devices sit next to the stage outputs. When A falls, the node between the NOR pull-ups is already at VPWR through B's device, and when y1 rises, the node between the NAND pull-downs is already at VGND through y2's device.

## Sizes

W and L are in um.

| Devices | nfet W/L | pfet W/L |
|---|---|---|
| NOR stages | 0.42/0.15 | 1.0/0.25 |
| NAND stage | 0.42/0.15 | 1.0/0.15 |

The sizes follow the leakage notes of the shadow-latch flop (its design note, Sizes).

- In most input states one NOR pull-up is off with a low drain, where GIDL dominates. W 1.0 at L 0.25 leaks least there, and the series stack of two such devices still pulls y1 up faster than or4_1's four-high stack pulls its inner node, so A to X fall is 0.57 to 0.60 times or4_1's.
- The NAND pull-ups drive X up and set the rising A to X delay, like or4_1's W 1.0 output pull-up. They are off with a low drain only when all inputs are low.
- Every nfet is W 0.42, which leaks least at ss_100C_1v60.

The sizes were chosen in a sizing run on the generator's netlist with estimated diffusion areas against the extracted or4_1 (50 ps slew, 10 fF), which is not kept in the project. With every device at the minimum size, the leakage ratio was 1.91 at tt and 1.97 at ff, and the rising A to X ratio 1.69 at tt. The NOR pull-ups at W 1.0, L 0.25 and the NAND pull-ups at W 1.0, L 0.15 gave 0.19 and 0.24, and 1.00.

The price of the long NOR pull-ups is input capacitance, 2.4 to 3.1 fF per pin over the three corners against 1.4 to 1.7 fF for or4_1 at tt, which each flop's ERR driver sees.

## Layout

The generator (gen/cells/errmerge4.tcl) places the columns NOR(A, B), NAND(y1, y2) and NOR(C, D), left to right. The NAND's n-row ends in X while the NOR next to it starts at VGND, so the n diffusion is broken once.

The cell is 13 sites wide because of three rules of the column generator.

- Each input pin is the li1 strip of its gate, on the li1 track grid (0.46 um pitch). Neighbouring gate contacts are 0.27 um poly pads in one band and need 0.48 um, so two input gates are 0.92 um apart.
- An internal net whose contacts lie in both diffusion rows (y1, y2, X) needs a full-height li1 column, which must stay 0.34 um from the gates beside it.
- The break costs 0.52 um from contact to contact.

In a script outside the project, every order of the three stages up to mirroring, with each stage in both orientations and both directions (192 arrangements), was placed and routed by the generator's own procedures, and none was narrower than 13 sites. A rough trial in a copy of the placer that let neighbouring gates with contacts at two heights sit 0.42 um apart gave 12 sites. Reaching 9 sites needs a denser style, with staggered poly contacts and li1 jogs between columns, as in the kit's gates. The goal row stays in signoff/pending with the measured ratio.

`signoff run` passes drc, abutment, lvs, lef and original for the cell.

## Characterisation

The characteriser's combinational flow (char/comb.tcl, cell data in char/cells/almon__errmerge4_1.tcl) runs on the netlist of `signoff extract`. The grid is five of or4_1's seven slews and loads, with the kit's thresholds and ramp driver.

- Each input is pulsed in every side state in which it moves X. For OR that is the other three inputs low, and where there are several the slowest is stated. The pulse gives the rise and fall arcs and their energies. A run whose output has not settled within 2% of the rail before the next edge is repeated with twice the half period. At every corner all 20 runs at the largest load (63.6 fF) were repeated once, and three or four at the next load.
- Pin capacitance is charge over swing at the quick slew with X switching.
- Leakage is the power of every source at each of the 16 input states, with gmin 1e-15.
- ngspice reads the models with ngbehavior=hsa, as the kit's spinit and the sign-off do. Without it the leakage of !A&B&C&D at ff_n40C_1v95 came out at 0.059 pW against the sign-off's 0.125 pW.

`make lib` used 12.5, 10.3 and 13.1 s of CPU for tt, ss and ff (128, 127 and 128 runs), well inside the budget of 120 s. The Verilog model takes its specify delays from the tt Liberty at the second slew and load.

The table gives the first entries of the Liberty tables (10 ps slew, 0.5 fF) and the mean leakage over the 16 states.

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A to X rise / fall | 84 / 246 ps | 137 / 419 ps | 61 / 158 ps |
| C to X rise / fall | 84 / 227 ps | 134 / 389 ps | 61 / 147 ps |
| leakage, mean of 16 states | 0.47 pW | 10.44 pW | 1.31 pW |
| A / B capacitance | 3.0 / 2.5 fF | 3.0 / 2.4 fF | 3.1 / 2.6 fF |

tests/char/test_second_gate_delay.sh and test_second_gate_leakage.sh compare the tt Liberty with a deck of their own: A to X at the second slew and third load agrees within 0.1% for both edges, and the mean leakage and that of all inputs low within 0.2%.

## Against or4_1

compare_errmerge4_1 (benches/compare_errmerge4_1.spice) runs under `signoff run` on the extracted netlists of both cells, with a 50 ps slew on A, B, C and D low and 10 fF on X. delay_ratio is the worse of the rising and falling A to X ratios, and leakage_ratio is the ratio of the mean supply leakage over the 16 input states.

| Corner | A to X rise, cell / or4_1 | A to X fall, cell / or4_1 | delay_ratio | leakage, pW (cell / or4_1) | leakage_ratio |
|---|---|---|---|---|---|
| tt_025C_1v80 | 173 / 162 ps | 369 / 617 ps | 1.07 | 0.47 / 2.47 | 0.19 |
| ss_100C_1v60 | 257 / 239 ps | 623 / 1086 ps | 1.07 | 10.44 / 9.49 | 1.10 |
| ff_n40C_1v95 | 139 / 130 ps | 245 / 406 ps | 1.07 | 1.31 / 5.36 | 0.24 |

Both rows of the specification are met at every corner (at most 1.25 and 1.5). The rising edge sets delay_ratio. The falling edge is faster than or4_1's because y1 rises through two pull-ups where or4_1's inner node rises through four. At ss_100C_1v60 the two cells leak about the same, and the gate's leakage there has not been broken down by device.
