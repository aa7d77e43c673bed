# almon__errmerge4: error merge gate

The merge gate combines four ERR outputs into one, X = A | B | C | D. It is built as two stages, y1 = NOR(A, B) and y2 = NOR(C, D) followed by X = NAND(y1, y2), so that no pull-up stack is deeper than two. Every pull-up is a pfet_01v8_hvt and every pull-down an nfet_01v8, as in the kit's hd cells.

At drive 1 the cell has 12 transistors in 9 sites (4.14 um by 2.72 um, 11.261 um2), 1.50 times sky130_fd_sc_hd__or4_1, which is the area goal.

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

- In most input states one NOR pull-up is off with a low drain, where GIDL dominates. W 1.0 at L 0.25 leaks least there, and the series stack of two such devices still pulls y1 up faster than or4_1's four-high stack pulls its inner node, so A to X fall is 0.49 to 0.52 times or4_1's.
- The NAND pull-ups drive X up and set the rising A to X delay, like or4_1's W 1.0 output pull-up. They are off with a low drain only when all inputs are low.
- Every nfet is W 0.42, which leaks least at ss_100C_1v60.

The sizes were chosen in a sizing run on the generator's netlist with estimated diffusion areas against the extracted or4_1 (50 ps slew, 10 fF), which is not kept in the project. With every device at the minimum size, the leakage ratio was 1.91 at tt and 1.97 at ff, and the rising A to X ratio 1.69 at tt. The NOR pull-ups at W 1.0, L 0.25 and the NAND pull-ups at W 1.0, L 0.15 gave 0.19 and 0.24, and 1.00.

The price of the long NOR pull-ups is input capacitance, 2.5 to 2.9 fF per pin over the three corners against 1.4 to 1.7 fF for or4_1 at tt, which each flop's ERR driver sees.

## Layout

The generator (gen/cells/errmerge4.tcl) draws the cell in its dense style (gen/rules.tcl). It places the columns NOR(A, B), NAND(y1, y2) and NOR(C, D), left to right, and routes every net on li1. The cell has no met1 besides the rails.

| x (um) | n row | p row | li1 |
|---|---|---|---|
| 0.26 | y1 | y1 | full column |
| 0.525 | gate A | gate A | contact at 0.60, high band, pin strip at 0.69 |
| 0.74 | VGND | - | |
| 1.07 | gate B | gate B | contact at 1.08, high band, pin strip at 1.15 |
| 1.335 | y1 | VPWR | |
| 1.56 | break | - | contact of y1's NAND gate, low band |
| 1.90 | X | - | |
| 2.115 | gate y1 | gate y1 | poly to 1.56, X pin strip at 2.07 |
| 2.33 | - | X | |
| 2.545 | gate y2 | gate y2 | contact on the gate, low band |
| 2.76 | VGND | VPWR | |
| 3.025 | gate D | gate D | contact on the gate, high band, pin strip at 2.99 |
| 3.365 | y2 | - | crosses the channel |
| 3.58 | gate C | gate C | contact at 3.705, high band, pin strip at 3.91 |
| 3.845 | VGND | y2 | |

A dash is diffusion without a contact. We put y1 at both ends of NOR(A, B)'s n row, so that y1 is a full column at the cell edge. Its far n contact comes back on an li1 bar at y = 0.74 um, which passes over the VGND pads and under the input contacts and goes on to the contact of y1's NAND gate. The n diffusion breaks once, against y1, and the p row runs through. The contact of y1's NAND gate sits in the break and reaches its gate in poly over the X contact, so that the gate's own lane is free for the X pin. That strip meets X's n contact and, on a bar at 1.53 um, its p contact. In NOR(C, D), y2 crosses the channel between the D and C contacts, reaches its p contact at the right edge on a bar at 1.87 um and its NAND gate on the bar at 0.74 um.

The dense style differs from the flop's in four ways.

- Gate contacts sit in one of two bands. Low contacts (licon 0.845 to 1.015 um) sit on the 0.74 bar, 0.19 um over the n diffusion. High contacts (licon 1.08 to 1.25 um) keep 0.235 um under the p diffusion, as licon.9 with the psdm enclosure asks, and clear the bar by 0.17 um. NPC covers the high band over the whole cell, as in the kit's cells, because the abutment check found C's NPC 0.25 um from the edge against a neighbour's band.
- VGND pads on the n side end at 0.465 um and are 0.33 um wide, so that the 0.74 bar passes over them.
- A gate contact slides right off its gate until its pad keeps 0.21 um from the previous poly and its li1 0.17 um from the li1 placed before it. C's contact moves 0.125 um to clear the y2 crossing.
- A pin strip takes the first li1 grid x at or right of its contact's left edge, joined to the contact by a foot in the contact's band.

