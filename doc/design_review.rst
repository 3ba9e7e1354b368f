Bedeye design review
====================

The plan was reviewed twice before design work, by reviewers who read only the specification, the plan and
the locked limits and who worked concrete cases through it. The table below holds every fault that they
showed, its severity, the fix taken in the design and the bench or run that covers it. Severity A blocks a
row of the specification, and B costs margin that the budgets count on. Figures come from the schematic
(ideal R and C, estimated wire loads) and name the deck and corner that made them.

1 First review
--------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - DR-1
     - A
     - At ff a 5-bit line of 1.5 ps steps spans about 30 ps, less than the error-free run, and the fixed clock
       delay moves 0.4 to 1.4 UI between corners, so the eye centre can lie out of reach.
     - rx_dly has the 5-bit fine line and a 2-bit coarse section of 42 to 47 ps a step, so its range is over
       100 ps at every corner.
     - rx_dly bench at tt: fine steps 1.30 to 1.64 ps, monotonic, range 183 ps. rx_dly_table bench: range
       177, 320 and 100 ps at tt, ss and ff. The full-code sweep was not run at ss and ff.
   * - DR-2
     - A
     - ck8b reached rx_div4p undelayed, so at the top code the p0 to p90 spacing went negative; rx_demux
       needed a c2b that rx_ckloc did not carry.
     - ck8 and ck8b leave the same stage of rx_dly; rx_cktree and rx_ckloc carry c2b.
     - rx_dly_div4p bench: p0 to p90 from 59.7 to 62.3 ps at ss and 62.3 to 62.9 ps at ff over the codes
       run (limit 62.5 +-3 ps).
   * - DR-3
     - A
     - At ss a code jump (31 to 12) or a binary carry (15 to 16 with skewed bits) shortened a ck8
       half-cycle under the divider's limit.
     - Thermometer-decoded fine loads; codes taken only on upd.
     - rx_dly_div2g bench at ss: p0 and c2 stay clean (shortest pulses 101 and 222 ps, no c2 edge missed in
       38 periods), but ck8 shows a 27.9 ps pulse against 40 ps. Still open; ff not run.
   * - DR-4
     - A
     - The re-sweep moves the phase after adaptation, so tap rounding breaks the 5 mV row at the final phase.
     - Adapt again at the final phase, two rounds at most.
     - Pending: model at ss with the preset h1 15 mV low, with the training logic and the model.
   * - DR-5
     - A
     - The 111 level at ff lay above the string and the monitor tap wrapped.
     - The string spans 6/148 to 69/148 of vdd, so a tap is at most 5 mV at 0.735 V and the zeros after 00
       lie inside it; the monitor tap saturates and a level near a clamped end is not used.
     - rx_vref bench: tap error against (6+k)/148 of vdd under 0.23 mV. Thresholds row met at tt, ss and ff
       (4.73, 4.50 and 4.97 mV, model bench); clamp_low_tt misses in the logic bench (pending,
       logic_failures).
   * - DR-6
     - A
     - Conditioned histograms split into lobes, so the largest count difference lands 2 to 3 taps off.
     - Each level is the median of its histogram, counts last exactly 127 words.
     - Pending: logic bench cases with a two-lobe and a lumpy channel, with the logic.
   * - DR-7
     - A
     - A linear 400 um M6 spine gave 60 to 150 ps of skew across the sixteen bits.
     - rx_cktree is a matched binary tree, 375 um of M6 to every leaf in 25 um RC sections; the lane's bit
       sits at the farthest leaf.
     - rx_cktree bench: skew 0.017, 0.036 and 0.008 ps at tt, ss and ff (limit 2 ps), t0 to t90 62.49 ps.
   * - DR-8
     - B
     - The forwarded clock arrives as a near-sine of 0.12 to 0.19 V p-p, and a fixed trip point gives 6 to
       12 % duty error.
     - rx_ckbuf is AC-coupled and self-biased, so its trip point follows the mean of the clock.
     - rx_ckbuf bench behind the package: duty of ckb 50.2 % at tt and 51.1 % at ss, p0 to p90 62.97 ps at
       tt and 64.3 ps at ss (limit +-1.5 ps, missed by 0.3 to 0.8 ps at ss); ff not run.
   * - DR-9
     - B
     - StrongARM kickback steps a 15 fF threshold line by 5 to 10 mV.
     - 0.5 pF on each threshold line and 1 pF on vmon.
     - rx_vref bench with the real slicers: threshold disturbance 0.61, 0.48 and 0.92 mV at tt, ss and ff
       (limit 1 mV); one-tap settling to 1 mV takes 20, 31 and 14 ns, which the monitor counts must wait.
   * - DR-10
     - A
     - With trim elements at 0.85 the trim range is +-79 mV, and one of 340 slicers can end out of range.
     - Trim by device ratio, untrimmed sigma at most 23 mV, re-trim at the working tap.
     - Not met yet: rx_slicer bench gives a trim range of -85/+42 mV at tt, -97/+26 mV at ss and
       -72/+39 mV at ff (capacitive trim, uneven step). The mismatch bench is pending.
   * - DR-11
     - B
     - The logic is about 20,000 cells, not 12,000.
     - Planned at 20,000 cells.
     - Pending: Yosys cell count and flow wall time, with the logic.
   * - DR-12
     - B
     - A trim search of 64 transients a step costs hours, and faults that rerun the lane at three corners
       cost 10 CPU minutes each.
     - One decision a search step; faults aimed at short benches.
     - Lane bench CPU from the spec run: timing run 294 to 341 s and PRBS run 6.0 to 7.2 s a bit, 21 to
       24 CPU minutes a corner, against 5 at ss (not met, doc/failures.md). The spec check took 36 minutes
       with the seven lane runs in parallel on 8 cores. The fault reruns the tt lane alone (52 bit errors of
       128 under the fault).

