# almon__shadowff: shadow-latch error flop

The shadow-latch flop is a static master-slave D flop with a second, slower look at D. A shadow latch stays transparent for a short window after every rising CLK edge and holds D as it was when the window closed. When the window closes, a comparator checks the shadow latch against Q. If they differ, D changed after the main flop's setup time but before the window closed, and ERR is asserted until the next rising edge clears it.

At drive 1 the cell has 63 transistors in 59 sites (27.14 um by 2.72 um, 73.821 um2, 3.69 times sky130_fd_sc_hd__dfxtp_1). Every pull-up is a pfet_01v8_hvt and every pull-down an nfet_01v8.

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
| main flop | almon_mainff | 27 | clock inverters (clkn, clkp), D inverter (dn), master TG, inverter and keeper, slave TG, inverter and keeper, Q inverter |
| delay element | almon_delay | 6 | three inverters from CLK giving the delayed, inverted clock clkd; only the second has a long pull-up (L 0.92 um) |
| window generator | almon_wgen | 6 | wb = NAND(CLK, clkd), w = not wb; w is high for the delay element's delay after each rising edge |
| shadow latch | almon_shadow | 14 | clocked inverter from dn into shb while w is high (two fingers), inverter from shb to sh, keeper from sh into shb while w is low |
| comparator | almon_cmp | 10 | qb = not Q, a mux that passes Q when shb is high and qb otherwise, ERR = NOR(mux, w) |

The mux output is low exactly when the latched D differs from Q. The NOR holds ERR low while w is high, which masks the main flop's own update at the edge, and releases it when the window closes.

## Sizes

W and L are in um. Devices on the CLK to Q path keep L 0.15.

| Devices | nfet W/L | pfet W/L |
|---|---|---|
| clock inverters | 0.42/0.15 | 0.64/0.15 |
| D inverter | 2 x 0.42/0.15 | 2 x 1.0/0.2 |
| master TG, keepers | 0.42/0.15 | 0.42/0.15 |
| master inverter | 0.42/0.15 | 0.75/0.15 |
| slave TG | 0.42/0.15 | 0.42/0.15 |
| slave inverter | 0.42/0.15 | 1.0/0.15 |
| Q inverter (drive 1) | 2 x 0.42/0.15 | 1.0/0.15 |
| delay element, stages 1 and 3 | 0.42/0.18 | 1.0/0.25 |
| delay element, stage 2 | 0.42/0.18 | 0.5/0.92 |
| window NAND | 0.42/0.15 | 1.0/0.25 |
| w inverter | 0.42/0.18 | 1.0/0.18 |
| shadow clocked inverter, each finger | 0.42/0.15 (w) in series with 0.42/0.15 (dn) | 1.0/0.15 (wb) in series with 1.0/0.15 (dn) |
| shadow inverter | 0.42/0.15 | 1.0/0.2 |
| shadow keeper | 0.42/0.18 | 0.42/0.15 (sh and w) |
| qb inverter | 0.42/0.18 | 0.42/0.15 |
| comparator mux | 0.42/0.15 | 1.0/0.25 |
| comparator NOR | 0.42/0.18 | 0.42/0.15 (w), 1.0/0.25 (mux) |

The sizes follow the leakage bins of the kit's models rather than the textbook levers (design review rows N1 and N2).

- An off pfet_01v8_hvt whose drain is low leaks mostly by GIDL, and that current depends on the size bin more than on the width. With the drain at 0 V and no junction areas, W 1.0 at L 0.25 leaks 1.83 / 1.64 / 2.01 pA (tt / ss / ff), W 1.0 at L 0.2 1.94 / 1.70 / 2.54 pA, W 1.0 at L 0.15 3.31 / 2.29 / 6.80 pA and W 0.42 at L 0.15 4.06 / 2.27 / 6.72 pA (`make sim BENCH=device_leakage`, benches/tb_device_leakage.spice). Pull-ups whose drain is low in sleep are therefore W 1.0 at L 0.25 where speed allows, and L 0.2 where the shadow latch needs it.
- An off nfet_01v8 at W 0.42 leaks 1.7 to 2.0 pA at every corner from L 0.15 to 0.2, and 5.8 pA at ss from L 0.25; at W 0.55 and 0.84 (L 0.15) it leaks 4.5 and 4.2 pA at ss against 1.7 pA at W 0.42, and about the same as W 0.42 at tt and ff (the same bench, drain at VDD). Every nfet is 0.42 wide, and wider pull-downs are fingers.
- The delay element's only long pull-up is in stage 2, because only its rising edge sets the window close. Stages 1 and 3 have low outputs only while CLK is high, so their pull-ups need no long L. L 0.45 to 0.6 at W 0.42 to 0.45 is refused because ngspice stops on it at ss (review row R4), so stage 2 is W 0.5. Its L of 0.92 um sets the window long enough for the shadow latch to finish catching up with on-time D before a late D can reach it (Close edge and history, below).
- The D inverter pull-up and the shadow inverter are L 0.2, which costs 0.3 pW at tt and 1.5 pW at ff against L 0.25 and shortens the shadow latch's catch-up. The clocked inverter's clock devices sit at the supplies and its dn devices at shb, and its two fingers and the D inverter's second nfet finger set how quickly the latch follows a slow D (Close edge and history, below).

