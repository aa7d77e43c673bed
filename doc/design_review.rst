Design review
=============

The plan was reviewed before any design work, and again by a second reading of the plan and the specification. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows whose test belongs to a later cell or bench have their key in signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - ERR given the constant function "0" makes OpenSTA treat an ERR merge tree as a tie, so the whole error path goes untimed and no tool complains.
     - serious
     - ERR is a state that every rising edge clears (a second ff group with next_state "0", or a statetable).
     - tests/char/test_err_path_sta.sh (two flops, an OR and a kit register); tests/block/test_err_path_routed.sh (report_checks on the routed block through errmerge4, with its SPEF, at each corner).
   * - R2
     - The build copied rebuilt views over the committed ones, so the rebuilt check compared a file with its own copy.
     - serious
     - Every target writes only under build/. ``make views`` refreshes lef/, spice/ and verilog/ and CI never runs it.
     - .ci/run fails when ``git status --porcelain`` shows a tracked file changed by the build.
   * - R3
     - Longer-L nfets raise sleep leakage at ss, and the added blocks could leak more than half of dfxtp_1.
     - serious
     - Pull-ups off the CLK to Q path are sized by the leakage bins of the models (rows N1 and N2), pull-downs are W 0.42 um at L 0.18 um.
     - Per-block table from ``make sim BENCH=shadowff_leakage``; compare_shadowff_1 leakage rows (pending almon:spec:shadowff_1_*).
   * - R4
     - pfet_01v8_hvt at W 0.42 to 0.45 um with L 0.45 to 0.6 um stops ngspice at ss ("Dsub is negative").
     - serious
     - The generator refuses that bin. The delay element uses W 0.5 um at L 0.92 um.
     - tests/models/test_device_sizes.sh (every generated size at three corners) and the generator's refused-size test.
   * - R5
     - The CLK pulse-width constraints cannot be disturbed 30% short, and a low phase shorter than the delay element glitches ERR.
     - serious
     - Declared under [models] differs with the reason, and proven by err_minhigh, err_shorthigh and glitch_minlow.
     - window_shadowff_1 (pending almon:spec:shadowff_1_*).
   * - R6
     - tdetff had two definitions of its setup time, and the XOR detector flags data that the main flop captures.
     - serious
     - tdetff's setup is the earliest arrival that raises ERR, and reach_margin_ps must not be negative.
     - window_tdetff_N (pending plan:cell:almon__tdetff_1).
   * - R7
     - Characterisation needed about eleven times its CPU budget.
     - serious
     - One transient per grid point, constraint searches from the neighbour's result, runs started near the edge.
     - The characteriser's CPU report of each cell and corner, printed by ``make lib`` in every CI run (84 to 103 s for the flop at f4972f0).
   * - R8
     - A fine window sweep per cell overran the sign-off and the fault run.
     - serious
     - window_CELL runs eight arrivals and the pulse cases, silent_CELL the fine sweep, the fault rebuilds layout and extraction only.
     - Fault run and bench CPU figures (pending plan:fault:short_delay_element).
   * - R9
     - A minimal tdetff_1 cannot meet an area goal of 3.0 times dfxtp_1.
     - serious
     - The goal is 3.5 for both flop types.
     - Goal rows on CELL.area_um2 (tdetff pending).
   * - R10
     - The slave and the shadow latch settle apart at power-up, so ERR is random until the first edge.
     - minor
     - ERR is valid from the second rising edge, as the design note states.
     - tb_shadowff judges ERR from the second edge (tests/bench/test_shadowff_function.sh).

