# almon__shadowff: shadow-latch error flop

The shadow-latch flop is a static master-slave D flop with a second, slower look at D. A shadow latch stays transparent for a short window after every rising CLK edge and holds D as it was when the window closed. When the window closes, a comparator checks the shadow latch against Q. If they differ, D changed after the main flop's setup time but before the window closed, and ERR is asserted until the next rising edge clears it.

At drive 1 the cell has 56 transistors in 55 sites (25.30 um by 2.72 um, 68.816 um2, 3.44 times sky130_fd_sc_hd__dfxtp_1). Every pull-up is a pfet_01v8_hvt and every pull-down an nfet_01v8.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CLK | input | rising-edge clock |
| D | input | data |
| Q | output | main flop output, as in dfxtp |
| ERR | output | high from the window close until the next rising edge when a timing error was seen |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | bias | n-well and p-substrate, tied by the taps |

ERR is valid from the second rising edge after power-up. Before that, the slave and the shadow latch hold whatever they settled to, so ERR can be high in the first cycle.

## Blocks

The schematic (design/ALMON_SKY130A/almon__shadowff_1.sch) has one subcircuit per block.

| Block | Subcircuit | Devices | Function |
|---|---|---|---|
| main flop | almon_mainff | 26 | clock inverters (clkn, clkp), D inverter (dn), master TG, inverter and keeper, slave TG, inverter and keeper, Q inverter |
| delay element | almon_delay | 6 | three inverters from CLK giving the delayed, inverted clock clkd; only the second has a long pull-up |
| window generator | almon_wgen | 6 | wb = NAND(CLK, clkd), w = not wb; w is high for the delay element's delay after each rising edge |
| shadow latch | almon_shadow | 8 | TG from dn while w is high, inverter, keeper while w is low; outputs sh and shb |
| comparator | almon_cmp | 10 | qb = not Q, a mux that passes Q when shb is high and qb otherwise, ERR = NOR(mux, w) |

The mux output is low exactly when the latched D differs from Q. The NOR holds ERR low while w is high, which masks the main flop's own update at the edge, and releases it when the window closes.

## Sizes

W and L are in um. Devices on the CLK to Q path keep L 0.15.

| Devices | nfet W/L | pfet W/L |
|---|---|---|
| clock inverters | 0.42/0.15 | 0.64/0.15 |
| D inverter | 0.42/0.15 | 2 x 1.0/0.25 |
| master TG, keepers | 0.42/0.15 | 0.42/0.15 |
| master inverter | 0.42/0.15 | 0.75/0.15 |
| slave TG | 0.42/0.15 | 0.42/0.15 |
| slave inverter | 0.42/0.15 | 1.0/0.15 |
| Q inverter (drive 1) | 2 x 0.42/0.15 | 1.0/0.15 |
| delay element, stages 1 and 3 | 0.42/0.18 | 1.0/0.25 |
| delay element, stage 2 | 0.42/0.18 | 0.5/0.55 |
| window NAND | 0.42/0.15 | 1.0/0.25 |
| w inverter | 0.42/0.18 | 1.0/0.18 |
| shadow TG | 0.42/0.18 | 1.0/0.15 |
| shadow inverter | 0.42/0.15 | 1.0/0.25 |
| shadow keeper | 0.42/0.18 | 1.0/0.25 (shb), 0.42/0.15 (w) |
| qb inverter | 0.42/0.18 | 0.42/0.15 |
| comparator mux | 0.42/0.18 | 1.0/0.25 |
| comparator NOR | 0.42/0.18 | 0.42/0.15 (w), 1.0/0.25 (mux) |

The sizes follow the leakage bins of the kit's models rather than the textbook levers (design review rows N1 and N2).

- An off pfet_01v8_hvt whose drain is low leaks mostly by GIDL, and that current depends on the size bin. W 0.42 at L 0.15 leaks 2.26 pA at tt, W 1.0 at L 0.25 leaks 0.033 pA. Pull-ups whose drain is low in sleep are therefore W 1.0 at L 0.25.
- nfet_01v8 of W 0.55 um or more leaks 1.4 to 4.9 pA at ss, against 0.11 pA at W 0.42. Every nfet is 0.42 wide, and wider pull-downs are fingers.
- The delay element's only long pull-up is in stage 2, because only its rising edge sets the window close. Stages 1 and 3 have low outputs only while CLK is high, so their pull-ups need no long L. L 0.45 to 0.6 at W 0.42 to 0.45 is refused because ngspice stops on it at ss (review row R4), so stage 2 is W 0.5.
- The D inverter pull-up and the shadow TG and inverter are sized so that the shadow latch flips within the window for a late falling D. With the first sizes the extracted cell missed a falling D 100 ps after the edge at every corner, because dn and sh are long nets.

## Window timing

The window opens when w rises and closes when it falls. The figures come from `make sim BENCH=shadowff_w` (benches/tb_shadowff_w.spice, 50 ps CLK ramp, D held low).

