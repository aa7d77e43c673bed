# almon__shadowff: shadow-latch error flop

The shadow-latch flop is a static master-slave D flop with a second, slower look at D. A shadow latch stays transparent for a short window after every rising CLK edge and holds D as it was when the window closed. When the window closes, a comparator checks the shadow latch against Q. If they differ, D changed after the main flop's setup time but before the window closed, and ERR is asserted until the next rising edge clears it.

At drive 1 the cell has 56 transistors in 57 sites (26.22 um by 2.72 um, 71.318 um2, 3.56 times sky130_fd_sc_hd__dfxtp_1). Every pull-up is a pfet_01v8_hvt and every pull-down an nfet_01v8.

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
| delay element | almon_delay | 6 | three inverters from CLK giving the delayed, inverted clock clkd; only the second has a long pull-up (L 0.92 um) |
| window generator | almon_wgen | 6 | wb = NAND(CLK, clkd), w = not wb; w is high for the delay element's delay after each rising edge |
| shadow latch | almon_shadow | 8 | TG from dn while w is high, inverter, keeper while w is low; outputs sh and shb |
| comparator | almon_cmp | 10 | qb = not Q, a mux that passes Q when shb is high and qb otherwise, ERR = NOR(mux, w) |

The mux output is low exactly when the latched D differs from Q. The NOR holds ERR low while w is high, which masks the main flop's own update at the edge, and releases it when the window closes.

## Sizes

W and L are in um. Devices on the CLK to Q path keep L 0.15.

| Devices | nfet W/L | pfet W/L |
|---|---|---|
| clock inverters | 0.42/0.15 | 0.64/0.15 |
| D inverter | 0.42/0.15 | 2 x 1.0/0.2 |
| master TG, keepers | 0.42/0.15 | 0.42/0.15 |
| master inverter | 0.42/0.15 | 0.75/0.15 |
| slave TG | 0.42/0.15 | 0.42/0.15 |
| slave inverter | 0.42/0.15 | 1.0/0.15 |
| Q inverter (drive 1) | 2 x 0.42/0.15 | 1.0/0.15 |
| delay element, stages 1 and 3 | 0.42/0.18 | 1.0/0.25 |
| delay element, stage 2 | 0.42/0.18 | 0.5/0.92 |
| window NAND | 0.42/0.15 | 1.0/0.25 |
| w inverter | 0.42/0.18 | 1.0/0.18 |
| shadow TG | 0.42/0.15 | 1.0/0.15 |
| shadow inverter | 0.42/0.15 | 1.0/0.2 |
| shadow keeper | 0.42/0.18 | 0.42/0.15 (shb and w) |
| qb inverter | 0.42/0.18 | 0.42/0.15 |
| comparator mux | 0.42/0.15 | 1.0/0.25 |
| comparator NOR | 0.42/0.18 | 0.42/0.15 (w), 1.0/0.25 (mux) |

The sizes follow the leakage bins of the kit's models rather than the textbook levers (design review rows N1 and N2).

- An off pfet_01v8_hvt whose drain is low leaks mostly by GIDL, and that current depends on the size bin more than on the width. With the drain at 0 V and no junction areas, W 1.0 at L 0.25 leaks 1.83 / 1.64 / 2.01 pA (tt / ss / ff), W 1.0 at L 0.2 1.94 / 1.70 / 2.54 pA, W 1.0 at L 0.15 3.31 / 2.29 / 6.80 pA and W 0.42 at L 0.15 4.06 / 2.27 / 6.72 pA (`make sim BENCH=device_leakage`, benches/tb_device_leakage.spice). Pull-ups whose drain is low in sleep are therefore W 1.0 at L 0.25 where speed allows, and L 0.2 where the shadow latch needs it.
- An off nfet_01v8 at W 0.42 leaks 1.7 to 2.0 pA at every corner from L 0.15 to 0.2, and 5.8 pA at ss from L 0.25; at W 0.55 and 0.84 (L 0.15) it leaks 4.5 and 4.2 pA at ss against 1.7 pA at W 0.42, and about the same as W 0.42 at tt and ff (the same bench, drain at VDD). Every nfet is 0.42 wide, and wider pull-downs are fingers.
- The delay element's only long pull-up is in stage 2, because only its rising edge sets the window close. Stages 1 and 3 have low outputs only while CLK is high, so their pull-ups need no long L. L 0.45 to 0.6 at W 0.42 to 0.45 is refused because ngspice stops on it at ss (review row R4), so stage 2 is W 0.5. Its L of 0.92 um sets the window long enough for the shadow latch to finish catching up with on-time D before a late D can reach it (Close edge and history, below).
- The D inverter pull-up and the shadow TG and inverter are sized so that the shadow latch flips within the window for a late falling D. With the first sizes the extracted cell missed a falling D 100 ps after the edge at every corner, because dn and sh are long nets. The D inverter and shadow inverter pull-ups are L 0.2, which costs 0.3 pW at tt and 1.5 pW at ff against L 0.25 and shortens the catch-up of shb.

## Layout and pins

The generator (gen/) draws the devices as one row of columns, from left to right: the clock buffers and the delay element, the main flop, the w inverter with the shadow latch, and the comparator with the ERR NOR. The slave inverter comes before the Q inverter, so that s and sb stay off the Q pin, and the NOR shares its supply column with the qb inverter, which puts ERR at the right edge. Poly joins the two gates of the D inverter and the two n fingers of the Q inverter, so each has one contact.

Nets are routed on li1 where it reaches and on met1 otherwise. Li1 bars cross the channel at y = 1.53 and 1.87 um over gate strips that stop 0.17 um below them. Met1 takes the six tracks of the sky130hd grid between the rails (y = 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um) with 0.14 um wires and 0.29 by 0.23 um pads round each mcon, as in the kit's cells. The cell has no met2, and a net that fits neither layer stops the build with its name and span. The longer gate of the delay element's stage 2 takes a 57th site: at L 0.75 to 0.8 um in 56 sites no route left CLK two free tracks.

Every signal pin is the whole li1 strip of its column, on the li1 track grid (x = 0.23 + 0.46 k um). The router keeps two met1 tracks on each pin clear of the cell's met1, with room for an mcon and for the 0.32 by 0.26 um via1 met1 of a router above, and a met1 pad beside a pin stays at least 0.43 um from it. After routing the generator prints every track on which such a via still fits:

| Pin | li1 x1, y1, x2, y2 (um) | Access points, x; y (um) |
|---|---|---|
| CLK | 6.125, 0.265, 6.295, 2.455 | 6.21; 1.87, 2.21 |
| D | 7.505, 0.265, 7.675, 2.455 | 7.59; 0.85, 1.87, 2.21 |
| Q | 16.245, 0.265, 16.415, 2.455 | 16.33; 0.51, 0.85, 1.19 |
| ERR | 25.445, 0.765, 25.615, 2.455 | 25.53; 0.85, 2.21 |

The tracks and the pin grid are symmetric about the row, so the points hold in every flip. The LEF comes from Magic's `lef write` without -hide, so each pin shows its li1 and the met1 of its own net, and OBS holds only the li1 and met1 that are drawn.

The test block (doc/block.md) places and routes ten of these cells with OpenROAD-flow-scripts on sky130hd in every CI run, and `signoff run` checks the routed result.