## Layout and pins

The generator (gen/) draws the devices as one row of columns, from left to right: the clock buffers and delay stage 1, the window NAND with the clkp buffer, delay stages 3 and 2, the main flop, the shadow latch with the w inverter at its right, and the comparator with the ERR NOR. The slave inverter comes before the Q inverter, so that s and sb stay off the Q pin, and the NOR shares its supply column with the qb inverter, which puts ERR at the right edge. Each clock device of the shadow latch's clocked inverter shares its gate column with a device of the same clock in the other row (the keeper's or the w inverter's), and the mux's Xna and Xpb share the middle mux column. Poly joins the two gates of the D inverter and the two n fingers of the Q inverter, so each has one contact, and the Q column is spaced as pads because the joined gate beside it has no li1.

Nets are routed on li1 where it reaches and on met1 otherwise. Li1 bars cross the channel at y = 1.53 and 1.87 um over gate strips that stop 0.17 um below them. Met1 takes the six tracks of the sky130hd grid between the rails (y = 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um) with 0.14 um wires and 0.29 by 0.23 um pads round each mcon, as in the kit's cells. The cell has no met2, and a net that fits neither layer stops the build with its name and span. The cell must also fit between two of the platform's taps, which OpenROAD places every 28 um of a row: at 62 sites the test block's detailed placement failed.

Every signal pin is the li1 strip of its column, on the li1 track grid (x = 0.23 + 0.46 k um). The router keeps two met1 tracks on each pin clear of the cell's met1, with room for an mcon and for the 0.32 by 0.26 um via1 met1 of a router above, and a met1 pad beside a pin stays at least 0.43 um from it. After routing the generator prints every track on which such a via still fits:

| Pin | li1 x1, y1, x2, y2 (um) | Access points, x; y (um) |
|---|---|---|
| CLK | 0.605, 0.765, 0.775, 1.955 | 0.69; 1.53, 1.87 |
| D | 7.045, 0.765, 7.215, 1.955 | 7.13; 1.19, 1.87 |
| Q | 15.785, 0.265, 15.955, 2.455 | 15.87; 1.53, 1.87 |
| ERR | 26.365, 0.765, 26.535, 2.455 | 26.45; 0.85, 1.19, 1.53, 1.87, 2.21 |

The tracks and the pin grid are symmetric about the row, so the points hold in every flip. The LEF comes from Magic's `lef write` without -hide, so each pin shows its li1 and the met1 of its own net, and OBS holds only the li1 and met1 that are drawn.

The test block (doc/block.md) places and routes ten of these cells with OpenROAD-flow-scripts on sky130hd in every CI run, and `signoff run` checks the routed result.

## Window timing

The window opens when w rises and closes when it falls. The figures come from `make sim BENCH=shadowff_w` (benches/tb_shadowff_w.spice, 50 ps CLK ramp, D held low) on the 59-site layout, at commit cd96780.

| Corner | w rises after CLK, schematic / extracted | w falls after CLK, schematic / extracted |
|---|---|---|
| tt_025C_1v80 | 151 / 240 ps | 689 / 980 ps |
| ss_100C_1v60 | 250 / 412 ps | 1108 / 1615 ps |
| ff_n40C_1v95 | 103 / 158 ps | 459 / 637 ps |

The extracted window is both later and longer. wb crosses the main flop on met1 to the shadow latch, w drives the clocked inverter's two n clock devices and the keeper besides the NOR, and the delay element's output nets carry their wiring too, so the sizes were chosen on the extracted netlist. A window NAND next to the shadow latch would shorten the late opening.