2 Second review
---------------

The cases of the second review, found by reading the plan, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - R2-1
     - A
     - rx_dfemux had no clock, so the four muxes formed an unclocked ring. A decision changed three UI
       after it was made, when the previous phase decided its next bit, while the retimer and the next
       muxes still used it.
     - rx_dfemux has a phase clock ck and latches its selects, transparent for the 2 UI while ck is high; the
       hand-off figure includes the latch. The retimer takes each decision 3 UI after its sampling edge.
     - rx_dfemux bench on the floorplan's routes: ring_errors 0 over 36 bits at tt, ss and ff; hand-off 25.8,
       34.7 and 20.5 ps (50 %), 37.4, 50.0 and 30.3 ps settled. Lane runs lane4-tt, -ss and -ff: 0 errors in
       127 bits.
   * - R2-2
     - A
     - At ff the fine sweep can lie wholly inside the eye, so no edge is seen and the stored half-width
       in codes is wrong.
     - The coarse step is now 42 to 47 ps, so the range at ff exceeds 115 ps; the sweep through
       neighbouring coarse codes belongs to the logic.
     - Pending (sweep-through-coarse) with the logic and the model.
   * - R2-3
     - A
     - A trim set by device ratio is worth an input voltage that changes with level, so a monitor trimmed at
       one level biases the thresholds.
     - The monitor is to be trimmed again near each level, and the model to take the trimmed offset against
       level.
     - The effect is shown: rx_slicer bench trim step 2.96, 2.01 and 1.26 mV/LSB at 50, 200 and 370 mV at tt.
       Pending (monitor-retrim) with the logic and the model.
   * - R2-4
     - A
     - Device mismatch in the clock phases is missing from the timing margin.
     - bench/model_phase.sp runs eight copies of rx_div4p, rx_div2g, rx_cktree and rx_ckloc, with the
       bit's clock routes and pin loads, beside a copy without mismatch, all from one ck8 pair. Each
       device of a seeded copy has its own delvtrand, normal with a sigma of 15 mV. The worst shift of
       lp90, lp180 or lp270 against the copy's own lp0, taken from the copy without mismatch, is
       written as phase_sigma_ps, and the model takes it off one side of the timing margin.
     - model_phase deck, schematic: phase_sigma_ps 4.14, 5.69 and 2.77 ps at tt, ss and ff after the tree
       and divider moved to slvt devices with repeaters at most 75 um apart (7.5, 10.9 and 6.1 ps before,
       doc/failures.md 3.30). The same sigma on every device is pessimistic for the wide tree drivers. The
       margin is met at tt and ff and pending at ss (timing_margin).

