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
     - OpenSTA test on two flops, an OR and a kit register (arrives with the Liberty, pending plan:view:lib); report_checks on the routed block (pending almon:routed).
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
     - The generator refuses that bin. The delay element uses L 0.9 um.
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
     - The characteriser's CPU report (pending plan:view:lib).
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

Findings during the circuit design of shadowff
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - At ss_100C_1v60 the drain sidewalls leak about 1 pA/um (p+) and 0.6 pA/um (n+). With the schematic's default diffusion sizes the cell leaks 69.5 pW against 28.1 pW for the extracted dfxtp_1, a ratio of 2.47 where the specification allows 1.5. The added blocks alone leak 1.33 times dfxtp_1.
     - serious
     - Partly fixed. The delay element went from five stages with stacked pull-downs to three single-nfet stages, which removed 9 devices and 5.3 pW. The remaining fix is short diffusion perimeters in the layout. The figure on the extracted layout is still open.
     - ``make sim BENCH=shadowff_leakage`` and compare_shadowff_1 on the extracted netlist (pending almon:spec:shadowff_1_* and plan:case:ss_junction_leakage).
   * - N2
     - GIDL of an off pfet_01v8_hvt whose drain is low dominates at tt and ff and is not monotonic in W and L. W 0.42 um at L 0.15 um leaks 2.26 pA at tt, while W 1.0 um at L 0.25 um leaks 0.033 pA. nfet_01v8 of W 0.55 um or more leaks 1.4 to 4.9 pA at ss, against 0.11 pA at W 0.42 um.
     - serious
     - Added pull-ups whose drain is low in sleep are W 1.0 um at L 0.25 um. Every nfet is 0.42 um wide, and the Q pull-down is two such fingers.
     - ``make sim BENCH=shadowff_leakage`` at three corners.
   * - N3
     - The slave node moves 15 ps (ff) to 52 ps (ss) before the mask falls, so a comparator reading the slave node would glitch at every edge.
     - serious
     - The comparator reads Q and its complement, which move 97 ps (ff) to 183 ps (ss) after the mask.
     - mask_margin_q_ps in tb_shadowff (tests/bench/test_shadowff_function.sh).
   * - N4
     - The kit's SPICE netlist of dfxtp_1 carries no diffusion areas, so a leakage ratio against it leaves out dfxtp_1's own junction leakage (12.6 pW instead of 28.1 pW at ss).
     - serious
     - Benches compare against the kit cell extracted by ``signoff extract``.
     - kit.inc of ``make sim``.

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
     - shadowff does not flag a correct but late Q just after its setup time. At ss on the schematic, D 100 ps before CLK (about 5 ps after the 10% push-out point) gives CLK to Q of 662 ps against 542 ps nominal, with ERR low.
     - serious
     - Still open. The silent bench must count a Q later than its Liberty delay plus 10% with ERR low, and the cell needs a late-transition detector.
     - pending plan:case:shadowff_late_q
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