## Masking race

At the rising edge the slave node s moves before the mask (w) rises, at every corner. A comparator on the slave node would therefore glitch at every edge. The comparator reads Q and qb, which move well after the mask.

| View, corner | s moves before w rises | Q moves after w rises | highest ERR for on-time D |
|---|---|---|---|
| schematic, tt_025C_1v80 | 93 ps | 59 ps | 1.1% of VDD |
| schematic, ss_100C_1v60 | 146 ps | 89 ps | 1.1% of VDD |
| schematic, ff_n40C_1v95 | 63 ps | 48 ps | 1.2% of VDD |
| extracted, tt_025C_1v80 | 154 ps | 72 ps | 0.8% of VDD |
| extracted, ss_100C_1v60 | 255 ps | 118 ps | 0.8% of VDD |
| extracted, ff_n40C_1v95 | 101 ps | 56 ps | 0.8% of VDD |

Both margins are the lesser of the rising and falling Q cases, measured from the 50% point of w to 10% of the swing of s or Q. They come from `make sim VIEW=Sch` and `make sim VIEW=Lay` (benches/tb_shadowff.spice, 10 fF on Q, 50 ps CLK slew) in the run of .ci/run at commit cd96780, with ngspice in ngbehavior=hsa as `make sim` runs it. The margin to Q is least at ff (48 ps on the schematic), because w also drives the clocked inverter's n clock devices and the keeper.

## Function

benches/tb_shadowff.spice drives CLK with a 4 ns period and checks, from the second edge on, that Q captures on-time D of both polarities, that ERR stays low for on-time D, that ERR rises for D arriving 100 ps after the edge (inside the window) and that the next edge clears it. tests/bench/test_shadowff_function.sh judges the logs of both views at all three corners, and in the run of .ci/run at commit cd96780 all 36 checks pass.

| View, corner | CLK to ERR for D 100 ps late |
|---|---|
| schematic, tt_025C_1v80 | 878 ps |
| schematic, ss_100C_1v60 | 1411 ps |
| schematic, ff_n40C_1v95 | 590 ps |
| extracted, tt_025C_1v80 | 1187 ps |
| extracted, ss_100C_1v60 | 1959 ps |
| extracted, ff_n40C_1v95 | 778 ps |

CLK to ERR here is taken for D 100 ps after the edge, so it is not the Liberty arc. The Liberty arc is taken with D at t_close - m (m as in the window bench) at the first D slew, for the slower of a rising D with Q at 0 and a falling D with Q at 1, which is the falling D at every corner. ERR rises only when the window closes, and near the close the shadow latch resolves slowly, so a D flagged between t_close - m and t_close raises ERR later than the arc: an ERR path timed with the arc has less slack for those arrivals than STA reports. The arc for the latest flagged arrival is not built (the pending case tdetff_err_arc).

## Liberty

The characteriser (char/) runs on the netlist that `signoff extract` writes and produces lib/almon__CORNER.lib with `make lib` and `make views`. ngspice reads the models with ngbehavior=hsa, as the kit's spinit and the sign-off do. The figures below are the first table entries (10 ps slews, smallest load) of the Liberty committed at commit 3deebc4, on the 59-site layout.

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| CLK to Q rise / fall | 389 / 338 ps | 643 / 560 ps | 280 / 237 ps |
| CLK to ERR rise / fall | 1252 / 298 ps | 2088 / 516 ps | 815 / 192 ps |
| setup, D rise / fall | 111 / 80 ps | 179 / 147 ps | 79 / 49 ps |
| hold (t_close), D rise / fall | 633 / 776 ps | 1049 / 1277 ps | 397 / 500 ps |
| CLK high / low minimum | 905 / 254 ps | 1503 / 393 ps | 579 / 182 ps |
| leakage, mean of four states | 19.4 pW | 68.2 pW | 53.6 pW |
| CLK / D capacitance | 7.1 / 4.7 fF | 6.9 / 4.6 fF | 7.2 / 4.9 fF |

The input capacitances are several times dfxtp_1's, because CLK also drives the delay element and the window NAND, the D inverter has two W 1.0 um pull-up fingers and two nfet fingers, and dn drives the shadow latch's clocked inverter. The falling D closes later than the rising D, because the clocked inverter pulls shb down through two nfets and up through two hvt pfets.