With these, A and B are 0.545 um apart and D and C 0.555 um, and 0.035 um of the ninth site is left over.

| Pin | li1 x1, y1, x2, y2 (um) | Access points, x; y (um) |
|---|---|---|
| A | 0.605, 0.995, 0.775, 2.455 | 0.69; 1.19, 1.53, 1.87, 2.21 |
| B | 1.065, 0.995, 1.235, 1.955 | 1.15; 1.19, 1.53, 1.87 |
| C | 3.825, 0.635, 3.995, 1.615 | 3.91; 0.85, 1.19, 1.53 |
| D | 2.905, 0.995, 3.075, 1.955 | 2.99; 1.19, 1.53, 1.87 |
| X | 1.985, 0.265, 2.155, 2.455 | 2.07; all six tracks |

The column style of the flop, with every gate contact in one band and every pin on its gate, gave 13 sites for this gate.

`signoff run` passes drc, abutment, lvs, pex, lef and original for the cell.

## Characterisation

The characteriser's combinational flow (char/comb.tcl, cell data in char/cells/almon__errmerge4_1.tcl) runs on the netlist of `signoff extract`. The grid is five of or4_1's seven slews and loads, with the kit's thresholds and ramp driver.

- Each input is pulsed in every side state in which it moves X. For OR that is the other three inputs low, and where there are several the slowest is stated. The pulse gives the rise and fall arcs and their energies. A run whose output has not settled within 2% of the rail before the next edge is repeated with twice the half period. For the 100 grid points the delay step ran 124, 120 and 124 transients at tt, ss and ff.
- Pin capacitance is charge over swing at the quick slew with X switching.
- Leakage is the power of every source at each of the 16 input states, with gmin 1e-15.
- ngspice reads the models with ngbehavior=hsa, as the kit's spinit and the sign-off do. Without it the leakage of !A&B&C&D at ff_n40C_1v95 came out at 0.059 pW against the sign-off's 0.125 pW.

`make lib` used 13.4, 10.2 and 12.1 s of CPU for tt, ss and ff (128, 124 and 128 runs), well inside the budget of 120 s. The Verilog model takes its specify delays from the tt Liberty at the second slew and load.

The table gives the first entries of the Liberty tables (10 ps slew, 0.5 fF) and the mean leakage over the 16 states.

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A to X rise / fall | 65 / 193 ps | 106 / 327 ps | 47 / 124 ps |
| C to X rise / fall | 68 / 185 ps | 109 / 314 ps | 51 / 120 ps |
| leakage, mean of 16 states | 0.47 pW | 8.10 pW | 1.31 pW |
| A / B capacitance | 2.8 / 2.5 fF | 2.7 / 2.5 fF | 2.9 / 2.6 fF |

tests/char/test_second_gate_delay.sh and test_second_gate_leakage.sh compare the tt Liberty with a deck of their own: A to X at the second slew and third load agrees within 0.2% for both edges (0.16% rising), and the mean leakage and that of all inputs low within 0.1%.

## Against or4_1

compare_errmerge4_1 (benches/compare_errmerge4_1.spice) runs under `signoff run` on the extracted netlists of both cells, with a 50 ps slew on A, B, C and D low and 10 fF on X. delay_ratio is the worse of the rising and falling A to X ratios, and leakage_ratio is the ratio of the mean supply leakage over the 16 input states.

| Corner | A to X rise, cell / or4_1 | A to X fall, cell / or4_1 | delay_ratio | leakage, pW (cell / or4_1) | leakage_ratio |
|---|---|---|---|---|---|
| tt_025C_1v80 | 153 / 162 ps | 314 / 617 ps | 0.95 | 0.47 / 2.47 | 0.19 |
| ss_100C_1v60 | 224 / 239 ps | 527 / 1086 ps | 0.94 | 8.10 / 9.49 | 0.85 |
| ff_n40C_1v95 | 125 / 130 ps | 210 / 407 ps | 0.96 | 1.31 / 5.36 | 0.24 |

Both rows of the specification are met at every corner (at most 1.25 and 1.5). The rising edge sets delay_ratio. The falling edge is faster than or4_1's because y1 rises through two pull-ups where or4_1's inner node rises through four. At ss_100C_1v60 the gate leaks 0.85 times as much as or4_1, and its leakage there has not been broken down by device.