3 Review of the first lane
--------------------------

The review of the first transistor lane read its cells, decks, lane bench, package model, tests and
documents and ran short decks of its own. Its findings, with what was done about each, are listed in the
following table. An open finding keeps its item in signoff/pending or its entry in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 6 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - L-1
     - A
     - The bus jumps 20 to 28 mV within 8 ps of each clock edge with all seventeen slicers clocked, so trip
       points differ by phase and between calibration and operation, while the single-slicer bench reads 0 mV.
     - Open. A neutralised slicer, a star bus fed from its centre and a transmission-gate calibration path
       were built and measured but not taken (doc/failures.md, 3.20): the kick was only partly cut and a
       level-dependent shift of about 5 mV remained. A calibration path copying the pad path removed the
       systematic part (+0.5 to +2.5 mV at tt) but was not taken (doc/failures.md, 3.31). The lane's trims
       come from training on the model.
     - Offset bench in CI (twenty seeds, seventeen slicers on the bus, trimmed in calibration and read in
       operation): residuals of about +12 mV at p0 and -10 mV at p270 at tt without mismatch, 24 mV worst
       (doc/failures.md, 3.26).
   * - L-2
     - A
     - The capacitive trim follows the log of a load ratio: -85/+42 mV at tt, 1.26 mV/LSB at 370 mV.
     - Open. A symmetric trim reached +-93 mV at every corner but broke the step and clk to q limits
       (doc/failures.md, 3.20).
     - Offset bench at tt, ss and ff: 53 to 80 of 340 searches end at code 63 (pending, offset_trimmed).
   * - L-3
     - A
     - A coarse code change gives a 15 ps ck8 pulse and loses a cycle at ss; the code-change check allows
       three half periods.
     - Open. A thermometer rx_dly with twelve coarse units passed an exact edge-count bench at ss, ff and
       the crossings, but fails at its heavy codes at ss and was not taken (doc/failures.md, 3.15). The
       logic moves coarse and fine one unit an update.
     - Code-step bench of that rework: 256/128/64 edges exactly, shortest ck8 pulse 43.4 ps at ss. Not in CI.
   * - L-4
     - B
     - Coarse steps exceed the fine range by 1.9, 10.7 and 1.1 ps; the ff range is 100.3 ps.
     - Open with L-3. The logic measures the coarse step in fine codes from the delay table. Read on settled
       edges at the die supply, the committed line leaves no gap at ss and tt and 1.1 ps at ff, with a
       104 ps range at ff.
     - Delay table of the model bench at tt, ss and ff (fine range at every coarse code).
   * - L-5
     - A
     - The shared tx_div2g drives one bit's load; with sixteen, ck2 arrives 312 ps after ck4_0 at ss.
     - A divider a bit, abutting its tx_ser84, and a reset synchronised once and sent on a matched tree.
     - tx_rstsync and tx_bit benches: release margin 37.7/80.9/12.3 ps, setup and hold at tx_ser41
       113.7/60.3 ps at ss and 138.9/40.5 ps at ff, 0 pattern errors. Lane at tt, ss and ff.
   * - L-6
     - B
     - c2 reaches the leaf 24 ps after the phases at ss with doubled wires.
     - lc2 and lc2b retimed at rx_ckloc on lp270.
     - rx_clock_demux bench: setup 55.2 ps and hold 190.6 ps at the demux at ss.
   * - L-7
     - B
     - ck8's duty error puts p0 to p90 at 64.3 ps at ss; the bench was not driven by the clock lane.
     - Open. The bench is now driven by tx_clklane through the package; an RC-averaged correction removed
       too little and was taken out (doc/failures.md, 3.17).
     - rx_ckbuf bench with the clock lane: 63.6/65.1/64.4 ps at tt, ss and ff.
   * - L-8
     - B
     - tx_drv's high side is 60.2 ohm at ss.
     - 890-fin pull-up with 41 ohm x rscale.
     - Block rows driver_high_ohm and driver_low_ohm on the tx_drv deck at every corner.
   * - L-9
     - B
     - The other bits draw 0.6 mA averages, with no data-dependent driver current and no return through
       vss_rx.
     - Open. The worst-case model is built (`--aggressors worst-case`) and makes 8 errors of 127 at ss,
       through common-mode bounce of the TX die (doc/failures.md, 4.10). The lane rows keep the first
       model.
     - Lane at ss with worst-case aggressors, outside CI.
   * - L-10
     - B
     - Five one-line mutations of the measurement code pass its tests.
     - Known-answer tests for eye, energy and code derivation, compare in both orders, an exact eye sample
       count.
     - Each of the five mutations (ten variants) fails a unit test; applied to scratch copies.
   * - L-11
     - B
     - The planted lane fault was caught only through a stale generated file.
     - The lane fault is replaced by a slip in tx_drv's body aimed at its block row.
     - Fault tx_drv_pullup_fins on driver_high_ohm.
   * - L-12
     - B
     - CI runs the lane alone, and make benches and make crossed go on after a failure.
     - Block rows on the tx_drv, rx_dfemux and rx_clock_reset decks; both targets now fail.
     - Rows driver_*, ring_*, reset_* and quadrature_p0_p90 at every corner.
   * - L-13
     - B
     - The lane runs at 7.2 CPU s a UI.
     - B-source aggressors, 127 bits in 182 UI, codes from the model instead of a timing run (the lane
       now runs on them), a short transmit run, .ic on the clock buffer's self-bias.
     - 3.9 to 4.8 CPU s a UI on a loaded machine against the plan's 2.5 (not met; static decoders still in
       the cells).
   * - L-14
     - B
     - The DFE ring bench launches its candidates 25 ps after the clock with ideal clocks.
     - Open. The model bench's hand-off deck drives the mux with the next phases' muxes and the real
       retimer as load; the ring with real slicers and rx_ckloc is not built.
     - dfe_handoff from the model bench at every corner.
   * - L-15
     - B
     - A 16-tap monitor jump settles in about 105 ns at ss while the counts wait one tap's time.
     - The logic waits a base time plus a slope times the jump's bit length (WAITS register).
     - Logic bench case long_monitor_jump_ff. The rx_vref jump table is not run.
   * - L-16
     - C
     - rx_div4p forces only one half in reset, so p90 toggles.
     - Both halves forced.
     - Block rows reset_phase_swing and reset_first_pulse at every corner.
   * - L-17
     - B
     - With doubled wires the eye falls along the bus fed from one end.
     - Open. A centre-fed star bus was built with the slicer rework and not taken.
     - Lane with doubled wires at every corner (stretch rows).

