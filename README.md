# almon

almon is a library of timing-error-detecting flip-flops for the sky130_fd_sc_hd row, together with the Tcl generator that draws them. A designer places the cells where the kit's dfxtp flops would go and merges their ERR outputs with the errmerge4 gate. Every view of every cell is rebuilt from source and judged by `signoff`.

The cells built so far are almon__shadowff_1 and almon__errmerge4_1, each with a design note in doc/cells/ (shadowff.md, errmerge4.md). block/ holds a small adder that OpenROAD-flow-scripts places and routes with both cells, described in doc/block.md.

## Building and testing

Both commands are run from the project's root.

    make          # every view of the library, under build/ (layout, LEF, Liberty, Verilog)
    make test     # every step, the project's own tests and the whole sign-off

The build writes only under build/. The committed views in lef/, lib/, spice/ and verilog/ are refreshed from build/ by `make views`, which CI never runs, so the sign-off compares the committed files with fresh ones.

Only SIGNOFF PASS, the last line of `signoff run signoff/almon.toml`, is signed off. SIGNOFF OPEN means that every failure is on signoff/pending. It does not fail CI, but the cells are not signed off either.

## Tools

We use magic, netgen, klayout, ngspice, xschem, openroad, yosys, tclsh and `signoff`, with the sky130A PDK under $PDK_ROOT. make and .ci/run set PDK_ROOT to /opt/pdk when it is unset. The generator and the characteriser read it from the environment, so it must be set when they are run by hand. `.ci/run` installs a missing tool from Debian where a package exists and stops with a message otherwise. Where a package named in the requirements is not served, we use the nearest one that is (none so far).

## Make targets

CELL selects cells (every cell of the build by default), VIEW is Sch or Lay, and CORNER is one or more of tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 (all three by default). The corners are listed once, in char/corners.tcl, which the Makefile, the characteriser and the tests read, and a test holds that list to the corners of the limits file. make refuses any other corner before it runs anything.

