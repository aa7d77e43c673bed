# almon__shadowff: shadow-latch error flop

The shadow-latch flop is a static master-slave D flop with a second, slower look at D. A shadow latch stays transparent for a short window after every rising CLK edge and holds D as it was when the window closed. When the window closes, a comparator checks the shadow latch against Q. If they differ, D changed after the main flop's setup time but before the window closed, and ERR is asserted until the next rising edge clears it.

The cell has 59 transistors at drive 1. Every pull-up is a pfet_01v8_hvt and every pull-down an nfet_01v8.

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
| main flop | almon_mainff | 25 | clock inverters (clkn, clkp), D inverter (dn), master TG, inverter and keeper, slave TG, inverter and keeper, Q inverter |
| delay element | almon_delay | 6 | three inverters from CLK, each a long-L pull-up and one nfet, giving the delayed and inverted clock clkd |
| window generator | almon_wgen | 6 | wb = NAND(CLK, clkd), w = not wb; w is high for the delay element's delay after each rising edge |
| shadow latch | almon_shadow | 8 | TG from dn while w is high, inverter, keeper while w is low; outputs sh and shb |
| comparator | almon_cmp | 14 | qb = not Q, f = not (wb and (Q and sh or qb and shb)), ERR = not f |

The comparator is masked by wb, so ERR stays low while the window is open and rises only after it closes. The mask also covers the main flop's own update at the edge.

## Sizes

W and L are in um. Devices on the CLK to Q path keep L 0.15.

| Devices | nfet W/L | pfet W/L |
|---|---|---|
| clock inverters | 0.42/0.15 | 0.64/0.15 |
| D inverter, master TG, keepers | 0.42/0.15 | 0.42/0.15 |
| master inverter | 0.42/0.15 | 0.75/0.15 |
| slave TG | 0.42/0.15 | 0.42/0.15 |
| slave inverter | 0.42/0.15 | 1.0/0.15 |
| Q inverter (drive 1) | 2 x 0.42/0.15 | 1.0/0.15 |
| delay element | 0.42/0.18 | 0.42/0.9 |
| window generator, shadow latch, qb and ERR inverters | 0.42/0.18 | 1.0/0.25 |
| comparator pull-ups, qb pull-up | | 0.42/0.15 |

The sizes follow the leakage bins of the kit's models rather than the textbook levers (review rows N1 and N2 in the design review).

- An off pfet_01v8_hvt whose drain is low leaks mostly by GIDL, and that current depends on the size bin. W 0.42 at L 0.15 leaks 2.26 pA at tt, W 1.0 at L 0.25 leaks 0.033 pA. Added pull-ups whose drain is low in sleep are therefore W 1.0 at L 0.25.
- nfet_01v8 of W 0.55 um or more leaks 1.4 to 4.9 pA at ss, against 0.11 pA at W 0.42 and 0.014 pA at W 0.42, L 0.18. Every nfet is 0.42 wide, and the Q pull-down is two fingers.
- The comparator pull-ups never see a low drain in sleep, so they stay at the minimum size.
- The delay element's pull-up is L 0.9. L 0.45 to 0.6 at W 0.42 is refused because ngspice stops on it at ss (review row R4).

## Masking race

At the rising edge the slave node s moves before the mask (wb) falls, at every corner. A comparator on the slave node would therefore glitch at every edge. The comparator reads Q and qb instead, which move well after the mask.

| Corner | s moves before wb falls | Q moves after wb falls | highest ERR for on-time D |
|---|---|---|---|
| tt_025C_1v80 | 23 ps | 129 ps | 0.1% of VDD |
| ss_100C_1v60 | 52 ps | 183 ps | 0.1% of VDD |
| ff_n40C_1v95 | 15 ps | 97 ps | 0.1% of VDD |

Both margins are the lesser of the rising and falling Q cases, measured from the 50% point of wb to 10% of the swing of s or Q. They come from `make sim VIEW=Sch` (benches/tb_shadowff.spice, 10 fF on Q, 50 ps CLK slew).

## Function

benches/tb_shadowff.spice drives CLK with a 4 ns period and checks, from the second edge on, that Q captures on-time D of both polarities, that ERR stays low for on-time D, that ERR rises for D arriving 100 ps after the edge (inside the window) and that the next edge clears it. tests/bench/test_shadowff_function.sh judges the logs of both views at all three corners.

| Corner | Q captures | ERR for late D (share of VDD) | CLK to ERR for late D |
|---|---|---|---|
| tt_025C_1v80 | yes | 1.00 | 899 ps |
| ss_100C_1v60 | yes | 1.00 | 1468 ps |
| ff_n40C_1v95 | yes | 1.00 | 592 ps |

These figures are from `make sim VIEW=Sch`. CLK to ERR is taken for D 100 ps after the edge, so it is not the Liberty arc, which uses the latest flagged arrival.

## Sleep leakage

Leakage is the mean over the four states of D and the stored bit with CLK low. Each block runs on its own supply with its inputs held at their sleep values, and the kit's dfxtp_1 is the netlist that `signoff extract` writes, so that both sides carry their diffusion areas. The whole cell in the same states agrees with the sum of its blocks within 1.2%. Figures are in pW, from `make sim BENCH=shadowff_leakage VIEW=Sch`.

| Block | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| main flop | 15.07 | 32.19 | 40.05 |
| delay element | 1.22 | 5.30 | 3.42 |
| window generator | 0.05 | 4.50 | 0.05 |
| shadow latch | 0.09 | 12.59 | 0.08 |
| comparator | 2.11 | 14.94 | 4.71 |
| whole cell | 18.54 | 69.53 | 48.31 |
| dfxtp_1, extracted | 15.27 | 28.13 | 40.07 |
| added blocks against dfxtp_1 | 0.23 | 1.33 | 0.21 |
| cell against dfxtp_1 | 1.21 | 2.47 | 1.21 |

At tt and ff the added blocks stay well inside half of dfxtp_1's leakage. At ss_100C_1v60 junction leakage of the drain sidewalls dominates (about 1 pA per um of p+ sidewall and 0.6 pA per um of n+), and the schematic's default diffusion sizes put the cell at 2.47 times dfxtp_1 where the specification allows 1.5. The figure on the extracted layout decides, and it is still open (signoff/pending, plan:case:ss_junction_leakage).

## Late Q near setup

A D edge just after the 10% push-out point is still captured, but late, and the shadow latch agrees with Q, so ERR stays low. benches/tb_shadowff_late_q.spice sweeps a rising D from 200 ps to 40 ps before the edge in 5 ps steps (`make sim BENCH=shadowff_late_q VIEW=Sch`).

| Corner | nominal CLK to Q | latest captured arrival | arrivals with Q over 1.1 x nominal and ERR low | worst excess |
|---|---|---|---|---|
| tt_025C_1v80 | 339 ps | -55 ps | 1 | 62 ps |
| ss_100C_1v60 | 542 ps | -100 ps | 1 | 120 ps |
| ff_n40C_1v95 | 256 ps | -40 ps (end of sweep) | 0 | |

This is the second review's case S3. It stays open until the silent bench counts such arrivals and the cell has a late-transition detector.