t_close is the latest arrival of a linear D ramp that still raises ERR after either history, Q and the shadow latch holding at the edge or turning over at it: each search ends on the first arrival without ERR, and Liberty states the earlier of the two histories less the search's 1 ps and a guard of 2 ps for the silent sweep's time steps (review row B9). Detection is stated up to t_close - m, as the window bench checks it. Between t_close - m and t_close, a D with slow edges from a real driver can fail, ending with Q at the old level and ERR low: a kit cell's output edge has a tail, which reaches the D inverter's threshold later than a linear ramp of the same slew. The minimum low phase is the shortest one after which D at t_open - m (the latest on-time arrival, m as in the window bench, at the first D slew of the setup table) is stored, with Q inside its 10% push-out limit and ERR under 10% of VDD, after both histories; when the low phase is shorter than t_open - m, D comes in the high phase before. The minimum high phase is the shortest one after which a linear D of the first D slew at t_close - m still raises ERR after both histories, plus 10%, so that a D from a kit buffer at t_close - m is flagged too (window_last_shadowff_1, review row B13).

The low minimum is set by the main flop, not by the delay element's recovery. With D settled 600 ps before the edge (benches/tb_shadowff_low.spice, `make sim BENCH=shadowff_low VIEW=Lay CELL=almon__shadowff_1` on the 59-site layout, low phases of 120 to 400 ps), the window opens again for low phases from 170 ps at tt (260 ps at ss, and at 120 ps, the shortest run, at ff), and ERR then flags that Q kept the old level; Q takes the new level from 190 ps for a rising D and 210 ps for a falling D at tt (300 and 360 ps at ss, 150 ps for both at ff). Below the window's own limit Q and the shadow latch both keep the old level and ERR stays low, which only a low phase far under its minimum can cause. A faster delay element would therefore not shorten the low minimum; a faster clock inverter pull-up, which opens the master sooner, would.

Q taking the new level is not enough, because a master that opens late is left near its switching point and resolves late, so the low-phase search also requires Q inside its 10% push-out limit, with D at the first D slew of the setup table, as t_open was found (design review row E4). benches/tb_shadowff_lowq.spice (`make sim BENCH=shadowff_lowq VIEW=Lay CELL=almon__shadowff_1`) runs eleven edges with 2 ns high phases, D settled 1.45 ns after the edge before, and 10 fF on Q, and times every edge at which Q turns (worst of the three turns of each kind; the highest ERR is the largest over the run). It runs the minima of the previous Liberty (commit e2e30df) and of the present one on the 59-site layout (at commit cd96780):

| Corner | low phase | CLK to Q rise / fall | against a 2 ns low phase | highest ERR |
|---|---|---|---|---|
| tt_025C_1v80 | 264 ps (previous) | 423 / 371 ps | 1.05 / 1.01 | 0.8% of VDD |
| tt_025C_1v80 | 254 ps (now) | 429 / 373 ps | 1.06 / 1.01 | 0.8% of VDD |
| ss_100C_1v60 | 416 ps (previous) | 700 / 624 ps | 1.05 / 1.03 | 0.8% of VDD |
| ss_100C_1v60 | 393 ps (now) | 712 / 634 ps | 1.07 / 1.04 | 0.8% of VDD |
| ff_n40C_1v95 | 189 ps (previous) | 302 / 259 ps | 1.04 / 1.00 | 0.7% of VDD |
| ff_n40C_1v95 | 182 ps (now) | 306 / 260 ps | 1.05 / 1.00 | 0.8% of VDD |

The window bench's glitch_minlow case uses these minima. The tt minimum is 1.22 times dfxtp_1's 208 ps. tests/char/test_second_low.sh checks the tt entry with a deck of its own: Q rises 364 ps after the stated low phase against a limit of 377 ps.