| Target | Step | Output |
|---|---|---|
| gds, lef | `tclsh gen/almon.tcl TYPE DRIVE` | build/mag, build/gds, build/spice, build/lef |
| xsch, cdl | `xschem/netlist.sh xsch\|cdl CELL` | build/xsch/CELL.spice, build/cdl/CELL.spice |
| drc, kdrc, lvs | `signoff run --only drc`, `drc,abutment` or `lvs` | build/signoff/almon/ |
| lpe | `signoff extract` | build/lpe/CELL_lpe.spi |
| lper | `signoff extract` with library parasitics "rc" | build/lper/CELL_lper.spi |
| lib | the characteriser (char/) on the netlist of `signoff extract`, one process per cell and corner | build/lib/almon__CORNER.lib |
| verilog | the Verilog model, timed from the tt Liberty | build/verilog/CELL.v |
| sim | ngspice on benches/tb_CELL.spice or benches/tb_TYPE.spice | build/sim/CELL/BENCH/VIEW_CORNER/ |
| signoff | `signoff run`, whole | build/signoff/almon/ |
| ant | flow/antenna.tcl: each signal pin's ANTENNAGATEAREA and ANTENNADIFFAREA in the LEF against Magic's extraction, within 1% or 0.0005 um2 (the routed block's check_antennas is in tests/block) | build/ant/CELL.txt |
| block | OpenROAD-flow-scripts on block/ with the views in build/ (FLOW_HOME, /opt/orfs/flow by default) | build/block/ |
| block-kit, block-cost | the same block with sky130_fd_sc_hd__dfxtp_1 registers, and the hold buffers and area of both (doc/block.md) | build/block_kit/ |
| lpeh | Magic's hierarchical extraction of the routed block | build/lpeh/almon_block.spice |
| views | copy the built views over the committed ones | lef/, lib/, spice/, verilog/ |
| clean | remove build/ | |

The Verilog model of almon__shadowff_1 raises ERR for any change of D from t_setup before to t_hold after a rising CLK edge, and applies to both D edges the larger setup and the larger hold of the two at the first slews (at tt, the rising D's setup of 111 ps and the falling D's t_close of 776 ps, where a rising D closes at 633 ps). It is meant for timed simulation: its specify delays must be in force and paths into D padded past t_hold. In a zero-delay simulation every D that changes at a clock edge falls in that window, so ERR rises in every cycle in which D changes.

`signoff extract` refuses `-D parasitics=rc` because signoff/almon.toml has no such [vars] entry. `make lper` therefore writes build/lper/almon_rc.toml, which includes signoff/almon.toml and sets the library's parasitics to "rc".

A testbench holds the two lines `.include corner.inc` and `.include dut.inc` and nothing else that depends on the view or the corner. `make sim` runs it in build/sim/CELL/BENCH/VIEW_CORNER/ (BENCH=NAME picks benches/tb_NAME.spice instead of the cell's own testbench, and make stops when that file does not exist), where corner.inc selects the model section, sets `.param vdd` and `.temp`, and dut.inc includes build/xsch/CELL.spice (VIEW=Sch) or build/lpe/CELL_lpe.spi (VIEW=Lay). ngspice runs there with one thread and with ngbehavior=hsa, as the kit's spinit and the sign-off read the models. A run fails on a non-zero exit or on an error, fatal, "timestep too small" or "Unusual leading characters" line in its log (ngspice turns a line with such a start into a comment).

## Tests

A test is a bash script tests/GROUP/test_NAME.sh that passes by exiting 0. `tests/run` runs each one from the project's root with a time-out of 300 s (TEST_TIMEOUT), prints a line per test and ends with `N passed, N failed`. A time-out, a crash or a missing tool is a failure. Test inputs that we write are kept in tests/cases/ and files taken from elsewhere in tests/fixtures/, and neither is searched for tests. Deliberate test bugs are patches in tests/faults/, which the sign-off plants in a copy of the project through the [[fault]] entries of signoff/almon.toml.

A test that fails for a known reason is listed in tests/known_misses, one per line, as its name (GROUP/test_NAME), a pattern between slashes and the reason. It is reported as a miss, and does not fail the run, only when it exits 1 with a log line that matches the pattern and no sign of a crash (a Tcl traceback, a command not found, a missing file). A listed test that fails in any other way, times out or crashes is a failure like any other. A listed test that passes is reported so that its line can be removed, and a line that is not in this form fails the run.

| Test | Checks |
|---|---|
| models/test_device_sizes | every distinct (model, W, L) in build/spice/*.spice solves an operating point at tt, ss and ff (review finding R4) |
| models/test_device_sizes_ss_bin | pfet_01v8_hvt at W 0.42 um, L 0.5 um fails at ss only |
| models/test_device_sizes_bad_input | a garbled, an empty and a missing netlist fail before ngspice runs |
| runner/test_known_misses | tests/run on passing, failing, crashing, hanging and listed cases, and on listed tests that crash, hang, lack a tool or fail another check |
| flow/test_antenna | flow/antenna.tcl on a made-up cell: areas summed by hand, just inside and just past the 1% bound, areas on the wrong pin, a missing area, a garbled, cut or missing netlist |
| flow/test_corners | char/corners.tcl against the limits' corners, and make's refusal of an unknown corner or bench |
| gen/test_* | the generator's refusals (unknown type or drive, other spellings of a drive, no PDK_ROOT or no sky130A, a view Magic leaves missing or empty, the pfet_01v8_hvt bin and its edges, a type without ports or with an unknown direction or supply), that a refusal leaves no file or directory behind, the cell router's met1 and li1 clearances and its refusals, the dense style's li1 lanes, sliding contacts, pin strips and notch fills and the refusals of its options and of an unknown style, and a full build of both cell types with their own ports, without met2 or a blanket obstruction, whose li1 pins keep two access points or more |
| bench/test_judge, bench/test_window | the testbench judge and the window bench's figures, Liberty reading, PWL resolution, the on-time arrival of its low-phase cases, the turn history, the cases at the last slews with the kit buffer's calibration and arrival check, and the CLK to ERR points, deck and ratios |
| bench/test_late_q | the late-Q bench on a behavioural stand-in for the cell: its counts, a case on each side of every limit, and arrivals that cannot be judged |
| bench/test_silent | the silent sweep's judging on each side of the window edges and the 1.1 ratio, its worst, latest and narrowest picks in both orders, levels and output lines it cannot judge, its Liberty reading on a cut, a short and a missing table, and its deck on a stand-in for the cell in ngspice |
| bench/test_shadowff_function | the logs of `make sim` in both views at three corners, each from a finished run newer than its testbench, netlist, kit cell and models |
| bench/test_shadowff_function_stale | a stale, missing or unfinished log and ngspice off PATH fail that judgement |
| char/test_* | the characteriser's measurements for the flop and the gate (test_gate_*), its failure cases, an OpenSTA path through ERR, the Liberty and Verilog of both cells, and second opinions on the Liberty (test_second_gate_* for the gate's A to X delay and leakage, test_second_close for t_close at every corner after both histories) |
| block/test_err_path_routed | OpenSTA on the routed block with its SPEF finds a setup and a hold path from CLK through ERR and errmerge4 to the kit register at each corner (review finding R1) |
| block/test_block_route | no detailed-route or antenna violation in the routed block, and both almon cells in its hierarchical extraction |
| block/test_window_cost | the hold-buffer count and areas of block/window_cost.tcl on a sample graph, and its refusals |

## CI

CI runs `bash .ci/run` in a fresh clone. It runs `make test` with an empty HOME, prints the wall and CPU time of each step and signoff/pending, and fails when the sign-off ends in neither SIGNOFF PASS nor SIGNOFF OPEN or when the build changed a tracked file. Its last line counts the project's tests, the sign-off verdict and the tracked-file check. The whole run must finish within 60 minutes on two cores.