Findings during the design of shadowff
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - At ss_100C_1v60 the drain sidewalls leak about 1 pA/um (p+) and 0.6 pA/um (n+), so every internal net adds leakage. On the extracted netlists the cell leaks 66.5 pW against 28.1 pW for dfxtp_1, a ratio of 2.37 where the specification allows 1.5.
     - serious
     - Partly fixed. The delay element went from five stages with stacked pull-downs to three single-nfet stages and the comparator from 14 to 10 devices. The remaining fix is fewer internal nets and shorter diffusion perimeters. Still open.
     - compare_shadowff_1 leakage row (pending almon:spec:shadowff_1_leakage) and ``make sim BENCH=shadowff_leakage``.
   * - N2
     - GIDL of an off pfet_01v8_hvt whose drain is low dominates at tt and ff and is not monotonic in W and L. W 0.42 um at L 0.15 um leaks 2.26 pA at tt, while W 1.0 um at L 0.25 um leaks 0.033 pA. nfet_01v8 of W 0.55 um or more leaks 1.4 to 4.9 pA at ss, against 0.11 pA at W 0.42 um.
     - serious
     - Pull-ups whose drain is low in sleep are W 1.0 um at L 0.25 um. Every nfet is 0.42 um wide, and wider pull-downs are fingers.
     - ``make sim BENCH=shadowff_leakage`` at three corners.
   * - N3
     - The slave node moves before the mask at every corner, by up to 257 ps on the extracted cell at ss, so a comparator reading the slave node would glitch at every edge.
     - serious
     - The comparator reads Q and its complement, which move 65 to 241 ps after the mask, and the mask (w) acts in the final NOR.
     - mask_margin_q_ps in tb_shadowff, both views (tests/bench/test_shadowff_function.sh).
   * - N4
     - The kit's SPICE netlist of dfxtp_1 carries no diffusion areas, so a leakage ratio against it leaves out dfxtp_1's own junction leakage (12.6 pW instead of 28.1 pW at ss).
     - serious
     - Benches compare against the kit cell extracted by ``signoff extract``.
     - kit.inc of ``make sim``, compare_shadowff_1.
   * - N5
     - The delay element with three W 0.42 um, L 0.9 um pull-ups was 50% slower after extraction than in the schematic, so the window closed 1.96 ns after CLK at ss and the window would pass the specification's 1500 ps.
     - serious
     - Only stage 2 keeps a long pull-up (W 0.5 um, L 0.55 um), and stages 1 and 3 drive it hard, so parasitics weigh less. w now falls 484, 744 and 1256 ps after CLK at ff, tt and ss on the extracted cell (``make sim BENCH=shadowff_w VIEW=Lay``).
     - tb_shadowff with VIEW=Lay; the window bench (pending almon:spec:shadowff_1_*).
   * - N6
     - On the extracted cell a falling D 100 ps after the edge was not flagged at any corner, because dn (5.9 fF on met2) and sh rose too slowly through a W 1.0/0.25 D inverter pull-up and shadow TG.
     - serious
     - The D inverter pull-up is two W 1.0/0.25 fingers, the shadow TG pull-up is L 0.15 and the shadow inverter pull-down L 0.15.
     - err_late_d_fall in tb_shadowff with VIEW=Lay (tests/bench/test_shadowff_function.sh).
   * - N7
     - On the extracted netlists CLK to Q is 1.30 to 1.42 times dfxtp_1's, where the specification allows 1.25. The schematic is at 1.04 to 1.09. The generator leaves 47 fF of wiring in the cell, about 4 fF on each of clkn and clkp.
     - serious
     - Fixed by the li1 and met1 router of row B1, which cut the cell's wiring from 46.3 to 38.3 fF. The ratio is 1.13 to 1.21.
     - compare_shadowff_1 tcq row, which passes.
   * - N8
     - On the extracted cell the window opens 162 to 415 ps after CLK, because wb crosses the cell on met2 (5.9 fF). A falling D early in that gap reaches the shadow latch late.
     - minor
     - Partly fixed. The cell has no met2 since row B1, and wb crosses the main flop on met1 (4.3 fF), so the window opens 133 to 336 ps after CLK. The window generator still belongs next to the shadow latch.
     - The window and silent benches (pending almon:spec:shadowff_1_*).

   * - N9
     - t_close depends on the previous cycle. After a cycle in which Q and the shadow latch held, a falling D must arrive 112 to 263 ps earlier to be flagged than after a switching cycle (the characteriser's search log), more than the window bench's margin, so err_close fails at every corner.
     - serious
     - Still open. Liberty states the later history, which keeps hold padding safe. The shadow latch must capture a falling D as fast as a rising one.
     - window_shadowff_1 err_close and silent_shadowff_1 silent, which counts 22, 28 and 18 lost arrivals at tt, ss and ff (pending almon:spec:shadowff_1_err_close and _silent).
   * - N10
     - CLK to Q rise is 6 to 21% slower in the cycle right after a flagged error than from the error-free state that the characteriser used, so `signoff`'s arcs check failed that table at every corner.
     - serious
     - Fixed. Each CLK to Q rise entry is the slower of the error-free state and the cycle after an error. The fall is 0.1 to 0.4% faster after an error, so it keeps the error-free run.
     - `signoff`'s arcs check and tests/char/test_picks.sh, test_second_err_arc.sh.
   * - N11
     - With CLK low for its characterised minimum, ERR rises for on-time D at every corner.
     - serious
     - Still open, not analysed yet.
     - window_shadowff_1 glitch_minlow (pending).
   * - N12
     - The generator wrote an untimed Verilog model whose ERR never rises, and a later make step wrote the timed one over it, so ``make gds`` after ``make verilog`` left the untimed one in build/verilog.
     - minor
     - The generator writes no Verilog; build/verilog/CELL.v comes only from char/verilog.tcl and the tt Liberty.
     - The sign-off's rebuilt check of verilog/; tests/gen/test_build_views.sh checks the generator's four views.
   * - N13
     - The router checked the via pads on the neighbouring met2 tracks for long nets but not for nets joined at every pin, so such a net could land beside a long one with pads 0.125 um apart (met2 spacing 0.14 um). shadowff_1 routes its one such net first, onto empty met2, so its layout never had the fault.
     - minor
     - One check of the track and both neighbours served both kinds of net. The met2 router has since gone with row B1.
     - tests/gen/test_route_clearance.sh for the router that replaced it.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - tdetff's ERR rises as soon as a detector pulse overlaps W, so its CLK to ERR delay depends on the D arrival and a Liberty arc taken from one early arrival can be short by a whole window.
     - serious
     - Not built yet. tdetff must hold ERR low while W is high, and both flops take the CLK to ERR rise with D at the latest flagged arrival. shadowff already holds ERR low until the window closes.
     - pending plan:case:tdetff_err_arc
   * - S2
     - tdetff can miss a short D pulse that the main flop captures, because every bench launches single edges.
     - serious
     - Not built yet. silent_tdetff will launch pulses of both polarities from the narrowest one that the main flop captures.
     - pending plan:case:tdetff_short_pulse
   * - S3
     - shadowff does not flag a correct but late Q just after its setup time. On the extracted cell a rising D swept in 5 ps steps gives several arrivals whose CLK to Q exceeds 1.1 times nominal with ERR low (see the design note).
     - serious
     - Still open. silent_shadowff_1 counts such arrivals as late (12, 21 and 5 at tt, ss and ff). The cell needs a late-transition detector.
     - silent_shadowff_1 late (pending almon:spec:shadowff_1_silent_late and plan:case:shadowff_late_q)
   * - S4
     - tdetff's reach is only checked with fast edges, while Liberty allows slow D and CLK slews.
     - serious
     - Not built yet. reach_margin_ps will be the least over the nine slew pairs and both D edges.
     - pending plan:case:tdetff_reach_slew
   * - S5
     - glitch_minlow cannot fail in tdetff, so its minimum low phase is unproven for late D.
     - serious
     - Not built yet. tdetff's reach margin will also be measured with CLK low for its declared minimum.
     - pending plan:case:tdetff_min_low

Findings during the design of errmerge4
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The column generator cannot draw the merge gate in 9 sites (1.5 times or4_1). Input pins sit on the 0.46 um li1 grid while neighbouring gate contact pads need 0.48 um, so input gates are 0.92 um apart; y1, y2 and X need full-height li1 columns 0.34 um from their neighbouring gates, and the NAND's X end forces one diffusion break. Every arrangement of the three stages gave 13 sites or more.
     - serious
     - Fixed. The gate is drawn in the generator's dense style in 9 sites: gate contacts in a low and a high band that slide off their gates, pin strips moved onto the grid by li1 feet, VGND pads short enough for an li1 bar at 0.74 um, y1 at both ends of its n row and the X pin on the lane of y1's NAND gate, whose contact sits in the diffusion break (almon__errmerge4 design note, Layout).
     - errmerge4_1_area_ratio goal, measured 1.50; tests/gen/test_dense_style.sh (lanes, sliding contacts, pin strips, notch fills, option and style refusals) and test_build_views.sh (access points of the gate's pins).
   * - M2
     - gen/almon.tcl gave every cell the flop's ports, signals and pin directions, so a second cell type could not be built.
     - serious
     - Fixed. Each cell type gives its ports in .subckt order with their directions (cell_ports_TYPE), and the generator refuses a type without them or with an unknown direction or supply.
     - tests/gen/test_port_forms.sh and test_build_views.sh (both cell types).
   * - M3
     - The characteriser ran ngspice without the kit's ngbehavior=hsa, which the sign-off uses. For the gate at ff_n40C_1v95 the leakage of !A&B&C&D came out at 0.059 pW against the sign-off's 0.125 pW, and the arcs check failed that state.
     - serious
     - Fixed. Both flows start ngspice with ngbehavior=hsa. For the flop it moves the ss ERR fall transition by up to 7.7% and the tt tables by at most 2%.
     - `signoff run` arcs; tests/char/test_session_init.sh (the session reads the deck in hsa) and test_second_gate_leakage.sh.
   * - M4
     - At the largest load (63.6 fF) X had not settled within 2% of the rail half a characterisation period after the edge, so the next edge started from a wrong level and the energy window was cut short.
     - minor
     - The gate's flow checks the output before each edge and at the end, and repeats a run with twice the half period, at most twice.
     - tests/char/test_gate_measure.sh (settling just inside and past 2%, runs that settle on the second and third try and one that never does).
   * - M5
     - The NOR pull-ups of W 1.0 um at L 0.25 um, chosen for their low GIDL, give each input 2.5 to 3.0 fF at tt, about twice or4_1's pins, which every flop's ERR driver sees.
     - minor
     - Accepted. ERR has drive 1 and a short net to the merge gate, and the merge gate's leakage ratio against or4_1 is 0.19 at tt.
     - Liberty pin capacitances; compare_errmerge4_1.

Findings from trials of the library and the test block
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - almon__shadowff_1 in an OpenROAD-flow-scripts block did not route. With the LEF of ``lef write -hide -pinonly`` global routing stopped on DRT-0073 (no access point for CLK). With a full LEF, detailed routing kept 104 violations against the cell's inner met2 and met1, and the block failed DRC and LVS.
     - serious
     - Fixed. Cells route on li1 bars and six met1 tracks with no met2, every signal pin is a whole li1 strip with at least two access points clear of the cell's met1, and the LEF obstructs only drawn metal. The cell grew from 55 to 56 sites.
     - tests/gen/test_build_views.sh (no met2, no blanket obstruction, two access points per pin); the routed block (``signoff run`` routed, tests/block/test_block_route.sh).
   * - B2
     - A garbled device line in the netlist made ngspice ask "Run Spice anyway? y/n" in the characteriser's pipe and take its commands as answers, so ``make lib`` waited until its time-out. A line that ngspice turns into a comment went through and gave a Liberty.
     - serious
     - Fixed. The session sends only its end marker until the deck has loaded, answers the question with n and fails naming the refused line; unusual leading characters fail as well.
     - tests/char/test_char_fail.sh (garbled width for both flows, noise line, odd leading characters), test_problems.sh.
   * - B3
     - A test listed in tests/known_misses counted as a known miss whatever made it fail, a crash or a missing tool included.
     - serious
     - Fixed. A listed test counts as a miss only when it exits 1 with a line matching its listed pattern and no crash sign.
     - tests/runner/test_known_misses.sh.
   * - B4
     - The late-Q bench stopped at 489.975 ns at every corner with "Timestep too small", because past about 477 ns one rounding step of the time exceeds ngspice's least step when two breakpoints share an edge, and at ff 13 arrivals were counted from stale measures.
     - minor
     - Fixed. One short transient per arrival, every measure preset, and an arrival that cannot be judged fails the run.
     - tests/bench/test_late_q.sh (behavioural stand-in).
   * - B5
     - After the layout change the characteriser failed at tt and ss ("run from state q1 starts with Q at 0 V"). For one device order of the extracted netlist in six, the KLU operating point fell back on gmin stepping and dropped the nodesets.
     - serious
     - Fixed. Every start state also sets the clock inverters' outputs, which are known with CLK low.
     - ``make lib`` in every CI run.
   * - B6
     - almon__shadowff_1 missed a late D silently inside its stated window. A falling D that arrived after a cycle in which Q and the shadow latch held, between that history's close (303 ps at tt, 520 ps at ss, 197 ps at ff) and the close after a turning cycle, which Liberty stated (391, 652 and 262 ps), left Q at the old level and ERR low; a rising D lost the last 14 to 28 ps. The shadow latch starts each window from the previous cycle's value, and after a turning cycle shb was still rising from the catch-up when the late D came, so the keeper pulled sh less hard at the close.
     - serious
     - Fixed. The delay element's slow pull-up went from L 0.55 to 0.92 um, so the catch-up ends long before the close, and the shadow inverter and D inverter pull-ups went to L 0.2 um. The close edges after the two histories now lie 4 to 14 ps apart (tb_shadowff_close), against the window bench margin of 21 to 54 ps. Liberty states the earlier close less the search's 1 ps, so a D up to t_close is flagged after both histories. The cell grew to 57 sites.
     - silent_shadowff_1 (silent 0 at every corner); window_shadowff_1 err_close and err_minhigh; the short_delay_element fault; tests/char/test_second_close.sh; ``make sim BENCH=shadowff_close``.
   * - B7
     - The window bench's min_low case put D half the low phase before the edge, 103 ps at tt, after the rising D's 149 ps setup, so it flagged a late D and counted it as a glitch. Its PWL times kept four digits, which rounded edges past 10 ns to 10 ps.
     - serious
     - Fixed. With the low phase at its minimum, D comes at t_open - m, the latest on-time arrival, and PWL times keep 1 fs. The characteriser searches the low phase with the same arrival after both histories, and the high phase after both histories.
     - tests/bench/test_window.sh (arrival of the min_low cases, PWL resolution); window_shadowff_1 glitch_minlow; tests/char/test_shift.sh (low-phase stimulus).
   * - B8
     - compare_shadowff_1 toggled D 1 ns after each edge, inside the lengthened window at ss (t_close 1.17 ns), so every measured cycle was flagged and the ss CLK to Q ratio read 1.34.
     - serious
     - Fixed. D toggles 1.5 ns after each edge, and a measured cycle with ERR over 10% of the supply voids the ratios.
     - compare_shadowff_1 (err_share printed with the ratios).
   * - B9
     - At 50 ps largest time steps the silent sweep put the ff close of a rising D 10 ps earlier than 2 ps steps do, so it counted arrivals that the cell flags as silent.
     - minor
     - Fixed. Step arrivals within 20 ps of t_open or t_close run with 10 ps steps, which agree with 2 ps steps at ff.
     - tests/bench/test_silent.sh (steps at and past the 20 ps band).
   * - B10
     - With the resized shadow latch the characteriser's operating point at ff_n40C_1v95 fell back on gmin stepping and lost sh, so the capacitance run started flagged.
     - serious
     - Fixed. Every start state also sets the delay element, clkd, wb and w, which are known with CLK low.
     - ``make lib`` in every CI run.
   * - B11
     - Under device mismatch the close edge of almon__shadowff_1 moves earlier than the nominal t_close that Liberty states. In ten mismatch samples at tt the silent sweep found 0 silent arrivals in six samples and 3 to 17 in the others, all within 10 ps before t_close, after both histories.
     - serious
     - Not fixed. t_close needs a guard of the close edge's spread under mismatch, or a window whose close varies less; either shortens the stated window or lengthens the hold.
     - ``signoff sim signoff/almon.toml silent_shadowff_1 --corner tt_025C_1v80 --samples 10`` (a score, not a gate).
   * - B12
     - After the turn history, D at t_close + m raised ERR at 651 ps CLK and D slews, up to 157 ps past the hold history's close.
     - minor
     - Fixed: a clocked inverter from dn writes the shadow latch.
     - window_last_shadowff_1, tb_shadowff_close.
   * - B13
     - Minimum high phase, 651 ps CLK slew: falling buf_1 D at t_close - m missed; late falling D's ERR 14% after Liberty's arc.
     - minor
     - Fixed: high minimum searched plus 10%; ERR arc from the slower D edge.
     - window_last_shadowff_1, window_arc_shadowff_1.

Review of the late-Q detector
-----------------------------

Option A of the late-Q study (design note, Study: closing the late-Q band) was reviewed before it was drawn, in a fresh review given only the requirements, the plan and the study, which built A and one variant on copies of the extracted netlist at the 57-site layout, with a 50 ps CLK slew and a 10 ps D slew unless stated. Those prototype decks were not kept in the project. A was dropped on these findings, so the fixes below are what the next candidate must meet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - R is never written. With R preset against s and one edge of on-time D, over three corners, pass nfets of W 0.42 to 1.68 um and R pull-ups of L 0.15 to 1.0 um, R flipped in none of 54 runs, because the overlap of w and its inverse peaks near 1.1 V for about 25 ps at tt. ERR then rises for on-time D at every corner.
     - fatal
     - A dropped. A sampler must be driven by a full-swing pulse of defined width, sized against its keeper at ss.
     - Prototype only; pending plan:case:shadowff_late_q.
   * - L2
     - Pass nfets from s and sb into R let R's cross-coupled pair pull on the slave node. With the pass held open at tt a rising s stalled at 0.57 V for the whole window; with the planned aperture CLK to Q grew from 414 to 454 ps (D rising, 10 fF).
     - fatal
     - A dropped. Internal nodes of the main flop may drive only gates of a detector.
     - Prototype only; pending plan:case:shadowff_late_q.
   * - L3
     - A reference taken from w must fall after every on-time slave move and before the move at 10% push-out. Over CLK slews of 10 to 650 ps and both D edges the allowed span after w is 8 to 25 ps at tt, 1 to 29 ps at ss and 10 to at most 19 ps at ff, for an ideal sampler, because w and the slave do not track the CLK slew alike (w - s moves by 30 ps at ff).
     - fatal
     - A dropped. The next candidate takes its reach from D's edges, placed a stated margin before the 10% push-out point at every corner and slew.
     - Prototype only; pending plan:case:shadowff_late_q.
   * - L4
     - The study compared w with s only. A differential R on s and sb decides near their crossing, 45 to 70 ps after w for on-time D, so an aperture ending one inverter after w samples too early.
     - serious
     - Any sampler on the slave is timed against the node it actually resolves, not s alone.
     - Prototype only.
   * - L5
     - A gate-input variant (three-high 0.84 um nfet stacks, aperture from w through three inverters, 117 ps at tt) still did not write R for on-time D at tt; s was at 1.2 to 1.46 V inside the effective aperture.
     - serious
     - None within an aperture taken from w.
     - Prototype only.
   * - L6
     - The study expected Q to get faster without the qb inverter. A gate on s slowed the slave by 23 ps, and CLK to Q rose from 346 to 392 ps (D rising, tt, 0.5 fF).
     - serious
     - Budget a detector's load on the main flop against tcq_ratio before drawing.
     - Prototype only; compare_shadowff_1 once a detector is drawn.
   * - L7
     - With a short CLK low phase w rises late against the slave: at ss, w - s for a rising D is 37 ps after a 1.6 ns low phase and 75 ps after 350 ps. A detector timed from w would then miss late data without a glitch, which glitch_minlow cannot see.
     - minor
     - A detector's reach is checked with the silent sweep at the low-phase minimum as well.
     - Prototype only.
   * - L8
     - Mask race of R against w, not measured because no prototype wrote R.
     - minor
     - The glitch case of the window bench runs with any new detector, at ff and at the low-phase minimum.
     - Not run.
   * - L9
     - A symmetric latch powers up anywhere, near mid-rail included, so every bench and characterisation run must set its start.
     - minor
     - States of the characteriser and the sign-off's start set every added latch.
     - Not run.
   * - L10
     - A takes the cell from 3.56 to about 3.9 times dfxtp_1's area; the variant needed 16 devices, not 8.
     - minor
     - Area of the next candidate is stated in the study before drawing.
     - Not run.
   * - L11
     - Leakage of a working R is not neutral: one more cross-coupled pair and two off pull-down stacks against the one qb inverter removed.
     - minor
     - Leakage of the next candidate at tt and ss is estimated in the study before drawing.
     - Not run.

Review of the early latch
-------------------------

Option D of the late-Q study (design note, Option D: an early latch on D) was reviewed before it was drawn, in a fresh review given the requirements, the plan, the study and its prototype netlist (the extracted netlist of the 57-site layout with option D's devices and 1 fF on each new node). Its decks were not kept in the project. Unless stated, runs had 10 fF on Q, 2 fF on ERR and 10 ps slews. D is not drawn in this form; the fixes below are what its revision (design note, Option D from dn) must meet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - A slow rising D arrives late and silent. With a 651 ps D slew the rising lead is -19.8 ps at ss (turn history, CLK 10 ps) and -4.2 ps at tt, with the 10% push-out arrival simulated, Q right and late (761 against 691 ps at ss) and ERR low; with 0.5 fF on Q the ss lead falls to -31.2 ps. The early latch's pull-down is gated by D and conducts from about Vtn, while the master reads dn.
     - fatal
     - Take the early latch's input from dn. Unresized, the rising lead then stays at 103 to 109 ps at tt, 149 to 150 ps at ss and 82 to 88 ps at ff over D slews of 10 to 651 ps.
     - Prototype only; pending plan:case:shadowff_late_q.
   * - E2
     - At ff a late rising D followed by on-time high D leaves ERR high for three more cycles (1.04 VDD) with Q right: the early slave's two series 1.0 um hvt pull-ups cannot write f against its 0.42/1.0 um keeper within the window while sh already holds the new level. Six of 48 forced start-up states at ff keep ERR high through four edges.
     - fatal
     - A weaker keeper (L 2.0 um cleared the one ff run made) or one clocked off while w is high, and a stronger pull-up stack.
     - Prototype only.
   * - E3
     - With CLK low for the Liberty minimum (213, 334, 163 ps) on-time rising D leaves e at 1.2 to 1.4 V at tt, and ERR is high at the end of every cycle with D high, at every corner and load. The early latch needs 320 to 400, 520 to 650 and 200 to 250 ps of low phase, because the capacitor that buys its rising lead slows its write. Its reach also depends on the low phase (a rising D 36 ps inside the setup is flagged with a 320 ps low phase at tt).
     - fatal
     - A lead that does not come from a slow write, or a low-phase minimum set by the early latch; setup tables taken at the low-phase minimum.
     - Prototype only; pending plan:case:shadowff_late_q.
   * - E4
     - Present cell: at ss with CLK low for its 334 ps minimum the master only just resolves, and falling Q crosses half the supply 793 to 823 ps after the edge against 605 ps nominal (1.31 to 1.36 times) with ERR under 0.01 VDD, a late Q with no flag. The characteriser's low-phase search checks ERR and Q's final level for one on-time D, not Q's delay, and not the 11-edge pattern the review used. In the prototype one more gate on clkn makes the master resolve to the old level (Q wrong on four cycles of ten).
     - serious
     - The low-phase search now also requires Q inside its 10% push-out limit, with D at the first D slew of the setup table. The minima grew from 213, 334 and 163 ps to 264, 416 and 189 ps, at which the review's kind of pattern gives CLK to Q at most 1.04 times that after a 2 ns low phase (1.36 at ss before).
     - benches/tb_shadowff_lowq.spice at every corner; tests/char/test_second_low.sh at tt (fails on the previous Liberty); tests/char/test_probe_margins.sh (low-phase cases).
   * - E5
     - The falling lead grows with the CLK slew, from 47 to 110 ps at 10 ps to 464 ps at tt and 588 ps at ss at 651 ps, because the pull-up is gated by CLK itself. The ss falling window then reaches 1578 to 1650 ps against the 1500 ps bound, and the falling setup 495 ps where the master needs -93 ps.
     - serious
     - Clock the pull-up from clkp so that both halves close with the master. In the review's run (turn history, D 10 ps) the falling lead at CLK 651 ps drops to 24 ps at tt and 20 ps at ss (79 and 75 ps at CLK 10 ps), but the 1.5 um gate on clkp slows falling Q from 367 to 391 ps at tt and from 605 to 642 ps at ss, about 6%. A smaller pull-up on clkp is the trade to study.
     - Prototype only.
   * - E6
     - The ff rising lead is 7.1 ps at 10 ps slews and 1.4 to 2.8 ps at D 282 ps (tt and ff), inside the 1.4 ps search step and any mismatch between the early latch and the master.
     - serious
     - The lead target includes a stated mismatch allowance, checked over mismatch samples.
     - Prototype only.
   * - E7
     - The prototype leaves the old NOR's pull-up node with only its extracted couplings, and ngspice reports a singular matrix there in every deck.
     - minor
     - Prototype artefact; a drawn cell has no such net. Results unaffected.
     - Not needed.
   * - E8
     - Option D needs a third net (e or f) across the main flop's master and slave, which already carry dn and wb and their own nets on the six met1 tracks and two li1 bars; with the early latch right of the slave the Q pin loses its access, and with it between the slave inverter and the Q inverter some net of the shadow latch and comparator (f, y, wb, mux or qb) does not fit in any of the 82 orders of those blocks tried. The cell would be 85 sites.
     - serious
     - Lay out the main flop again with room for through nets (clock inverters among the devices they drive, short clkn, clkp and Q) before drawing D.
     - Generator runs on the option D columns (not committed).
