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
     - rx_dfemux has a phase clock ck and a latch, transparent for the 2 UI while ck is high; the hand-off
       figure includes the latch. The retimer takes each decision 3 UI after its sampling edge.
     - rx_dfemux bench: ring_errors 0 over 36 bits at tt, ss and ff; hand-off 29.6, 40.2 and 23.3 ps (50 %),
       40.9, 55.2 and 33.0 ps settled. Lane at tt: 0 errors in 128 bits.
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