### Against the 55-site layout

The previous generator routed wb and dn on met2 above five met1 tracks off the router's grid, and its LEF, written with -hide -pinonly, obstructed all met1 and met2 over the cell. The 55-site figures come from the Liberty committed with that layout and from `signoff run` on its extracted netlist, the 56-site ones from the same steps on the present layout. CLK to Q and leakage are the first Liberty entries (10 ps slews, smallest load).

| Figure | 55 sites, met2 | 56 sites, li1 and met1 |
|---|---|---|
| width, area | 25.30 um, 68.816 um2 (3.44 times dfxtp_1) | 25.76 um, 70.067 um2 (3.50 times) |
| wiring capacitance | 46.3 fF | 38.3 fF |
| CLK to Q rise / fall, tt | 460 / 401 ps | 388 / 331 ps |
| CLK to Q rise / fall, ss | 772 / 664 ps | 643 / 548 ps |
| CLK to Q rise / fall, ff | 328 / 282 ps | 279 / 234 ps |
| leakage, tt / ss / ff | 20.0 / 66.3 / 56.7 pW | 20.0 / 67.2 / 56.7 pW |
| CLK to Q ratio against dfxtp_1, tt / ss / ff | 1.36 / 1.42 / 1.30 | 1.17 / 1.21 / 1.13 |
| leakage ratio, tt / ss / ff | 1.31 / 2.37 / 1.41 | 1.31 / 2.40 / 1.41 |
| shortest window_ps (ff) | 370 ps | 317 ps |

Every net but Q lost capacitance, clkn from 4.4 to 3.5 fF and clkp from 4.0 to 3.1 fF, and s and part of sb now run on li1 bars beside the slave inverter, so CLK to Q gains 15 to 18% and the ratio meets 1.25. Q itself grew from 2.5 to 2.9 fF because it crosses the shadow latch to the comparator. The p diffusion of the extracted netlist grew 3% (12.18 to 12.54 um2), and the ss leakage 1%. The shorter t_close narrows the window at ff, still inside its 300 ps bound. The 57-site layout that followed is set against the 56-site one under Close edge and history.

## Window timing

The window opens when w rises and closes when it falls. The figures come from `make sim BENCH=shadowff_w` (benches/tb_shadowff_w.spice, 50 ps CLK ramp, D held low) on the 57-site layout.

| Corner | w rises after CLK, schematic / extracted | w falls after CLK, schematic / extracted |
|---|---|---|
| tt_025C_1v80 | 130 / 198 ps | 658 / 936 ps |
| ss_100C_1v60 | 214 / 339 ps | 1060 / 1544 ps |
| ff_n40C_1v95 | 88 / 130 ps | 437 / 607 ps |

The extracted window is both later and longer. wb crosses the main flop on met1 to the w inverter (4.3 fF), and the delay element's output nets carry their wiring too, so the sizes were chosen on the extracted netlist. A window NAND next to the shadow latch would shorten the late opening.

## Masking race

At the rising edge the slave node s moves before the mask (w) rises, at every corner. A comparator on the slave node would therefore glitch at every edge. The comparator reads Q and qb, which move well after the mask.

| View, corner | s moves before w rises | Q moves after w rises | highest ERR for on-time D |
|---|---|---|---|
| schematic, tt_025C_1v80 | 72 ps | 84 ps | 1.3% of VDD |
| schematic, ss_100C_1v60 | 113 ps | 128 ps | 1.2% of VDD |
| schematic, ff_n40C_1v95 | 49 ps | 66 ps | 1.3% of VDD |
| extracted, tt_025C_1v80 | 113 ps | 129 ps | 0.8% of VDD |
| extracted, ss_100C_1v60 | 187 ps | 199 ps | 0.8% of VDD |
| extracted, ff_n40C_1v95 | 74 ps | 95 ps | 0.8% of VDD |

Both margins are the lesser of the rising and falling Q cases, measured from the 50% point of w to 10% of the swing of s or Q. They come from `make sim VIEW=Sch` and `make sim VIEW=Lay` (benches/tb_shadowff.spice, 10 fF on Q, 50 ps CLK slew) on the 57-site layout, with ngspice in ngbehavior=hsa as `make sim` now runs it.

## Function

benches/tb_shadowff.spice drives CLK with a 4 ns period and checks, from the second edge on, that Q captures on-time D of both polarities, that ERR stays low for on-time D, that ERR rises for D arriving 100 ps after the edge (inside the window) and that the next edge clears it. tests/bench/test_shadowff_function.sh judges the logs of both views at all three corners, and all 36 checks pass.

| View, corner | CLK to ERR for D 100 ps late |
|---|---|
| schematic, tt_025C_1v80 | 840 ps |
| schematic, ss_100C_1v60 | 1351 ps |
| schematic, ff_n40C_1v95 | 564 ps |
| extracted, tt_025C_1v80 | 1143 ps |
| extracted, ss_100C_1v60 | 1886 ps |
| extracted, ff_n40C_1v95 | 749 ps |

CLK to ERR is taken for D 100 ps after the edge, so it is not the Liberty arc, which uses the latest flagged arrival. ERR rises only when the window closes, so it moved out with the longer window.

## Liberty

The characteriser (char/) runs on the netlist that `signoff extract` writes and produces lib/almon__CORNER.lib with `make lib` and `make views`. ngspice reads the models with ngbehavior=hsa, as the kit's spinit and the sign-off do. The figures below are the first table entries (10 ps slews, smallest load) of the Liberty committed with the 57-site layout (commit ef9b030), except the low minimum, which is from the Liberty made after the low-phase search also timed Q (below).

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| CLK to Q rise / fall | 388 / 331 ps | 644 / 547 ps | 276 / 233 ps |
| CLK to ERR rise / fall | 1201 / 246 ps | 1994 / 428 ps | 781 / 159 ps |
| setup, D rise / fall | 148 / 61 ps | 249 / 119 ps | 104 / 37 ps |
| hold (t_close), D rise / fall | 722 / 588 ps | 1172 / 970 ps | 466 / 378 ps |
| CLK high / low minimum | 807 / 264 ps | 1332 / 416 ps | 516 / 189 ps |
| leakage, mean of four states | 20.7 pW | 67.9 pW | 58.2 pW |
| CLK / D capacitance | 7.8 / 4.3 fF | 7.7 / 4.1 fF | 8.0 / 4.4 fF |

The input capacitances are several times dfxtp_1's, because CLK also drives the delay element and the window NAND, and the D inverter pull-up is two W 1.0 um fingers.

t_close is the latest arrival that still raises ERR after either history, Q and the shadow latch holding at the edge or turning over at it: each search ends on the first arrival without ERR, and Liberty states the earlier of the two histories less the search's 1 ps. The minimum low phase is the shortest one after which D at t_open - m (the latest on-time arrival, m as in the window bench, at the first D slew of the setup table) is stored, with Q inside its 10% push-out limit and ERR under 10% of VDD, after both histories; when the low phase is shorter than t_open - m, D comes in the high phase before. The minimum high phase is the shortest one after which D at t_close - m still raises ERR after both histories.