4 Review of the changed plan
----------------------------

The cases found in the changed plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - P-1
     - A
     - An auxiliary trim pair adds 21 mV x its gm ratio of offset.
     - Capacitors behind switches on both sides were built; the trim met its range but not its step, clk to q
       or the 8 mV residual, and was not taken.
     - Offset bench of that slicer at tt: 9.82 mV over 340 slicers (doc/failures.md, 3.20).
   * - P-2
     - A
     - A 73 ps coarse unit at ss exceeds a ck8 half period.
     - Twelve units of at most 32.4 ps at ss in the rework, not taken (L-3).
     - Code-step bench of the rework at ss: no pulse under 43.4 ps.
   * - P-3
     - A
     - 150 UI cannot carry 127 compared bits.
     - 127 bits in 182 UI.
     - bits_checked = 127 at every corner.
   * - P-4
     - A
     - The offset bench at 17 decisions a slicer costs 16 to 43 CPU minutes a corner.
     - Open. The search now runs inside one deck a seed, with all seventeen slicers at one tap a seed;
       it takes about 18 CPU minutes a corner on a loaded machine against 12.
     - Offset bench in CI at tt, ss and ff (pending, offset-cpu).
   * - P-5
     - A
     - CI at the plan's own aims sums to about 219 CPU minutes.
     - Open. The per-bench CPU of this tree is recorded in the datasheet against the plan's table: about
       230 CPU minutes with the offset bench.
     - Single runs of every bench (datasheet, CPU table).
   * - P-6
     - A
     - Independent PRBS aggressors reach half the worst di/dt.
     - Open with L-9.
     - Lane at ss with worst-case aggressors, outside CI.
   * - P-7
     - B
     - The floorplan came last.
     - The floorplan table is in the datasheet, with the routes the netlists carry checked against it.
     - Datasheet, floorplan section.
   * - P-8
     - B
     - A reset retimed in each bit can release one bit a ck4 cycle late; lc2 on lp180 races the demux.
     - The reset is synchronised once and distributed; lc2 is retimed on lp270.
     - tx_rstsync and rx_clock_demux benches at ss and ff.