| Corner | w rises after CLK, schematic / extracted | w falls after CLK, schematic / extracted |
|---|---|---|
| tt_025C_1v80 | 130 / 242 ps | 478 / 744 ps |
| ss_100C_1v60 | 214 / 415 ps | 787 / 1256 ps |
| ff_n40C_1v95 | 90 / 162 ps | 318 / 484 ps |

The extracted window is both later and longer. wb runs the length of the cell on met2 (5.9 fF), and the delay element's output nets carry their wiring too, so the sizes were chosen on the extracted netlist. A window generator next to the shadow latch would shorten the late opening.

## Masking race

At the rising edge the slave node s moves before the mask (w) rises, at every corner. A comparator on the slave node would therefore glitch at every edge. The comparator reads Q and qb, which move well after the mask.

| View, corner | s moves before w rises | Q moves after w rises | highest ERR for on-time D |
|---|---|---|---|
| schematic, tt_025C_1v80 | 72 ps | 84 ps | 1.2% of VDD |
| schematic, ss_100C_1v60 | 112 ps | 128 ps | 1.3% of VDD |
| schematic, ff_n40C_1v95 | 51 ps | 65 ps | 1.2% of VDD |
| extracted, tt_025C_1v80 | 154 ps | 156 ps | 1.1% of VDD |
| extracted, ss_100C_1v60 | 257 ps | 241 ps | 1.2% of VDD |
| extracted, ff_n40C_1v95 | 104 ps | 110 ps | 1.0% of VDD |

Both margins are the lesser of the rising and falling Q cases, measured from the 50% point of w to 10% of the swing of s or Q. They come from `make sim VIEW=Sch` and `make sim VIEW=Lay` (benches/tb_shadowff.spice, 10 fF on Q, 50 ps CLK slew).

## Function

benches/tb_shadowff.spice drives CLK with a 4 ns period and checks, from the second edge on, that Q captures on-time D of both polarities, that ERR stays low for on-time D, that ERR rises for D arriving 100 ps after the edge (inside the window) and that the next edge clears it. tests/bench/test_shadowff_function.sh judges the logs of both views at all three corners, and all 36 checks pass.

| View, corner | CLK to ERR for D 100 ps late |
|---|---|
| schematic, tt_025C_1v80 | 654 ps |
| schematic, ss_100C_1v60 | 1070 ps |
| schematic, ff_n40C_1v95 | 439 ps |
| extracted, tt_025C_1v80 | 970 ps |
| extracted, ss_100C_1v60 | 1631 ps |
| extracted, ff_n40C_1v95 | 639 ps |

CLK to ERR is taken for D 100 ps after the edge, so it is not the Liberty arc, which uses the latest flagged arrival.

## Liberty

The characteriser (char/) runs on the netlist that `signoff extract` writes and produces lib/almon__CORNER.lib with `make lib` and `make views`. The figures below are the first table entries (10 ps slews, smallest load).

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| CLK to Q rise / fall | 460 / 401 ps | 772 / 664 ps | 328 / 282 ps |
| CLK to ERR rise / fall | 1139 / 297 ps | 1952 / 524 ps | 744 / 195 ps |
| setup, D rise / fall | 185 / 116 ps | 311 / 215 ps | 128 / 70 ps |
| hold (t_close), D rise / fall | 493 / 450 ps | 809 / 765 ps | 327 / 300 ps |
| CLK high / low minimum | 614 / 247 ps | 1019 / 404 ps | 383 / 174 ps |
| leakage, mean of four states | 20.0 pW | 66.3 pW | 56.7 pW |
| CLK / D capacitance | 8.7 / 4.9 fF | 8.5 / 4.8 fF | 8.8 / 5.0 fF |

The input capacitances are several times dfxtp_1's, because CLK also drives the delay element and the window NAND, and the D inverter pull-up is two W 1.0 um fingers. In the runs of .ci/run on two cores at commits 8c08ad2 and f7a4253, which made the same 518, 529 and 506 runs for tt, ff and ss, the characteriser used 125, 124 and 131 CPU seconds and then 109, 117 and 115, so the same work meets the budget of 120 s in one run and misses it in another. The CLK to Q rise is the slower of the error-free state and the cycle right after a flagged error, in which Q rises 6 to 21% more slowly because ERR clears at the same edge.

ERR is described by a second ff group whose state is set at every rising edge and whose inverted output is ERR, so ERR is high at power-up as in the cell. `signoff run` passes liberty, logic and arcs at all three corners.

## Window

window_shadowff_1 (benches/window.tcl) reads t_open and t_close of each D edge from the committed Liberty and launches D at each edge plus and minus the margin m, the larger of 10 ps and 5% of the window. Under `signoff run` on the extracted netlist it gives:

| Figure | Result at every corner | Specification |
|---|---|---|
| err_before, err_after | 0 | at most 0 |
| window_ps | 370 ps (ff) to 1119 ps (ss) | 300 to 1500 ps |
| err_shorthigh | 0 | at most 0 |
| err_open | 0 | at least 1 |
| err_close | 0 | at least 1 |
| err_minhigh | 0 | at least 1 |
| glitch_minlow | 1 | at most 0 |

err_open misses because D just after the 10% push-out point is still captured, late, and the shadow latch agrees (case S3). err_close misses because t_close depends on the previous cycle. The characteriser's search log (10 ps slews) gives, after a switching cycle and after a holding cycle, 450 and 292 ps for a falling D at tt, 765 and 502 ps at ss and 300 and 188 ps at ff (rising D differs by 21 to 41 ps). Liberty states the later of the two so that hold padding stays safe, and the margin m is too small to cover the difference. err_minhigh and glitch_minlow are not analysed yet. Each miss has its row in signoff/pending.

## Against dfxtp_1

compare_shadowff_1 (benches/compare_shadowff_1.spice) runs under `signoff run` on the extracted netlists of both cells, with a 50 ps slew and 10 fF on Q.

| Corner | CLK to Q ratio | leakage, pW (cell / dfxtp_1) | leakage ratio | energy ratio |
|---|---|---|---|---|
| tt_025C_1v80 | 1.36 | 20.0 / 15.3 | 1.31 | 3.1 |
| ss_100C_1v60 | 1.42 | 66.5 / 28.1 | 2.37 | 3.1 |
| ff_n40C_1v95 | 1.30 | 55.7 / 39.6 | 1.41 | 3.1 |

CLK to Q is the worse of the rising and falling ratios. On the schematic the ratio is 1.04 to 1.09, so the layout adds about 200 ps at tt. Energy is per clock cycle with D toggling every cycle; the window pulse, the delay element and the comparator toggle every cycle as well. The generator's track router leaves 47 fF of wiring in the cell, and the clock nets clkn and clkp carry about 4 fF each against about 1 fF in the kit cell. The ratio misses the specification's 1.25 at every corner, and the ss leakage ratio misses 1.5 (signoff/pending).

## Sleep leakage by block

Leakage is the mean over the four states of D and the stored bit with CLK low. Each block runs on its own supply with its inputs held at their sleep values, and dfxtp_1 is the netlist that `signoff extract` writes, so that both sides carry their diffusion areas. The whole cell in the same states agrees with the sum of its blocks within 5%. Figures are in pW, from `make sim BENCH=shadowff_leakage VIEW=Sch`.

| Block | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| main flop | 13.1 | 33.6 | 35.4 |
| delay element | 1.3 | 5.5 | 3.5 |
| window generator | 0.7 | 5.0 | 3.1 |
| shadow latch | 2.8 | 12.2 | 9.9 |
| comparator | 2.1 | 10.4 | 4.7 |
| whole cell | 19.9 | 70.2 | 56.6 |
| dfxtp_1, extracted | 15.3 | 28.1 | 40.1 |
| added blocks against dfxtp_1 | 0.45 | 1.18 | 0.53 |

At tt the added blocks stay within half of dfxtp_1's leakage, and at ff they are just over it. At ss_100C_1v60 junction leakage of the drain sidewalls dominates (about 1 pA per um of p+ sidewall and 0.6 pA per um of n+), so every internal net adds to it, and the cell leaks 2.4 times dfxtp_1. The shadow TG pull-up at L 0.15 costs about 2 pW at ff, the price of the faster capture.

## Late Q near setup

A D edge just after the 10% push-out point is still captured, but late, and the shadow latch agrees with Q, so ERR stays low. benches/tb_shadowff_late_q.spice sweeps a rising D from 400 ps to 40 ps before the edge in 5 ps steps, with 10 fF on Q. Every arrival runs in its own short transient, in which the two edges before the test edge store a high and then a low D. An arrival counts as late and silent when its CLK to Q exceeds 1.1 times that of the earliest arrival while ERR stays low. The log has one line per arrival. An arrival whose levels or CLK to Q cannot be measured, or whose Q or ERR lies between 10% and 90% of the supply, fails the run.

The figures come from `make sim BENCH=shadowff_late_q VIEW=Lay` at commit 1779431.

| Corner | nominal CLK to Q | latest captured arrival | late and silent arrivals | worst excess |
|---|---|---|---|---|
| tt_025C_1v80 | 485 ps | -125 ps | 11 | 213 ps |
| ss_100C_1v60 | 837 ps | -225 ps | 11 | 516 ps |
| ff_n40C_1v95 | 341 ps | -85 ps | 8 | 84 ps |

At every corner the worst excess is at the latest captured arrival, no later arrival is captured, and ERR is high for each of those. The earliest arrival counted at ss (-275 ps) is at 1.101 times nominal, just past the limit.

This is the second review's case S3. It stays open until the silent bench counts such arrivals and the cell has a late-transition detector.