The low minimum is set by the main flop, not by the delay element's recovery. With D settled 600 ps before the edge (benches/tb_shadowff_low.spice, `make sim BENCH=shadowff_low VIEW=Lay`, low phases of 120 to 400 ps), the window opens again for low phases from 150 ps at tt (260 ps at ss, 120 ps at ff), and ERR then flags that Q kept the old level; Q takes the new level from 190 ps for a rising D and 210 ps for a falling D at tt (300 and 330 ps at ss, 150 ps for both at ff). Below the window's own limit Q and the shadow latch both keep the old level and ERR stays low, which only a low phase far under its minimum can cause. A faster delay element would therefore not shorten the low minimum; a faster clock inverter pull-up, which opens the master sooner, would.

Q taking the new level is not enough, because a master that opens late is left near its switching point and resolves late. The low-phase search used to check only Q's final level and ERR, and the Liberty of commit 0dadda1 stated 213, 334 and 163 ps. benches/tb_shadowff_lowq.spice (`make sim BENCH=shadowff_lowq VIEW=Lay CELL=almon__shadowff_1`) runs eleven edges with 2 ns high phases, D settled 1.194 ns after the edge before, and 10 fF on Q, and times every edge at which Q turns (worst of the three turns of each kind; the highest ERR is the largest over the run):

| Corner | low phase | CLK to Q rise / fall | against a 2 ns low phase | highest ERR |
|---|---|---|---|---|
| tt_025C_1v80 | 213 ps (before) | 458 / 389 ps | 1.13 / 1.07 | 0.8% of VDD |
| tt_025C_1v80 | 264 ps (now) | 422 / 364 ps | 1.04 / 1.00 | 0.8% of VDD |
| ss_100C_1v60 | 334 ps (before) | 766 / 812 ps | 1.14 / 1.36 | 0.8% of VDD |
| ss_100C_1v60 | 416 ps (now) | 703 / 607 ps | 1.04 / 1.02 | 0.8% of VDD |
| ff_n40C_1v95 | 163 ps (before) | 315 / 258 ps | 1.10 / 1.01 | 0.8% of VDD |
| ff_n40C_1v95 | 189 ps (now) | 300 / 255 ps | 1.04 / 1.00 | 0.8% of VDD |

Before, Q came up to 1.36 times late with ERR low at ss, the case that the review of the early latch found (design review row E4). The search now also requires Q inside its push-out limit, and it takes D at the first D slew of the setup table, as t_open was found; with the 50 ps D slew it used before, a falling D at t_open - m lay past the 10% point at ff, where the falling setup grows from 37 to 157 ps between 10 and 282 ps D slews. The minima grew to 264, 416 and 189 ps (10 ps CLK slew; at the slower CLK slews they moved by at most 22 ps, either way), which the window bench's glitch_minlow case uses as before. The tt minimum is 1.27 times dfxtp_1's 208 ps. tests/char/test_second_low.sh checks the tt entry with a deck of its own: Q rises 365 ps after the stated low phase against a limit of 381 ps, and the same deck gives 401 ps on the previous Liberty.