5 Review of the trained lane
----------------------------

The review of the trained lane read its cells, benches, model, logic and tests, ran short decks, the model
and the logic bench on copies of its own, and read the per-phase eyes of one CI run. Its findings are listed
in the following table with what the clock-path work did about them. The runs named below are schematic runs
of this tree (clock table rows from `make clock-table`, model bench runs mb2-tt and mb2-ff, lane runs
lane2-tt, lane2-ss and lane2-ff); the margin figures are the model's.

.. list-table::
   :header-rows: 1
   :widths: 6 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - R3-1
     - A
     - The clock-path mismatch deck gives rx_ckbuf, rx_dly and the clock lane no mismatch; with 15 mV on
       rx_dly's devices ck8's high time spread from 33 to 85 ps over eight seeds at ss, and rx_div4p turns
       that one for one into p0 to p90.
     - Closed in its count, open in its design. The mismatch deck now holds the whole path (the clock lane's
       serialiser and driver, a package stand-in, rx_term, rx_ckbuf, rx_dly at the trained code, rx_dcc,
       rx_div4p with rx_dcd, rx_div2g, rx_cktree, rx_ckloc) with 15 mV on every device, and a duty corrector
       (rx_dcc, 6 bits, about 1.05 ps a step) with a chopped detector after rx_div4p trims ck8. At tt and ff
       every seed keeps its clock; at ss 6 of 8 seeds lose ck8 at duty code 32, so the margin over dies is
       the closed eye's (doc/failures.md 3.42).
     - Clock table rows tt, ss, ff; duty bench at three corners; timing_margin, duty_p0_p90_low and
       duty_p0_p90_high stay pending.
   * - R3-2
     - A
     - The timing margin says sixteen bits switching, but the statistical eye carries no supply term while
       the lane's lp0 moves 2.0 ps rms at ss.
     - Closed. The spread came from the clock trace's two neighbours (68 %) and the TX rails under the clock
       lane (28 %), not from the slicers (doc/failures.md 4.21); the clock trace now runs between grounded
       shields. A jitter deck (the clock path from the pad to one bit's leaves on the bump-map rails, the lane
       bit's transmitter with fifteen copies of its current) measures it at the trained code, and the
       statistical eye takes three times its rms off each side.
     - Clock table: 1.15, 0.67 ps rms at tt and ff (lp0 0.70 and 0.67); lane runs lane2-tt and -ff: lp0
       0.74 and 0.67 ps rms.
   * - R3-3
     - A
     - The lane's error and eye rows ran averaged aggressors; with worst-case switching the ss lane made 8
       errors of 127 and the TX rails moved ±0.4 V against the package.
     - A bump map of each die sets the supply model (17 vdd and 17 vss bumps on TX, 12 vdd, 16 vss and 3 of
       each clock rail on RX, 1.6, 1.3 and 0.5 nF of decap), and worst-case switching is the lane's own
       condition at every corner.
     - Lane runs lane6-tt, -ss and -ff: 0 errors of 127, eyes 151.3, 135.5 and 160.1 mV, TX rails 289, 197
       and 282 mV p-p together; tests/test_pdn.py ties pdn.sp to the datasheet's table.
   * - R3-4
     - A
     - Offsets on the bus leave too little one-sided trim headroom, the calibration path's kick differs from
       operation, and every read followed a 0 while slicers at ss decide with memory.
     - In part: every trip point is now read after a 0 and after a 1 (a rising and a falling sweep, reads
       sorted by the decision before them) and the worse kept. The sign-magnitude trim and the pad-path
       calibration are not built.
     - Offset bench runs offset4-tt, -ss and -ff: 24 mV bound, 62, 87 and 104 range ends; offset_trimmed
       and slicer-trim stay pending.
   * - R3-5
     - A
     - At ff the sweep can see one eye edge and set the centre from a reset half width, 0.21 to 0.25 UI off,
       with no status.
     - Closed. rx_dly switches three coarse groups as a thermometer: 118.3 ps of range at ff with every
       coarse step inside the fine range at its code; the half width comes from the delay table at
       configuration, and DELAY one_edge flags a centre set from one edge.
     - Model bench delay table at tt, ss, ff (runs of the delay-line work); logic bench cases
       delay_ff_eighth1 to 8: each centres within 0.015 UI or sets the flag (eighth6).
   * - R3-6
     - A
     - The thresholds row moved by a tap with a few register reads after training.
     - The exhaustive search runs on 127 windows of the record, 4 UI apart, and the row is their median,
       with the spread printed.
     - Model unit test (0 to 8 extra reads, same figure); model bench runs mb4: 4.73, 4.50 and 4.97 mV.
   * - R3-7
     - B
     - Every phase of the statistical eye carries the single-slicer offset.
     - Closed. Each phase of the statistical eye carries its own mean residual from the offset bench
       (bench/offset_residuals.txt, from runs offset4), its own phase error and sigma, and the slicer's
       aperture (half off each side).
     - Model bench runs mb2-tt and mb2-ff: the worst phase is p180 at tt (10.48 mV) and p270 at ff
       (−6.11 mV).
   * - R3-8
     - B
     - The sweep rounds its centre up to a whole fine code and assumes one coarse step.
     - Closed. The sweep counts in half fine codes with each coarse step written from the delay table, and
       the model prints the sampling point against the 1e-12 eye's centre.
     - Model bench runs mb2-tt and mb2-ff: the worst bit's point lies 0.10 ps from its eye's centre at tt;
       at ff −6.8 ps, where the phase's residual offset tilts its eye.
   * - R3-9
     - B
     - Logic cases passed with the time-out tied off; bypass after training left the thresholds apart; a
       start during training was dropped; the can't-calibrate cases would pass if training stopped after
       step 1; no status for a stopped word clock.
     - Cases on a time-out with no data and a short sweep time-out, bypass entered and left after training,
       a start during training (now a restart reported in EVENTS); the can't-calibrate cases check the rest of
       training. Bypass drives the lines from vmid while set. A stopped word clock is a stated limit
       (rtl/README.md): the host times training against 250 µs.
     - Logic bench, 21 cases, each new case shown to miss on a scratch mutation of the logic.
   * - R3-10
     - B
     - The reset test read only STATUS and missed flops without reset.
     - Every register read for every bit select, with the bus inputs unknown while psel is low.
     - Reset test: 786, 800, 544 and 272 unknown bits without the reset of cal_tap, the time-outs, sweep_cfg
       and error_words, 0 on the clean logic.
   * - R3-11
     - B
     - A best-bit timing margin, an unsigned threshold error and a hand-off from the last dm1 crossing
       passed the unit tests.
     - Tests with two unequal bits in both orders, thresholds planted below their centre and a dm1 glitch.
     - Each mutation fails make -C model test or the Python unit tests, run on scratch copies.
   * - R3-12
     - B
     - The model fault was out of CI; the logic fault's says matched a crash; one of its cases never missed.
     - The model bench is cheaper (a delay table without the static decoder, a shorter phase deck), and the
       model fault is back in signoff/bedeye.toml; the logic fault's says is the text of a missed threshold,
       and its case list holds three cases that miss under it.
     - signoff's fault runs in CI.
   * - R3-13
     - B
     - p180's eye was 25 to 40 mV below p0 and p90 at every corner.
     - The cause was the slicer bus fed from one end: each phase's eye fell with its distance from the feed
       (p180 and p270 sat furthest). The bus is fed from the centre of the row.
     - Phase eye bench (every phase on the same 127 patterns), runs phases-tt, -ss and -ff: the four eyes
       within 4.9, 3.0 and 7.5 mV. Lane runs lane6: eyes 151.3, 135.5 and 160.1 mV; per-phase eyes over 127
       bits differ by 10.7 to 13.2 mV, each phase seeing its own quarter of the pattern (doc/failures.md
       3.32).
   * - R3-14
     - C
     - The model-against-lane comparison was not like for like (neighbour timing, jitter and noise).
     - Closed. The lane's neighbours start at the same driver timing as the model's (their measured lag at
       the pad removed), and the model's comparison eye takes the lane's measured sampling-phase spread and
       threshold-line noise in place of the stated deterministic jitter.
     - Lane runs lane2-tt and -ff: model against lane 8.6 and 10.1 %, the model the more pessimistic.
   * - R3-15
     - C
     - With both neighbours' coupling doubled the tt margin falls from 0.222 to 0.112 UI.
     - Closed in the datasheet (section 9): the margin falls from 0.236 to 0.108 UI at tt with both
       neighbours' coupling doubled and rises to 0.261 with it halved (model, earlier margin count).
     - Model runs with the crosstalk pulses scaled (clock-path work, folder xtalk).
   * - R3-16
     - C
     - CI over its CPU budget, the logic over its planned size, stale open items, doc/attempts a quarter of
       the tree.
     - CPU table from the final CI run (datasheet, section 11), open items from signoff/pending, attempts kept
       as failure notes naming the commits that held their patches. The logic's size is left to the flow work.
     - Datasheet sections 11 and 12; logic-cells stays pending.
   * - R3-17
     - A
     - Floorplan decision routes (up to 62.5 µm) push the hand-off past one UI.
     - Latched selects before a static mux and 20-fin driver; rx_bit and the decks carry the routes.
     - model_handoff (mb6): 35.5, 46.2, 28.7 ps.
   * - R3-18
     - A
     - Thresholds 1.5 taps off at 2 or 3 of 30 seeds at tt and ss.
     - Edges placed within their tap by the count past it; passes averaged; ties to even.
     - Seed cases, seeds 1 to 30: within one tap.
   * - R3-19
     - A
     - On the model bench's own figures, thresholds 1.5 taps off at 6 and 9 of 30 seeds at ss and ff.
     - rx_dcd loads p270 as it loads p90.
     - Seed cases on measured figures: within one tap.

6 Review of the second changed plan
-----------------------------------

One reviewer worked cases through the plan's latest changes by hand and with small estimates; nothing was
simulated. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 4 30 30 30

   * - Id
     - Sev
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - P2-1
     - A
     - A duty detector on ck8 and ck8b with 15 mV per device has about 2 ps of offset and leaves the
       divider's quadrature error outside the loop.
     - Closed in design: rx_dcd compares the averages of p0 AND p90 and of p90 AND p180 after rx_div4p,
       chopped by swapping its branches ahead of every part with offset; the duty step keeps the code midway
       between the two chop states' flips. Each seed's residual after chopping is at most 0.56 ps at tt.
     - Duty bench: 61.14 to 64.48 ps at tt and 61.68 to 64.22 ps at ff over eight seeds; at ss three seeds
       lose the clock at code 32. duty_p0_p90_low and duty_p0_p90_high stay pending.
   * - P2-2
     - A
     - A sign-magnitude trim scaled for ±93 mV at ff steps 6.6 to 8.1 mV next to zero at ss.
     - Open: the trim is not rebuilt in this pass.
     - None yet; slicer-trim stays pending.
   * - P2-3
     - A
     - A pad-path calibration needs 225 ns on each cal edge, which the logic's one wait cannot give.
     - Open, with the pad-path calibration.
     - None yet.
   * - P2-4
     - A
     - A whole-path mismatch deck of eight copies would cost about 65 CPU minutes a corner.
     - In part. Neither the detector's nor the path's operating points converge (singular matrices, and
       internal device nodes that ngspice cannot preset), so the deck starts from zero with the nominal
       copy's line charge and runs 5 ns. It costs 12 to 18 CPU minutes a corner, so it runs outside CI
       with the jitter and aperture decks, and the model bench reads their figures from a table whose rows
       hold a hash of every cell and deck they depend on.
     - Clock table (make clock-table); the model bench in CI costs about 3 CPU minutes a corner.
   * - P2-5
     - A
     - A split vdd_ck that still returns through vss_rx moves the clock by about 15 ps between runs of zeros
       and ones at ss.
     - The clock path has its own return: vss_ck bumps, grid and decap, and the clock pad's termination
       returns on vss_ck.
     - Lane runs lane2-tt and -ff: the clock rails' 8 UI mean moves by 0.83 and 1.02 mV, within 2.2 mV.