The constraint searches step towards the point where the margin of each run (Q's time inside its push-out limit, the shadow latch's lean after the window closes, ERR's level) crosses zero and then close a 1 ps bracket, at trtol 4 with device bypass, while the tables and the close searches keep trtol 1. The delay tables run five CLK edges per point (Q falls, ERR rises for a late rising D, ERR clears, Q rises, ERR rises for a late falling D). In the run of .ci/run at commit cd96780, pinned to two cores, the flop took 504, 512 and 486 runs and 207, 208 and 196 CPU seconds at tt, ss and ff, and the merge gate 15 to 18 s, against the characteriser's budget of 120 s, which the flop exceeds on this machine. The CLK to Q rise is the slower of the error-free state and the cycle right after a flagged error, because ERR clears at the same edge.

ERR is described by a second ff group whose state is set at every rising edge and whose inverted output is ERR, so ERR is high at power-up as in the cell. `signoff run` passes liberty, logic and arcs at all three corners.

## Window

benches/window.tcl reads t_open and t_close of each D edge from the committed Liberty and launches D at each edge plus and minus the margin m, the larger of 10 ps and 5% of the lesser window, with 5 fF on Q and 2 fF on ERR. Each case has a reset edge and a test edge; the close cases run after the hold history and after the turn history (Q and the shadow latch turning over at the test edge). Every deck caps the time step at 10 ps, as the silent sweep does near the window edges (review row B9). It runs as three benches of the sign-off:

- window_shadowff_1, at the first slews of the tables (10 ps CLK and D). With CLK high for its minimum, D comes at t_close - m (err_minhigh) and at 0.7 of that minimum as well (err_shorthigh); with CLK low for its minimum, D comes at t_open - m, the latest on-time arrival (glitch_minlow).
- window_last_shadowff_1, at the last slews (651 ps CLK and D): the close cases, and CLK high for the last minimum of its table with D at t_close - m after both histories, from a linear 10 ps ramp and from sky130_fd_sc_hd__buf_1 (err_minhigh). A short run of its own finds the buffer's delay and its 20% to 80% slew at the D pin with CLK high; its input moves that delay before the arrival, t_close and m are read at the D pin's slew, and each D must cross half of VDD within 2 ps of its arrival. A CLK pulse shorter than its ramps is drawn as the characteriser draws it, the two ramps added, so it never reaches the rail.
- window_arc_shadowff_1, CLK to ERR rise at the first loads and at the first and last CLK slews of the ERR table, for a late rising D with Q at 0 and a late falling D with Q at 1, each at t_close - m of the first D slew. err_rise_ratio is the slower D edge's delay over the Liberty arc, and must lie within 5% (the looser of 5% and 2 ps at these delays).

In the sign-off of the run of .ci/run at commit cd96780 (two cores), on the extracted netlist:

| Figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | Specification |
|---|---|---|---|---|
| err_before, err_after | 0 | 0 | 0 | at most 0 |
| window_ps (rise / fall) | 743.7 / 856.4 | 1227.8 / 1424.5 | 476.2 / 549.3 | 300 to 1500 ps |
| err_open | 0 | 0 | 0 | at least 1 |
| err_close | 1 | 1 | 1 | at least 1 |
| err_minhigh | 1 | 1 | 1 | at least 1 |
| err_shorthigh | 0 | 0 | 0 | at most 0 |
| glitch_minlow | 0 | 0 | 0 | at most 0 |
| last slews: err_close, err_after, err_minhigh | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | at least 1, at most 0, at least 1 |
| err_rise_ratio, 10 / 651 ps CLK | 0.9992 / 0.9984 | 0.9996 / 0.9987 | 0.9986 / 1.0000 | 0.95 to 1.05 |
| CLK to ERR, rising / falling D, 10 ps CLK | 1113.5 / 1251.0 ps | 1842.1 / 2087.1 ps | 724.6 / 813.7 ps | |
| kit buffer at D: delay, rise / fall | 76.1 / 61.9 ps | 107.5 / 91.0 ps | 61.8 / 47.0 ps | |
| kit buffer at D: slew, rise / fall | 66.2 / 28.3 ps | 87.4 / 42.1 ps | 58.6 / 21.3 ps | |
| CPU: first set; last set with the buffer run; arc | 29.9, 45.5, 10.3 s | 34.4, 52.8, 14.0 s | 31.3, 41.6, 9.4 s | |

err_open misses because D just after the 10% push-out point is still captured, late, and the shadow latch agrees (case S3, signoff/pending). The falling D's ERR is the slower at every corner, because the clocked inverter writes a falling D later; the rising D's ERR comes 10% to 12% before the arc.

## Silent sweep

silent_shadowff_1 (benches/silent.tcl) looks for the one failure an error flop must never have, a wrong Q with ERR low. It reads t_open and t_close of each D edge and CLK to Q of each Q edge from the committed Liberty, at the first constraint slew (10 ps) and at the bench's 10 fF on Q. D and CLK are ramps of that slew. D arrives from t_open - 200 ps to t_close + 100 ps in 25 ps steps, with 2 ps steps within 20 ps of t_open and of t_close, after each of two histories:

- hold: Q and the shadow latch hold the old level at the test edge.
- turn: the two edges before store the new level and D returns to the old one in the low phase before the test edge, so Q and the shadow latch turn over at the test edge before the late D comes.

Every arrival is a short transient of three CLK edges. The half period is the latest t_close plus 100 ps and two CLK to Q delays, rounded up to 0.5 ns and never below either CLK minimum, which gives periods of 4, 6 and 3 ns at tt, ss and ff. Q and ERR are read 150 ps before the next edge.

| Figure | Counts the arrivals that |
|---|---|
| silent | end with a wrong Q and ERR low. Q is right at the new level for arrivals up to t_close and at the old level after it |
| late | move Q to the new level, after the hold history, later than 1.1 times the Liberty CLK to Q, with ERR low |

D pulses of both polarities start 25 ps before the latest arrival that the main flop captured for the same D edge and history, and are 20 to 200 ps wide in 20 ps steps. A pulse must leave Q at the level D returns to, or raise ERR. The main flop takes no pulse under 200 ps at ss, because a pulse has to reach from its setup point to past the edge, so widths of 250 to 400 ps are run as well. Those wider than both 200 ps and the narrowest captured pulse are not counted, because their trailing edge falls where the steps are judged already. A Q or ERR between 10% and 90% of the supply, a missing level or CLK to Q, a Q at the wrong level before the edge, an unparsed line or an ngspice error fails the bench.

Each corner runs two ngspice processes (steps, then pulses), each with a .control loop. The time step is at most 10 ps for the step arrivals within 20 ps of t_open or t_close and at most 50 ps otherwise. At 50 ps everywhere the ff close edge of a rising D came 10 ps earlier than with 2 ps steps and trtol 1, and arrivals that the cell flags were counted silent; 10 ps steps put it within 2 ps of the 2 ps steps (review row B9).

In the sign-off of the run of .ci/run at commit cd96780 (two cores):

| Corner | silent | late | worst late arrival | CPU |
|---|---|---|---|---|
| tt_025C_1v80 | 0 | 8 | falling D at -70.5 ps, CLK to Q 529 ps, 1.44 times Liberty | 241 s |
| ss_100C_1v60 | 0 | 18 | falling D at -122.2 ps, CLK to Q 1200 ps, 1.97 times Liberty | 346 s |
| ff_n40C_1v95 | 0 | 3 | falling D at -45.2 ps, CLK to Q 322 ps, 1.25 times Liberty | 178 s |

No step and no counted pulse is silent. Every late arrival is a D just after the push-out setup, captured late while the shadow latch agrees (case S3, signoff/pending). The CPU is that of the two ngspice processes of each corner, 334, 422 and 292 steps and 56 pulses.

With device mismatch the close edge moves. `signoff sim signoff/almon.toml silent_shadowff_1 --corner tt_025C_1v80 --samples 10` runs the sweep on ten samples of the kit's mismatch models with the sign-off's fixed seeds; on this machine at commit 3deebc4, six samples give silent 0 and the others 3, 3, 15 and 17, every one of them a step within 10 ps before Liberty's t_close (the earliest a rising D at 623 ps against t_close 633 ps), after both histories; late is 5 to 14 per sample. This is a score, not a gate. Liberty states the nominal t_close, and a sample whose window closes earlier loses the last arrivals before it, so the flop is not yet free of silent errors under mismatch: t_close needs a guard of the close edge's spread, or a window whose close varies less (review row B11). The sign-off's own mismatch rows run the window bench on the same ten samples: err_close holds in every sample, and err_after fails in one (sample 7), whose window closes more than m after t_close.

## Close edge and history

When the window opens, the shadow latch still holds the value of the previous window, so for on-time D that differs from it, shb and then sh must first turn over (the catch-up). The delay element's slow pull-up (L 0.92 um) lengthens the window so that the catch-up ends well before a late D can reach the latch, and the D inverter and shadow inverter pull-ups at L 0.2 shorten it.

The latch is written by a clocked inverter from dn rather than through a transmission gate. A transmission gate connects the latch's old charge to dn when the window opens. With a slow D the D inverter sits near its switching point for much of the window and cannot hold dn against that charge, so dn and the latch are pushed towards the level the latch held from the cycle before, which after a turning cycle is the level a late D moves to. The clocked inverter's gates take no charge back, and its two fingers and the D inverter's second nfet finger let the latch follow a slow dn closely enough that the close hardly depends on what the latch held before.

benches/tb_shadowff_close.spice bisects the latest arrival that still leaves ERR high before the next edge, after the hold history (Q and the shadow latch hold at the edge) and after the turn history (the two edges before store the new level and D returns to the old one 1.5 ns before the edge). It runs every pair of the Liberty constraint index (10, 282 and 651 ps, CLK by D) as straight ramps, with 10 fF on Q and 20 ps time steps (`make sim BENCH=shadowff_close VIEW=Lay CELL=almon__shadowff_1`, on the extracted netlist of the 59-site layout). The table gives how much later the turn history closes than the hold history at the first slews, and the greatest over the nine pairs, which is at 651 ps CLK and D for every entry but the ss falling D (CLK 10 ps, D 651 ps). m is the window bench's margin.

| Corner, D edge | 10 ps slews | greatest | m |
|---|---|---|---|
| tt_025C_1v80, fall | 0.3 ps | 2.3 ps | 37.2 ps |
| tt_025C_1v80, rise | 2.6 ps | 10.5 ps | 37.2 ps |
| ss_100C_1v60, fall | 3.0 ps | 3.6 ps | 61.4 ps |
| ss_100C_1v60, rise | 4.6 ps | 9.2 ps | 61.4 ps |
| ff_n40C_1v95, fall | -1.3 ps | 4.0 ps | 23.8 ps |
| ff_n40C_1v95, rise | 3.3 ps | 15.8 ps | 23.8 ps |

Liberty states the earlier of the two closes less 3 ps (Liberty, above), so that a linear D ramp up to t_close raises ERR after both histories; detection is stated up to t_close - m, because a D from a real driver can close earlier. After the turn history a D up to 16 ps later still raises ERR (ff, rising D, 651 ps CLK and D), which is a false error, never a missed one. err_after at t_close + m after both histories shows that the margin covers it at the first slews of the tables (window_shadowff_1) and at the last (window_last_shadowff_1), and the bench above covers the seven pairs in between.

## Second opinions

Each kind of Liberty figure that the sign-off does not simulate again, and the two main arcs, are compared at one point with a deck written apart from the characteriser (tests/char/second_opinion.tcl, tt_025C_1v80, first slews and loads). t_close is compared at every corner, after both histories and for both D edges, with a deck of its own (tests/char/second_close.tcl). The figures below are from the tests of the run of .ci/run at commit cd96780.

| Figure | Comparison | Test | Result |
|---|---|---|---|
| CLK to Q rise, slower start | same arc in the deck, from the cycle after an error | test_second_err_arc | 388.9 ps against 389.0 ps |
| CLK to ERR rise | D at t_close - m, the slower of a rising D with Q at 0 and a falling D with Q at 1 | test_second_err_arc | 1253 ps (falling D; a rising D gives 1114 ps) against 1252 ps |
| Q rise internal energy | supply charge less leakage and the load's CV2 | test_second_energy | 0.1716 pJ against 0.1714 pJ |
| leakage, state !CLK&D&!Q | operating point with gmin at 1e-15 | test_second_leakage | 17.16 pW against 17.16 pW |
| setup, D rise | D 2 ps before and 3 ps after the table value, against 1.1 times the reference CLK to Q | test_second_setup | 3 ps after exceeds the limit (386.2 ps against 376.5 ps); 2 ps before gives 382.2 ps, also over it, so the table is about 5 ps short (listed miss) |
| hold (t_close), D rise, Q holding | D 3 ps after and before the table value | test_second_hold | ERR 0.14 V after, 1.8 V before |
| t_close, both D edges, both histories, every corner | D half the window bench's margin before and after the table value | test_second_close | ERR over 0.9 of VDD before and under 0.1 after in all 24 runs, with half-margins of 18.6, 30.7 and 11.9 ps at tt, ss and ff |
| CLK high minimum | late D at t_close - m with CLK high for the table value and for 0.7 of it | test_second_pulse | ERR 1.8 V at the full width, 0 V at 0.7 of it |
| CLK low minimum | CLK to Q at the next edge after the stated low phase, against its push-out limit | test_second_low | Q 364 ps after the edge, against a limit of 377 ps |

## Against dfxtp_1

compare_shadowff_1 (benches/compare_shadowff_1.spice) runs under `signoff run` on the extracted netlists of both cells, with a 50 ps slew and 10 fF on Q. D toggles 1.5 ns after each edge, after t_close at every corner, and a measured cycle with ERR over 10% of VDD voids the ratios. In the sign-off of the run of .ci/run at commit cd96780:

| Corner | CLK to Q ratio | leakage, pW (cell / dfxtp_1) | leakage ratio | energy ratio | ERR peak |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.16 | 19.4 / 15.3 | 1.27 | 2.95 | 0.8% of VDD |
| ss_100C_1v60 | 1.19 | 68.2 / 28.1 | 2.43 | 2.99 | 0.8% of VDD |
| ff_n40C_1v95 | 1.14 | 53.6 / 39.6 | 1.35 | 2.91 | 0.8% of VDD |

CLK to Q is the worse of the rising and falling ratios. Energy is per clock cycle with D toggling every cycle; the window pulse, the delay element, the shadow latch's clocked inverter and the comparator toggle every cycle as well. The ratio meets the specification's 1.25 at every corner, and the ss leakage ratio misses 1.5 (signoff/pending).

## Sleep leakage by block

Leakage is the mean over the four states of D and the stored bit with CLK low. Each block runs on its own supply with its inputs held at their sleep values, and dfxtp_1 is the netlist that `signoff extract` writes, so that both sides carry their diffusion areas. The whole cell in the same states agrees with the sum of its blocks within 5%. Figures are in pW, from `make sim BENCH=shadowff_leakage VIEW=Sch` on the sizes of the 59-site layout, at commit cd96780.

| Block | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| main flop | 13.3 | 34.6 | 36.1 |
| delay element | 1.6 | 5.7 | 4.3 |
| window generator | 0.7 | 4.9 | 2.7 |
| shadow latch | 1.7 | 17.4 | 5.6 |
| comparator | 2.2 | 10.5 | 4.9 |
| whole cell | 19.4 | 75.6 | 53.6 |
| dfxtp_1, extracted | 15.3 | 28.1 | 39.6 |
| added blocks against dfxtp_1 | 0.40 | 1.37 | 0.44 |

At tt and ff the added blocks stay within half of dfxtp_1's leakage. The delay element's pull-up at W 0.5 L 0.92 leaks 2.66 pA at tt and 4.17 pA at ff with its drain low (`make sim BENCH=device_leakage`), and the L 0.2 pull-ups of the D inverter and the shadow inverter add to it. The shadow latch's clocked inverter leaks little, because in every sleep state each of its stacks has its clock device off, and one of two in series where D agrees with the stored bit. At ss_100C_1v60 junction leakage of the drain sidewalls dominates (about 1 pA per um of p+ sidewall and 0.6 pA per um of n+), so every internal net adds to it, and the cell leaks 2.4 times dfxtp_1; on the schematic, whose diffusion areas are the netlister's defaults, the clocked inverter's fingers put the shadow latch at 17.4 pW there, and the extracted cell leaks 68.2 pW.

## Late Q near setup

A D edge just after the 10% push-out point is still captured, but late, and the shadow latch agrees with Q, so ERR stays low. benches/tb_shadowff_late_q.spice sweeps a rising D from 400 ps to 40 ps before the edge in 5 ps steps, with 10 fF on Q. Every arrival runs in its own short transient, in which the two edges before the test edge store a high and then a low D. An arrival counts as late and silent when its CLK to Q exceeds 1.1 times that of the earliest arrival while ERR stays low. The log has one line per arrival. An arrival whose levels or CLK to Q cannot be measured, or whose Q or ERR lies between 10% and 90% of the supply, fails the run.

The figures come from `make sim BENCH=shadowff_late_q VIEW=Lay CELL=almon__shadowff_1` at commit 3deebc4, on the 59-site layout.

| Corner | nominal CLK to Q | latest captured arrival | late and silent arrivals | worst excess |
|---|---|---|---|---|
| tt_025C_1v80 | 409 ps | -65 ps | 9 | 210 ps |
| ss_100C_1v60 | 676 ps | -120 ps | 10 | 279 ps |
| ff_n40C_1v95 | 296 ps | -45 ps | 7 | 88 ps |

At every corner the worst excess is at the latest captured arrival, no later arrival is captured, and ERR is high for each of those.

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