The constraint searches step towards the point where the margin of each run (Q's time inside its push-out limit, the shadow latch's lean after the window closes, ERR's level) crosses zero and then close a 1 ps bracket, at trtol 4 with device bypass, while the tables keep trtol 1. In the run of .ci/run pinned to two cores at commit f4972f0, with other simulations on the machine, the flop took 416, 423 and 427 runs and 84.2, 96.7 and 103.4 CPU seconds at tt, ss and ff, and the merge gate 8.8 to 13.5 s, against the budget of 120 s. Before the margin searches the same runs had taken 506 to 529 runs and 109 to 131 s (commits 8c08ad2 and f7a4253). On the 57-site layout, whose longer window lengthens every run and whose pulse searches run after both histories, the run of .ci/run at commit ef9b030 took 499, 517 and 501 runs and 87.9, 86.1 and 94.9 CPU seconds for the flop, and 8.3 to 8.9 s for the gate. With Q timed in the low-phase search, `make lib` on this machine with other simulations running took 509, 520 and 499 runs and 94.0, 95.9 and 98.3 CPU seconds for the flop. The CLK to Q rise is the slower of the error-free state and the cycle right after a flagged error, in which Q rose 6 to 21% more slowly on the 55-site layout because ERR clears at the same edge.

ERR is described by a second ff group whose state is set at every rising edge and whose inverted output is ERR, so ERR is high at power-up as in the cell. `signoff run` passes liberty, logic and arcs at all three corners.

## Window

window_shadowff_1 (benches/window.tcl) reads t_open and t_close of each D edge from the committed Liberty and launches D at each edge plus and minus the margin m, the larger of 10 ps and 5% of the lesser window. With CLK high for its minimum, D comes at t_close - m (err_minhigh) and at 0.7 of that minimum as well (err_shorthigh); with CLK low for its minimum, D comes at t_open - m, the latest on-time arrival (glitch_minlow). In the sign-off of the run of .ci/run at commit ef9b030 (two cores), on the extracted netlist, it gives:

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | Specification |
|---|---|---|---|---|
| err_before, err_after | 0 | 0 | 0 | at most 0 |
| window_ps (fall / rise) | 649.5 / 869.9 | 1089.1 / 1420.2 | 415.7 / 570.4 | 300 to 1500 ps |
| err_open | 0 | 0 | 0 | at least 1 |
| err_close | 1 | 1 | 1 | at least 1 |
| err_minhigh | 1 | 1 | 1 | at least 1 |
| err_shorthigh | 0 | 0 | 0 | at most 0 |
| glitch_minlow | 0 | 0 | 0 | at most 0 |
| CPU of the one transient | 47.9 s | 56.7 s | 49.6 s | |

err_open misses because D just after the 10% push-out point is still captured, late, and the shadow latch agrees (case S3, signoff/pending). Before the close-edge fix, err_close, err_minhigh and glitch_minlow missed at every corner (the run of .ci/run at commit 3758841): err_close and err_minhigh because t_close depended on the history (Close edge and history, below); glitch_minlow because the bench put D half the low phase before the edge, 103 ps at tt, after the rising D's setup of 149 ps, so that it flagged a late D (review row B7).

## Silent sweep

silent_shadowff_1 (benches/silent.tcl) looks for the one failure an error flop must never have, a wrong Q with ERR low. It reads t_open and t_close of each D edge and CLK to Q of each Q edge from the committed Liberty, at the first constraint slew (10 ps) and at the bench's 10 fF on Q. D and CLK are ramps of that slew. D arrives from t_open - 200 ps to t_close + 100 ps in 25 ps steps, with 2 ps steps within 20 ps of t_open and of t_close, after each of two histories:

- hold: Q and the shadow latch hold the old level at the test edge.
- turn: the two edges before store the new level and D returns to the old one in the low phase before the test edge, so Q and the shadow latch turn over at the test edge before the late D comes.

Every arrival is a short transient of three CLK edges. The half period is the latest t_close plus 100 ps and two CLK to Q delays, rounded up to 0.5 ns and never below either CLK minimum, which gives periods of 4, 6 and 3 ns at tt, ss and ff on the 57-site layout. Q and ERR are read 150 ps before the next edge.

| Figure | Counts the arrivals that |
|---|---|
| silent | end with a wrong Q and ERR low. Q is right at the new level for arrivals up to t_close and at the old level after it |
| late | move Q to the new level, after the hold history, later than 1.1 times the Liberty CLK to Q, with ERR low |

D pulses of both polarities start 25 ps before the latest arrival that the main flop captured for the same D edge and history, and are 20 to 200 ps wide in 20 ps steps. A pulse must leave Q at the level D returns to, or raise ERR. The main flop takes no pulse under 200 ps at ss, because a pulse has to reach from its setup point to past the edge, so widths of 250 to 400 ps are run as well. Those wider than both 200 ps and the narrowest captured pulse are not counted, because their trailing edge falls where the steps are judged already. A Q or ERR between 10% and 90% of the supply, a missing level or CLK to Q, a Q at the wrong level before the edge, an unparsed line or an ngspice error fails the bench.

Each corner runs two ngspice processes (steps, then pulses), each with a .control loop. The time step is at most 10 ps for the step arrivals within 20 ps of t_open or t_close and at most 50 ps otherwise. At 50 ps everywhere the ff close edge of a rising D came 10 ps earlier than with 2 ps steps and trtol 1, and arrivals that the cell flags were counted silent; 10 ps steps put it within 2 ps of the 2 ps steps (review row B9).

In the sign-off of the run of .ci/run at commit ef9b030 (two cores):

| Corner | silent | late | worst late arrival | CPU |
|---|---|---|---|---|
| tt_025C_1v80 | 0 | 8 | falling D at -53 ps, CLK to Q 500 ps, 1.38 times Liberty | 152 s |
| ss_100C_1v60 | 0 | 19 | falling D at -94 ps, CLK to Q 1303 ps, 2.18 times Liberty | 223 s |
| ff_n40C_1v95 | 0 | 3 | falling D at -33 ps, CLK to Q 317 ps, 1.24 times Liberty | 123 s |

No step and no counted pulse is silent. Every late arrival is a D just after the push-out setup, captured late while the shadow latch agrees (case S3, the next issue's; signoff/pending). The CPU is that of the two ngspice processes of each corner, 328, 406 and 284 steps and 56 pulses.

With device mismatch the close edge moves. `signoff sim signoff/almon.toml silent_shadowff_1 --corner tt_025C_1v80 --samples 10` runs the sweep on ten samples of the kit's mismatch models with the sign-off's fixed seeds, on the 57-site layout. Five samples give silent 0, the others 8, 20, 21, 23 and 34, every one of them a step within 45 ps before Liberty's t_close (the earliest a rising D at 677 ps against t_close 722 ps), after both histories; late is 5 to 15 per sample. This is a score, not a gate. Liberty states the nominal t_close, and a sample whose window closes earlier loses the last arrivals before it, so the flop is not yet free of silent errors under mismatch: t_close needs a guard of the close edge's spread, or a window whose close varies less (review row B11).

Before the close-edge fix (the run of .ci/run at commit 3758841, 50 ps steps) the sweep found 22, 28 and 18 silent arrivals: after the hold history a falling D from 313 to 391 ps at tt, 508 to 652 ps at ss and 223 to 262 ps at ff, and a rising D in the last 10 to 20 ps before t_close; after the turn history a falling D at 650 to 652 ps at ss.

## Close edge and history

The shadow latch takes D through its TG from dn while w is high and holds it with a keeper gated by w and wb. When the window opens it still holds the value of the previous window, so for on-time D that differs from it, sh and then shb must first turn over (the catch-up). benches/tb_shadowff_close.spice bisects the latest arrival that still leaves ERR high before the next edge, after the hold history (Q and the shadow latch hold at the edge) and after the turn history (the two edges before store the new level and D returns to the old one 1.5 ns before the edge), with 10 ps slews, 10 fF on Q and 20 ps time steps (`make sim BENCH=shadowff_close VIEW=Lay CELL=almon__shadowff_1`). The 56-site figures come from the same bench on the extracted netlist of commit ab9877b.

| Corner, D edge | 56 sites: hold / turn | gap | 57 sites: hold / turn | gap | bench margin m, 57 sites |
|---|---|---|---|---|---|
| tt_025C_1v80, fall | 303.2 / 389.9 ps | 86.7 ps | 589.6 / 596.9 ps | 7.3 ps | 32.5 ps |
| tt_025C_1v80, rise | 442.0 / 459.8 ps | 17.8 ps | 723.8 / 730.7 ps | 6.9 ps | 32.5 ps |
| ss_100C_1v60, fall | 497.7 / 649.3 ps | 151.6 ps | 972.6 / 982.2 ps | 9.6 ps | 54.5 ps |
| ss_100C_1v60, rise | 707.0 / 740.3 ps | 33.3 ps | 1175.0 / 1188.8 ps | 13.8 ps | 54.5 ps |
| ff_n40C_1v95, fall | 199.4 / 260.7 ps | 61.3 ps | 375.7 / 383.6 ps | 7.9 ps | 20.8 ps |
| ff_n40C_1v95, rise | 292.7 / 306.2 ps | 13.5 ps | 462.7 / 466.7 ps | 4.0 ps | 20.8 ps |

The cause, on the 56-site extracted netlist at tt with a falling D at 320 ps (a transient with the same histories and stimulus, 4 ns period, node voltages read every 25 ps; the deck was not kept): after the turn history sh had fallen to 0.24 V when the late D came, but shb had only begun to rise (0.05 V), because the shadow inverter's hvt pull-up at L 0.25 drives shb's 2.9 fF of wiring and four gates; sh, pulled back up through the TG, reached 1.0 V with shb still at 0.4 V, and the keeper's pfet leg took sh high when w fell. After the hold history shb stayed above 1.1 V, so as wb rose about 70 ps before w fell, the TG's pfet turned off and the keeper's nfet leg turned on against the weak TG nfet, and sh, which had reached 1.04 V, was pulled back. The turn history thus kept part of the new level from the previous cycle, and its close came 87 ps later.

The fix gives the catch-up time rather than drive. Sizing the latch for speed did close the gap (pull-ups at L 0.15 in the D inverter, the shadow inverter and the mux), but raised sleep leakage to 28.3 / 69.8 / 79.5 pW, 1.85 and 2.00 times dfxtp_1 at tt and ff, because each off hvt pull-up at L 0.15 adds 3 to 7 pA of GIDL. A weaker keeper (its w and wb legs at L 0.7 and 1.5 um) moved both closes later without narrowing the gap. The delay element's slow pull-up at L 0.92 um (from 0.55) moves the close by 116 to 435 ps, so the catch-up ends well before a late D can reach the latch. The D inverter and shadow inverter pull-ups at L 0.2 (1.94 against 1.83 pA of GIDL at tt), the keeper's shb pull-up at W 0.42 and the TG and mux nfets at L 0.15 shorten the catch-up further. With those pull-ups still at L 0.25 the ff gap of a falling D was 16 ps, against a margin of about 20 ps (the extracted netlist with its sizes edited, not a generated layout). The rise window at ss, 1420 ps, stays under the specification's 1500 ps. The cost is a 57th site, a t_close 116 to 435 ps later, which a block pays in hold padding, and a later CLK to ERR.

Liberty states the earlier of the two closes less the search's 1 ps, so that a D up to t_close raises ERR after both histories. After the turn history a D up to 14 ps later still raises ERR, which is a false error, never a missed one; err_after at t_close + m shows that the bench margin covers it.

| Figure (compare_shadowff_1 and the design's own figures) | 56 sites (commit ab9877b) | 57 sites |
|---|---|---|
| area, ratio to dfxtp_1 | 70.067 um2, 3.50 | 71.318 um2, 3.56 |
| CLK to Q ratio, tt / ss / ff | 1.17 / 1.21 / 1.13 | 1.16 / 1.20 / 1.12 |
| leakage, tt / ss / ff | 20.0 / 67.4 / 55.7 pW | 20.7 / 67.9 / 58.2 pW |
| leakage ratio, tt / ss / ff | 1.31 / 2.40 / 1.41 | 1.35 / 2.42 / 1.47 |
| energy ratio, tt / ss / ff | 2.7 / 2.7 / 2.6 | 2.71 / 2.73 / 2.67 |
| window_ps, least (ff) and greatest (ss) | 314 / 988 ps | 416 / 1420 ps |

## Second opinions

Each kind of Liberty figure that the sign-off does not simulate again, and the two main arcs, are compared at one point with a deck written apart from the characteriser (tests/char/second_opinion.tcl, tt_025C_1v80, first slews and loads). t_close is compared at every corner, after both histories and for both D edges, with a deck of its own (tests/char/second_close.tcl). The figures below are from the tests of the run of .ci/run at commit ef9b030.

| Figure | Comparison | Test | Result |
|---|---|---|---|
| CLK to Q rise, slower start | same arc in the deck, from the cycle after an error | test_second_err_arc | 387.4 ps against 387.6 ps |
| CLK to ERR rise | D at the latest flagged arrival | test_second_err_arc | 1203 ps against 1201 ps |
| Q rise internal energy | supply charge less leakage and the load's CV2 | test_second_energy | 0.1515 pJ against 0.1516 pJ |
| leakage, state !CLK&D&!Q | operating point with gmin at 1e-15 | test_second_leakage | 19.71 pW against 19.71 pW |
| setup, D rise | D 2 ps before and 3 ps after the table value, against 1.1 times the reference CLK to Q | test_second_setup | 3 ps after exceeds the limit; 2 ps before gives 385.2 ps against 381.4 ps, so the table is about 5 ps short (listed miss) |
| hold (t_close), D rise, Q holding | D 3 ps after and before the table value | test_second_hold | ERR 0.013 V after, 1.8 V before |
| t_close, both D edges, both histories, every corner | D half the window bench's margin before and after the table value (10.4 to 27.2 ps) | test_second_close | ERR over 0.9 of VDD before and under 0.1 after in all 24 runs |
| CLK high minimum | late D with CLK high for the table value and for 0.7 of it | test_second_pulse | ERR 1.8 V at the full width, 0 V at 0.7 of it |

test_second_close fails on the 56-site Liberty and netlist at every corner: D half a margin before t_close after the hold history raises no ERR for either D edge. test_second_pulse was a listed miss (the high minimum was padded) until the pulse searches took D at the stated t_close - m; it now passes and is no longer listed.

## Against dfxtp_1

compare_shadowff_1 (benches/compare_shadowff_1.spice) runs under `signoff run` on the extracted netlists of both cells, with a 50 ps slew and 10 fF on Q. D toggles 1.5 ns after each edge, after t_close at every corner, and a measured cycle with ERR over 10% of VDD voids the ratios. In the sign-off of the run of .ci/run at commit ef9b030:

| Corner | CLK to Q ratio | leakage, pW (cell / dfxtp_1) | leakage ratio | energy ratio | ERR peak |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.16 | 20.7 / 15.3 | 1.35 | 2.71 | 0.8% of VDD |
| ss_100C_1v60 | 1.20 | 67.9 / 28.1 | 2.42 | 2.73 | 0.8% of VDD |
| ff_n40C_1v95 | 1.12 | 58.2 / 39.6 | 1.47 | 2.67 | 0.8% of VDD |

CLK to Q is the worse of the rising and falling ratios. On the schematic the ratio is 1.04 to 1.09. Energy is per clock cycle with D toggling every cycle; the window pulse, the delay element and the comparator toggle every cycle as well. The clock nets clkn and clkp carry 3.5 and 3.1 fF of wiring against about 1 fF in the kit cell. The ratio meets the specification's 1.25 at every corner, and the ss leakage ratio misses 1.5 (signoff/pending). Before the fix the bench toggled D 1 ns after each edge, inside the longer window at ss, which read a CLK to Q ratio of 1.34 there from flagged cycles (review row B8).

## Sleep leakage by block

Leakage is the mean over the four states of D and the stored bit with CLK low. Each block runs on its own supply with its inputs held at their sleep values, and dfxtp_1 is the netlist that `signoff extract` writes, so that both sides carry their diffusion areas. The whole cell in the same states agrees with the sum of its blocks within 5%. Figures are in pW, from `make sim BENCH=shadowff_leakage VIEW=Sch` on the sizes of the 57-site layout.

| Block | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| main flop | 13.3 | 33.7 | 36.1 |
| delay element | 1.6 | 5.7 | 4.3 |
| window generator | 0.7 | 4.9 | 2.7 |
| shadow latch | 3.0 | 11.8 | 10.2 |
| comparator | 2.2 | 10.5 | 4.9 |
| whole cell | 20.6 | 70.2 | 58.2 |
| dfxtp_1, extracted | 15.3 | 28.1 | 39.6 |
| added blocks against dfxtp_1 | 0.48 | 1.17 | 0.56 |

At tt the added blocks stay within half of dfxtp_1's leakage, and at ff they are just over it. Against the 56-site sizes the schematic leaks 0.7 pW more at tt and 1.6 pW more at ff (the extracted cell 0.7 and 2.5 pW): the delay element's pull-up at W 0.5 L 0.92 leaks 2.66 pA at tt and 4.17 pA at ff with its drain low (`make sim BENCH=device_leakage`), and the L 0.2 pull-ups of the D inverter and the shadow inverter add the rest. At ss_100C_1v60 junction leakage of the drain sidewalls dominates (about 1 pA per um of p+ sidewall and 0.6 pA per um of n+), so every internal net adds to it, and the cell leaks 2.4 times dfxtp_1. The shadow TG pull-up at L 0.15 costs about 2 pW at ff, the price of the faster capture.

## Late Q near setup

A D edge just after the 10% push-out point is still captured, but late, and the shadow latch agrees with Q, so ERR stays low. benches/tb_shadowff_late_q.spice sweeps a rising D from 400 ps to 40 ps before the edge in 5 ps steps, with 10 fF on Q. Every arrival runs in its own short transient, in which the two edges before the test edge store a high and then a low D. An arrival counts as late and silent when its CLK to Q exceeds 1.1 times that of the earliest arrival while ERR stays low. The log has one line per arrival. An arrival whose levels or CLK to Q cannot be measured, or whose Q or ERR lies between 10% and 90% of the supply, fails the run.

The figures come from `make sim BENCH=shadowff_late_q VIEW=Lay CELL=almon__shadowff_1` at commit f4972f0, on the 56-site layout.

| Corner | nominal CLK to Q | latest captured arrival | late and silent arrivals | worst excess |
|---|---|---|---|---|
| tt_025C_1v80 | 415 ps | -100 ps | 8 | 195 ps |
| ss_100C_1v60 | 695 ps | -180 ps | 10 | 647 ps |
| ff_n40C_1v95 | 297 ps | -65 ps | 7 | 99 ps |

At every corner the worst excess is at the latest captured arrival, no later arrival is captured, and ERR is high for each of those. On the 55-site layout the same bench counted 11, 11 and 8 arrivals (commit 1779431).

This is the second review's case S3. silent_shadowff_1 now counts such arrivals under the sign-off as `late`, for both D edges. The case stays open until the cell has a late-transition detector.

## Study: closing the late-Q band

### The band

benches/tb_shadowff_pushout.spice moves D to the new level from 320 ps before to 20 ps after the edge in 2 ps steps, after the hold history, with 10 ps slews and 10 fF on Q, and times Q and the slave node s from CLK (`make sim BENCH=shadowff_pushout VIEW=Lay CELL=almon__shadowff_1`, 57-site layout). The band runs from the 10% push-out arrival (t_open in this bench) to the latest arrival that the main flop still captures. Every arrival in it gives the right Q, later than 1.1 times the nominal CLK to Q, and ERR low, because the shadow latch takes the same D.

| Corner, D edge | nominal CLK to Q (s) | 10% push-out arrival | latest captured arrival | band | arrivals in the band (2 ps) | CLK to Q (s) at the latest captured arrival |
|---|---|---|---|---|---|---|
| tt_025C_1v80, rise | 405 ps (176 ps) | -142 ps | -100 ps | 42 ps | 22 | 560 ps (324 ps) |
| tt_025C_1v80, fall | 362 ps (192 ps) | -66 ps | -52 ps | 14 ps | 8 | 562 ps (326 ps) |
| ss_100C_1v60, rise | 697 ps (314 ps) | -216 ps | -180 ps | 36 ps | 19 | 1278 ps (811 ps) |
| ss_100C_1v60, fall | 594 ps (318 ps) | -134 ps | -92 ps | 42 ps | 22 | 1191 ps (751 ps) |
| ff_n40C_1v95, rise | 287 ps (123 ps) | -100 ps | -64 ps | 36 ps | 19 | 385 ps (212 ps) |
| ff_n40C_1v95, fall | 256 ps (132 ps) | -38 ps | -32 ps | 6 ps | 4 | 365 ps (208 ps) |

The band is set by the master latch's regeneration. When D changes just before the master closes, mb is left near its switching point, and the master's inverter and keeper pull it apart with a time constant tau; CLK to Q then grows as tau times the logarithm of the arrival's distance from the latest captured one. Fitted between 4 and 32 ps from that arrival, tau is 22 and 35 ps at tt (rising and falling D), 69 and 118 ps at ss and 12 and 16 ps at ff. The push-out therefore reaches 10% only some 2 to 4 tau before the capture boundary, and the slave node, which follows mb, moves up to 497 ps late at ss.

### Options

| | A: late-transition detector on the slave node | B: steeper master | C: comparator on Q at a reference time |
|---|---|---|---|
| How | a reference latch R takes s during a short aperture that ends at T_ref and holds it until the next aperture; the comparator reads R instead of Q, so a slave that moves after T_ref leaves R at the old level against the shadow latch's new one | a stronger master inverter and keeper, or less capacitance on m and mb, to shorten tau | Q sampled at a fixed time after the edge, compared with Q at the window close |
| Closes the band | yes, if T_ref lies after the slave's latest on-time move and before its move at 10% push-out | no: the band shrinks with tau but an arrival between the 10% point and the boundary always remains, so the silent sweep's late count stays above 0 | no: Q's delay grows with its load (Liberty's CLK to Q rise at tt runs from 388 ps at 0.5 fF to 854 ps at 61.8 fF), so a fixed time either flags on-time Q under a large load or misses late Q under a small one |
| Devices (estimate) | R as a differential nfet-pass latch on s and sb: 4 pass nfets and 4 in the cross-coupled pair; an inverter for the aperture's end; the qb inverter goes: about +8 transistors, 5 to 6 sites | master inverter nfet as two fingers and a wider pull-up: +1 to 2 transistors | as A, with Q as the sampled node |
| CLK to Q | Q loses the mux diffusion and the qb inverter's gates, so it gets faster by an amount not yet simulated | faster master, slightly | unchanged |
| Leakage | the qb inverter's pull-up at W 0.42 L 0.15 (6.7 pA of GIDL at ff with its drain low) goes; R adds one off nfet and one off pull-up per state, and the stacked pass nfets; about neutral | one more off nfet finger, +2 pA | as A |
| Window | t_open becomes the detector's reach, which must lie between the latest on-time arrival (t_open - m is still not flagged) and the 10% point | t_open unchanged | t_open load-dependent |

T_ref is the crux of A. It must come after the slave's move for on-time D and before its move at 10% push-out of Q at the smallest Liberty load, which is 0.1 times the CLK to Q at 0.5 fF later than nominal: 39 and 33 ps at tt (rising and falling D), 64 and 55 ps at ss and 28 and 23 ps at ff. w rises 22 and 6 ps after the nominal slave move at tt, 25 and 21 ps at ss and 7 and -2 ps at ff (tb_shadowff_w against the band bench's s). An aperture from w rising to one inverter after it therefore ends inside the allowed span at every corner in this estimate, by margins of about 10 to 30 ps, and R changes only while w is high, so the NOR's mask still covers it and ERR keeps its present arcs. Mismatch of the inverter and of R's sampling point eats into those margins.

### A tried in a copy of the netlist

A prototype of R (not drawn) was added to a copy of the extracted netlist: the qb inverter removed, the mux fed by R's two nodes, R as two cross-coupled inverters whose nodes a stack of three nfets (w, w through one more inverter, and s or sb) pulls low during the aperture. At tt it never took the slave's level, because the aperture from w rising to one inverter later lay inside the slave node's own transition: s rose from 10% to 90% of the supply in about 300 ps, and with s and sb both part way the two stacks fought. sb, the slave inverter's output, switches later and faster than s, and well after the mask, as the push-out bench gives at the nominal arrival:

| Corner, D edge | CLK to w | CLK to s | CLK to sb | CLK to Q | sb after w | sampling point on sb for 10% of CLK to Q at 0.5 fF, after w |
|---|---|---|---|---|---|---|
| tt_025C_1v80, rise | 190 ps | 176 ps | 265 ps | 405 ps | 75 ps | 114 ps |
| tt_025C_1v80, fall | 188 ps | 192 ps | 281 ps | 362 ps | 93 ps | 126 ps |
| ss_100C_1v60, rise | 332 ps | 314 ps | 482 ps | 697 ps | 150 ps | 214 ps |
| ss_100C_1v60, fall | 321 ps | 318 ps | 456 ps | 594 ps | 135 ps | 190 ps |
| ff_n40C_1v95, rise | 124 ps | 123 ps | 178 ps | 287 ps | 54 ps | 82 ps |
| ff_n40C_1v95, fall | 123 ps | 132 ps | 201 ps | 256 ps | 78 ps | 101 ps |

So R must sample sb, single-ended (a clocked inverter from sb with a keeper, as the shadow latch takes dn), in an aperture that opens with w and closes 80 to 215 ps after it, at a point that tracks the slave within about 10 to 30 ps over the corners. No net of the present cell switches there. The aperture's end needs a delay of its own, best a replica of the slave's path from clkp, which costs more than the estimate above: about +12 to +16 transistors.

A second prototype did that at tt: a clocked inverter from sb (three W 1.0 hvt pull-ups in series with sb, wb and the delayed w, three W 0.42 pull-downs with sb, w and its complement), a keeper at L 1.0 and an aperture from w to w through two inverters (the first with a pull-down at L 0.8 and 1.2). Its pull-up stack never set R for a rising Q inside the aperture, so every rising D was flagged, on time or not, and the extra gates on sb slowed CLK to Q rise from 405 to 444 ps. The sampling stage must therefore be lighter on sb and stronger than a three-high hvt stack. Both prototypes ran at tt only, on copies of the extracted netlist, and are not part of the design.

### Choice and review

The study first chose A, the late-transition detector on the slave, because it was the only one of the three that could bring the late count to 0 at every load and would take the comparator off Q as well. A fresh review, given only the requirements, the plan and this study, built A and a variant on copies of the extracted netlist and dropped it (design review, Review of the late-Q detector):

- R was never written. The aperture between w and its inverse peaks near 1.1 V for about 25 ps at tt, and in 54 runs over the three corners, pass widths of 0.42 to 1.68 um and pull-up lengths of 0.15 to 1.0 um, R never flipped, so ERR rose for on-time D.
- Pass devices on s and sb let R drag the slave node: CLK to Q grew by 40 ps, and a gate-input variant still cost 46 ps on a rising Q.
- The span itself is too narrow. Over CLK slews of 10 to 650 ps and both D edges, a reference taken from w must fall 8 to 25 ps after w at tt, 1 to 29 ps at ss and 10 to at most 19 ps at ff, for an ideal sampler, because w and the slave do not track the CLK slew alike.

We take the review's conclusion: no reference on the slave separates an on-time move from one at 10% push-out by more than about 10 ps at ff, which mismatch and any real sampler use up. The next candidate takes the reach from the D side instead, as almon__tdetff is to do: a detector on D's full-swing edges whose reach lies a stated margin before the main flop's 10% push-out point at every corner and slew, so that a D late enough to push Q out raises ERR whether or not the main flop takes it. It must itself be studied with numbers and reviewed before it is drawn, and the case stays open (signoff/pending).

What it must meet follows from the setup tables of the committed Liberty (the 10% push-out point, in ps before the edge, over CLK slews of 10, 282 and 651 ps and D slews of the same values):

| Corner, D edge | least | greatest | at 10 ps slews |
|---|---|---|---|
| tt_025C_1v80, rise | 50 | 327 | 148 |
| tt_025C_1v80, fall | -58 | 339 | 61 |
| ss_100C_1v60, rise | 67 | 506 | 249 |
| ss_100C_1v60, fall | -90 | 434 | 119 |
| ff_n40C_1v95, rise | 56 | 214 | 104 |
| ff_n40C_1v95, fall | -16 | 275 | 37 |

A detector with one fixed reach would have to lie before the greatest entry, and Liberty would then state that reach as the setup at every slew, up to 277 ps more than the main flop needs at tt (397 ps for a falling D). A D-side detector is therefore of use only if its reach follows the CLK and D slews as the master latch does, for example by watching dn, which carries D's slew into the master, and by opening from the clock buffers rather than from CLK itself. Neither B nor C can bring the late count to 0, and A could not be made to work, so no candidate yet meets the late count of 0 without padding the setup.

### D: an early latch on D

A fourth option takes the reach from the D side, as the review suggested, but with the main flop's own clock so that it tracks. An early latch takes D while CLK is low and closes at the rising edge like the master, only slower, so that it keeps the old D for every arrival from some lead before the master's 10% push-out point on. An early slave takes the early latch's value while w is high and holds it for the rest of the cycle. The comparator then flags two cases: the shadow latch against Q, as now, and the shadow latch against the early slave. A D that moves after the early latch closed leaves the early slave at the old level and the shadow latch at the new one, so ERR rises whether or not the main flop took D, and Liberty's setup becomes the early latch's reach. The comparison with Q stays, so that a D pulse which the main flop takes but neither latch keeps is still flagged.

| Block | Devices | W/L (um) |
|---|---|---|
| early latch, input | clocked inverter from D: pull-down clkn over D, pull-up CLK over D | n 0.42/0.15 (clkn), 0.42/0.3 (D); p 1.5/0.15 (both) |
| early latch, load | nfet capacitor on the latch node e, source and drain on VGND | 1.0/0.5 |
| early latch, hold | inverter e to eb, keeper from eb clocked by n1 (the delay element's first node) and CLK | 0.42/0.15, p 2.0/0.15; keeper 0.42/0.15 |
| early slave | clocked inverter from e on w and wb, inverter, keeper | p 1.0/0.15, n 0.42/0.15; keeper 0.42/1.0 |
| comparator | a second mux (the early slave's f and fb, selected by sh and shb) and an AOI21 in place of the NOR: ERR = not(w + x y) | as the first mux; AOI n 0.42/0.18 |

That is 25 devices more (81 in all) and the NOR's 4 become the AOI's 6. The pull-down's clock is clkn, the master's own, so that the early latch closes with the master at every corner and CLK slew; of the other pull-downs tried, those clocked from n1 (the delay element's node) and one clocked from clkn with a 0.6 um D device spread the rising lead by 68 to 100 ps over the corners. The pull-up is clocked by CLK itself, which keeps that load off clkp. The capacitor slows the latch node's fall (rising D) much more than its rise, because an nfet capacitor is large only while its gate is high.

A copy of the extracted netlist of the 57-site layout (commit 0dadda1) with these devices added, without the layout's wiring and with 1 fF on each new node, was swept with the deck of benches/tb_shadowff_band.spice: D moves from 260, 420 or 200 ps (tt, ss, ff) before the edge to 20, 40 or 8 ps before it in 4 ps steps, after the hold history, with 10 ps slews and 10 fF on Q. The present cell's columns come from the committed bench itself (`make sim BENCH=shadowff_band VIEW=Lay CELL=almon__shadowff_1`), which starts 300, 500 or 260 ps before the edge. The lead is the 10% push-out arrival (CLK to Q over 1.1 times that at the earliest arrival) less the earliest arrival that raises ERR; a positive lead means every late arrival is flagged.

| Corner, D edge | now: 10% push-out / latest captured / earliest flagged | now: lead | option D: 10% push-out / earliest flagged | option D: lead | CLK to Q at the earliest arrival, now / option D |
|---|---|---|---|---|---|
| tt_025C_1v80, rise | -140 / -100 / -96 ps | -44 ps | -128 / -152 ps | 24 ps | 406 / 419 ps |
| tt_025C_1v80, fall | -64 / -52 / -48 ps | -16 ps | -60 / -160 ps | 100 ps | 362 / 367 ps |
| ss_100C_1v60, rise | -240 / -180 / -176 ps | -64 ps | -224 / -276 ps | 52 ps | 675 / 696 ps |
| ss_100C_1v60, fall | -132 / -92 / -88 ps | -44 ps | -124 / -232 ps | 108 ps | 596 / 604 ps |
| ff_n40C_1v95, rise | -100 / -64 / -60 ps | -40 ps | -88 / -96 ps | 8 ps | 287 / 296 ps |
| ff_n40C_1v95, fall | -36 / -32 / -28 ps | -8 ps | -36 / -128 ps | 92 ps | 256 / 259 ps |

With option D the master's clkn carries one more gate, which moves its 10% point 4 to 16 ps closer to the edge; each lead is taken against the point of its own netlist. The sweep's late arrivals (right Q, CLK to Q over 1.1 times that at the earliest arrival, ERR low) fall from 2 to 16 per corner and edge to 0 at every corner and edge.

Costs against the present cell: CLK to Q 1 to 3% slower (the clkn gate and the larger CLK input); the setup, now the earliest flagged arrival instead of the 10% push-out arrival, moves by -4 to 36 ps for a rising D and 92 to 100 ps for a falling D; the ss rising window, now 1421 ps against the 1500 ps bound, would reach about 1457 ps; 25 devices, estimated at about 12 more sites (area ratio about 4.3; the layout trial below needed 85 sites); and the leakage of 25 more devices, not simulated (the ff ratio is now 1.3 pW under its limit).

First choice: D. It was the only option that brought the late count of this sweep to 0 at every corner, its lead followed the master over the corners within 44 ps (rise) and 16 ps (fall), and it reads D and the master's clock, not the slave, so no node of the main flop gets a load other than one gate on clkn. The sweep covered neither other CLK and D slews, nor the turn history, the layout's wiring or mismatch, and the ff rising lead of 8 ps was thin.

### Review of option D

A fresh review, given the requirements, the plan and this study with the prototype netlist, attacked option D on copies of the prototype and dropped it in this form (design review, Review of the early latch). Its fatal findings:

- The lead goes negative for a slow rising D: -19.8 ps at ss and -4.2 ps at tt with a 651 ps D slew (10 ps CLK), the late arrival itself simulated with ERR low. The early latch's pull-down is gated by D and conducts from about Vtn, while the master reads dn, whose inverter switches near the middle of the ramp, so a slow D reaches the early latch first. Taken from dn instead, the rising lead hardly moves with the D slew (109 to 103 ps at tt, 149 to 150 ps at ss, 88 to 82 ps at ff for D slews of 10 to 651 ps, unresized).
- At ff the early slave cannot be written high against its keeper while sh already holds the new level, so a false ERR stays for three more cycles (ERR at 1.04 VDD, f low); a keeper at L 2.0 um cleared it in the one run made.
- The capacitor that buys the rising lead also slows the early latch's write, so with CLK low for the Liberty minimum (213, 334, 163 ps) on-time rising D leaves e at 1.2 to 1.4 V and ERR rises on every cycle with D high. The early latch needs a low phase of 400, 650 and 250 ps. A lead bought by a slow latch is paid in the low phase as well as in the setup.

The serious ones: the falling lead grows with the CLK slew to 464 ps at tt and 588 ps at ss (CLK 651 ps), because the pull-up is gated by CLK itself, and the ss falling window then reaches 1578 to 1650 ps against the 1500 ps bound (a pull-up clocked from clkp cut that lead to 24 and 20 ps but slowed falling Q by about 6%); the ff rising lead is 1.4 to 7 ps at some slews, inside any mismatch; and, for the present cell too, at ss with CLK low for its 334 ps minimum the master only just resolves, so falling Q crosses at 1.31 to 1.36 times its nominal CLK to Q with ERR low (design review row E4). That last one is fixed in the present Liberty (Liberty, above).

What held: the mask race with 0.5 and 62 fF on Q and 0.5 and 24 fF on ERR, both histories, normal and minimum phases (ERR at most 0.014 VDD for on-time D); the window close at a CLK fall with the high phase at its minimum; start-up at tt and ss (ERR valid from the first edge in 48 forced states per corner); D pulses at tt and ss (each pulse the main flop took raised ERR); and the CLK to Q cost (2.8% for a rising Q at tt and ff).

### Option D from dn

The review's fix was tried on the same kind of prototype: the early latch's clocked inverter takes dn, both halves close with the master (pull-down on clkn, pull-up on clkp) and its keeper is clocked by clkn and clkp. With the nfet capacitor at 0.42/1.2 um and the inverter pull-up at 2 x 1.0/0.15 um the rising lead at 10 ps slews is 40, 44 and 36 ps (tt, ss, ff), within 8 ps over the corners, and the falling lead is 116, 184 and 88 ps. Without the larger inverter (1 x 1.0/0.15 um) the rising lead drops to 16, 8 and 20 ps, and with half the capacitor as well to -4, -24 and 4 ps. The extra gates on clkp and dn slow the main flop: CLK to Q at the earliest arrival rises from 406 to 422 ps (rise) and 362 to 382 ps (fall) at tt and from 675 to 702 ps and 596 to 630 ps at ss, which would take the ss CLK to Q ratio from 1.20 to about 1.27, over the specification's 1.25. These runs are at 10 ps slews after the hold history (benches/tb_shadowff_band.spice on copies of the extracted netlist of commit 0dadda1). With the early slave's keeper at L 2.0 um as well, two of the review's cases were run again. A slow D (651 ps) no longer escapes: the rising lead is 28 ps at tt and 32 ps at ss, where the present cell's is -68 ps at ss (the falling lead 108 and 188 ps). The low phase still fails: benches/tb_shadowff_lowq.spice on the same netlist gives ERR at 94 to 102% of VDD at every edge with CLK low for the present minima (264, 416 and 189 ps) and for the previous ones, at every corner, and under 1.4% with a 2 ns low phase. A lead that comes from a slow write is paid in the low phase wherever the latch reads D, so the next form must close the early latch earlier rather than write it more slowly. The turn history, the other slews and mismatch were not run.

### Layout

The early latch and the early slave do not fit the present floorplan. The main flop's master and slave already carry two nets from the left of the cell to the shadow latch (dn and wb), with the six met1 tracks and two li1 bars used by their own nets. Option D needs a third: e, or f if the early slave sits on the left, because the early latch needs D, CLK and clkn from the left and the early slave needs w and the compare needs sh and shb on the right. With the schematic of option D and its columns in the generator (a trial, not committed), every order tried stopped on a net that neither li1 nor met1 could take: e or mb across the main flop with the early latch on the left; Q's pin access with the early latch (from dn) right of the slave; and with the early latch between the slave inverter and the Q inverter, f, y, wb, mux or qb in the shadow latch and comparator, in each of the 82 orders of the shadow latch, early slave, two muxes and AOI that a search of all 120 reached in 20 minutes. The cell would be 84 to 85 sites (about 5.3 times dfxtp_1). A layout of option D therefore needs the main flop laid out again with room for through nets, as its CLK to Q and sleep leakage need anyway (clock inverters among the devices they drive, clkn, clkp and Q short), or li1 routes that the one-row column generator does not draw.

### Where this leaves the late band

No drawn detector closes the band yet, and the cell's circuit and layout are unchanged. The next candidate is option D from dn, sized for a lead of at least the mismatch allowance at every slew and for a write within the low phase, drawn together with the main flop's new layout; it needs its own review of the low phase, the ff early slave and the falling lead over CLK slews. The case stays open (signoff/pending).
