# Test block

The test block shows that the almon cells drop into an ordinary OpenROAD flow. It is a two-stage 8-bit adder (block/almon_block.v). The first stage registers a, b and valid in kit flops. The second stage registers the 9-bit sum and the valid bit in almon__shadowff_1, and their ten ERR outputs are merged by three almon__errmerge4_1 into one kit register, so that a timing error in any result bit shows on err one cycle later.

OpenROAD-flow-scripts places and routes it on the sky130hd platform (`make block`, configuration in block/config.mk) with the almon LEF, Liberty (tt_025C_1v80) and GDS from build/ added through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS. The seed is fixed (OR_SEED = 1), the core utilisation is 35% and the taps are the kit's sky130_fd_sc_hd__tapvpwrvgnd_1, placed every 14 um as the platform does. The almon flops are 27.14 um wide and fit between two taps of a row.

valid_q drives its almon flop with no logic in between. That path, and the sum's least significant bit through one half adder, are the shortest paths into the window, so hold repair has to pad them to t_close. The falling D sets the hold of the almon flop at tt, 0.776 ns.

## Checks

| Check | Where | Result |
|---|---|---|
| detailed route | the flow's 5_route_drc.rpt, tests/block/test_block_route | no violation |
| antennas | OpenROAD's check_antennas on 6_final.odb, tests/block/test_block_route | no violation |
| DRC and LVS of the routed GDS | `signoff run`, routed | Magic and KLayout clean, 1684 devices match |
| ERR path timed | OpenSTA with the flow's SPEF, tests/block/test_err_path_routed | a setup and a hold path from CLK through ERR and errmerge4 to the kit register at each corner |
| hierarchical extraction | `make lpeh` (Magic), tests/block/test_block_route | both almon cells as subcircuits |

The SPEF is the flow's typical extraction, and the ERR path test reads it at all three corners of the almon Liberty with the kit's Liberty of the same corner. The slack of the ERR path, setup and hold, is 2.189 and 0.656 ns at tt_025C_1v80, 0.927 and 1.149 ns at ss_100C_1v60, and 2.803 and 0.441 ns at ff_n40C_1v95, with the 4 ns clock of block/constraint.sdc, in the run of .ci/run at commit cd96780. The ERR arc of the almon Liberty is that of a late falling D, the slower of the two D edges.

## What the window costs

`make block-kit` routes the same adder with sky130_fd_sc_hd__dfxtp_1 in place of the ten almon flops and no ERR tree (define KIT_REGISTERS), with the same flow settings. `make block-cost` reads both routed databases (block/netlist_graph.tcl) and counts the resizer's hold buffers, and those whose chain of hold buffers ends on the D pin of an almon flop (block/window_cost.tcl). Cell area leaves out taps and fill.

| Figure | almon registers | dfxtp_1 registers |
|---|---|---|
| hold buffers | 16 (dlygate4sd3_1) | 0 |
| hold buffers in front of almon flops | 7 | |
| hold buffer area | 160.15 um2 | 0 |
| cell area | 1764.19 um2 | 993.45 um2 |
| design area reported by the flow | 1822 um2, 53% utilisation | 1025 um2, 57% utilisation |
| instances, with taps and fill | 409 | 246 |

The almon block was routed by `make test` (JOBS=8) and the kit block by `make block-kit block-cost JOBS=4`, both on this machine at commit 3deebc4. Most of the area difference is the flops themselves (ten almon__shadowff_1 at 73.82 um2 against dfxtp_1 at 20.02 um2), the ERR tree (three almon__errmerge4_1 at 11.26 um2) and the hold buffers. Seven buffers sit right in front of almon flops, on valid and the six low sum bits, whose paths through the carry chain are shortest; the other nine sit at the adder's inputs, after the first-stage kit flops, and pad the paths through the adder to the almon flops. The kit block needs none. A block whose registers feed each other directly would pay delay cells for each such path.

In the run of .ci/run at commit cd96780, pinned to two cores, `make block` took 196 s wall and 254 s CPU.
