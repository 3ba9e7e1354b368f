# Bedeye design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic unless an entry says
otherwise.

## 1 Transmitter

1. **Retiming windows of tx_ser41.** The first cut opened the mux windows 2 UI after the ck2 launch, which
   left about 0.5 UI of setup at ss, because q changes 60 to 90 ps after ck4_0. The windows were moved one
   UI later, with two- and three-latch chains for q2 and q3.
2. **Duty error of the clock lane.** The four-high mux stack fell at a speed that depended on which input
   switched, so the 1010 pattern carried 3.3 ps of duty error. Two stacks in reverse order and a larger
   pull-up brought it to 0.3 ps (tx_ser41 bench, tt).
3. **Driver resistance.** A 340-fin pull-up gave 58 ohm, and 460 fins gave 48 ohm at tt but 60 ohm on the
   high side at ss, because the ideal resistor runs low there while the PMOS is at its weakest. The pull-up
   now has 890 fins and 41 ohm x rscale in series, which gives 48.9/48.9, 47.6/50.7 and 53.0/49.9 ohm (high
   and low) at tt, ss and ff (tx_drv bench). At the two crossed corners that pair passive against transistor
   spread (ss with rscale 1.15, ff with rscale 0.85) it gives 59.2/59.7 and 40.8/40.9 ohm, outside 50 ohm
   +-10 % (not fixed): most of the resistance is the ideal resistor, so fixed sizes cannot hold it when the
   two spreads run together, and only an impedance code from the logic can.
4. **Word timing.** A word change at F - 2 UI (F the first ck4_0 edge after reset) left about 1 UI of hold
   at ss, because ck2 trails ck4_0 by 40 to 55 ps. The word now changes at F - 1 UI.
5. **Operating point of tx_drv.** The operating point flagged a singular matrix at the thermal nodes of the
   large output switches at ff. `.option noopiter` in the decks that contain tx_drv removes it. After the
   pull-up grew, the tx_drv, tx_ser41 and tx_bit decks stopped on the same warning at the reference driver;
   `rshunt=1e9 itl1=400` and a 100 ohm source on that driver's input cleared them.
6. **Duty error after the pull-up change.** The larger pull-up made the pad's fall 2 ps slower than its
   rise, and the clock lane's duty error grew to 3.45 ps at tt. The last pre-driver PMOS went from 120 to 175
   fins, which restores 0.52 ps (tx_ser41 bench, tt).
7. **Shared TX divider.** The shared tx_div2g drove one bit's load in every bench, while sixteen bits behind
   400 um of M4 put ck2 312 ps after ck4_0 at ss. Each bit now has its own divider abutting its tx_ser84, and
   the reset is synchronised once at the clock bit (tx_rstsync) and sent on a matched, repeated M6 tree, so
   every divider releases on the same ck4_0 edge. A first tree with small buffers took 374 ps at tt and
   released 0.9 ps before the sampling edge (23 pattern errors); an unrepeated 225 um spine added 190 to
   280 ps with doubled wires. The spine is repeated every 45 um and the branches halfway, and the release
   margin to the divider's aperture is 37.7, 80.9 and 12.3 ps at tt, ss and ff (tx_rstsync bench), 7.1 ps at
   ss with doubled wires.
8. **ck2b behind ck2.** Without the ck2 route, ck2b lagged ck2 by 9 to 12 ps, one gate later. A weak
   cross-coupled pair brings the skew to 3 to 4 ps, at 5 to 6 ps of extra ck2 delay (tx_div2g bench).

## 2 Package

1. **Skin-effect fit.** Fitting from 50 MHz made the bulk inductance of a section negative, because the
   fitted internal inductance exceeded the section's own. The fit now starts at 0.3 GHz, and the bulk
   inductance is reduced only by the internal inductance at 8 GHz.
2. **Inverse FFT grid.** An inverse FFT truncated at 50 GHz erred by 5 % at the corner of the ideal RC test
   pulse. The known-answer test uses a 400 GHz grid; the package rolls off enough for 50 GHz.

## 3 Receiver blocks

1. **Varactor trim of rx_slicer.** PMOS gate capacitors with source and drain tied gave a singular matrix at
   the operating point and slowed clk to q by about 19 ps. They were replaced by ideal capacitors behind NMOS
   switches on the reference-side drain node.
2. **Current-steering trim.** Shared clocked trim sources were discharged through their switches during
   reset and drew current back off the drain nodes, so the trim was not monotonic. It was dropped.
3. **One-sided latch pull-down.** A direct pull-down on q alone unbalanced the load on the latch nodes and
   gave 19 mV of systematic offset. A mirror device on qb removed it.
4. **Trim range of rx_slicer (not fixed).** The capacitive trim moves the trip point with the log of the load
   ratio, so the range is -85/+42 mV at tt, -97/+26 mV at ss and -72/+39 mV at ff against +-93 mV, and the
   step falls from about 3 mV at low codes to 1 mV near code 63 (rx_slicer bench). Larger capacitors cost
   clk to q.
5. **clk to q of rx_slicer at ss (not fixed).** 43 ps at 200 mV and 62 ps at 370 mV for 5 mV of input at ss,
   against an aim of 30 ps (rx_slicer bench).
6. **Hand-off of rx_dfemux.** A transmission-gate mux followed by a transmission-gate latch and two inverters
   took 58 ps from dm1 to d at tt. Merging the dm1 stage and the latch into one clocked inverting mux, with
   lvt devices and a 6-fin output, brought it to 29.6 ps. At 20 Gb/s and ss it settles in 54.6 ps, over the
   50 ps UI (rx_dfemux bench, not fixed).
7. **Retimer outputs.** Through a 10 um route the 1-fin outputs took about 46 ps. The last latch of each
   stream now has a 3-fin output.
8. **Phase match in rx_ckloc.** A larger lp0 driver made lp0 slower, and a larger first stage on t0 moved the
   tree leaf by 0.66 ps. Equal first stages on all six clocks and a smaller lp0 driver leave lp0 within 0.1 ps
   of lp90.
9. **Doubled wires in rx_cktree at ss (not fixed).** A 100 um M6 run at wire_scale 2 does not settle within a
   4 GHz half period. After the drivers were enlarged the leaves reach full swing, but c2 arrives 24 ps after
   the four phases (rx_cktree bench, ss, wire_scale 2).

10. **Code change on ck8 at ss (fixed by entry 36).** With a fine jump from 31 to 12, a 15 to 16 step with 30 ps of
    skew between code bits and a coarse change, ck8 carried a 27.9 ps pulse at ss against the 40 ps limit,
    although p0 and c2 stayed clean (rx_dly_div2g bench, ss). With the coarse groups switched as a
    thermometer the shortest ck8 pulse is 42.9 ps, on the coarse 2 to 1 step, and p0 and c2 keep 108.3 and
    218.5 ps (run div2g-v4-ss of the delay-line work, schematic).
11. **Quadrature behind rx_ckbuf at ss (not fixed).** p0 to p90 is 64.3 ps at ss behind the buffer driven
    through the package, 0.3 to 0.8 ps outside 62.5 +-1.5 ps (rx_ckbuf bench, ss).

12. **Leakage of the pad switch into the calibration level (not fixed).** An slvt pad switch of 96 fins
    leaked enough into an idle pad to pull the calibration level down 2.2 mV at tt. An lvt switch of 128 fins
    cuts that to 0.3 mV at tt, but it is still 3.7 mV at ss, where it would read as slicer offset if the pad
    sits at 0 V during calibration (rx_calsw bench).
13. **Bandwidth of the pad switch at ss (not fixed).** With the pad at 0.37 V the pad to far slicer bandwidth
    is 38.1 GHz at ss, just under the 40 GHz aim; at 0.3 V it is 53.0 GHz (rx_calsw bench).
14. **Singular matrices in the block decks.** Operating points of decks with slicers, latches or tap trees
    reported singular matrices at internal device nodes under KLU. The block decks use the sparse solver
    with a large shunt resistance and more iterations, and the lane starts without an operating point.

15. **Thermometer rx_dly at ss (not taken).** A reworked rx_dly with a 31-line fine thermometer and twelve
    coarse units of 16, 22 to 32 and 9 to 10 ps at tt, ss and ff (range 250 ps at tt, 143 ps at ff, no
    gap, monotonic) passed the new code-step bench at ss, ff and the four crossings with exact edge counts
    and no pulse under 43 ps. At ss, though, its rise and fall imbalance builds up over 40 loaded stages: ck8
    is high for 48.5 ps at coarse 12 and stuck low at (12, 31), so its delay table fails at ss, and the table
    costs 460 to 700 CPU s a corner against 52 for the present line. The lane keeps the first rx_dly, whose
    binary coarse swap can still give a 27.9 ps ck8 pulse at ss (entry 10). Spreading the coarse load over
    more, lighter stages with balanced P and N is the next step. The rework's cell, its table and
    code-step decks and the clock-lane rx_ckbuf deck were held as a patch in commit 95f7253, which applies
    to the first lane.
16. **Write gates of the thermometer rx_dly.** With a single 60 ps upd pulse the top load gates never
    crossed mid-rail at ss, because the NMOS-only write passed a weak high. Transmission-gate writes and a
    shared upd inverter fixed it in that rework.
17. **Duty of ck8 behind the clock lane (corrected on nominal devices, entry 42 for mismatch).** Driven by
    tx_clklane through the package, p0 to p90 was 63.6, 65.1 and 64.4 ps at tt, ss and ff and 68.8 ps at ss
    and 0 degrees C, against 62.5 +-1.5 ps (rx_ckbuf bench with the clock lane). RC averages of ck8 and ck8b
    steering helper stacks removed only 0.6 of 5.8 ps of input duty error at tt and were taken out. The duty
    corrector rx_dcc with the chopped detector rx_dcd and the logic's duty step now form the integrating
    loop; the lane at ss trains to duty code 25 and makes no error (lane run of the duty work, schematic).
18. **Divider reset.** rx_div4p forced only one half of its second latch in reset, so p90 toggled during
    reset. Both halves are now forced, with matching third devices in every stack; outputs hold within 2.6 mV
    in reset and the first pulse after release is at least 123 ps at ss, ff and the four crossings
    (rx_clock_reset bench).
19. **lc2 at the leaf.** c2 reached the leaf 24 ps after the phases at ss with doubled wires. lc2 and lc2b
    are now retimed at rx_ckloc by a flop on lp270, which leaves 58.9, 55.2 and 62.0 ps of setup and 188.9,
    190.6 and 186.8 ps of hold at the demux at tt, ss and ff (rx_clock_demux bench, with the retimer's r
    delays of the rx_retime bench; not a simulated demux). lp0 would leave only the divider's delay as hold,
    and lp180 races the retimer.
20. **Symmetric slicer trim (not taken).** A trim with switched capacitors on both drain nodes reached at
    least +-93 mV at 200 mV at tt, ss and ff, but clk to q at ss grew to 51 ps at 200 mV and 78 ps at 370 mV
    (43 and 62 before), steps reached 5.25 to 6.75 mV around code 32 at ff and at the crossed passive
    corners, the code 31 to 32 step was only 0.75 mV at ss and 0 degrees C, and the floating plates left the
    trim sensitive to cscale and to the start state. A fixed-seed bench of that slicer (20 seeds, 340
    slicers, at 50 to 370 mV) gave a worst trimmed offset of 9.82 mV at tt against 8 mV, in 43 CPU minutes
    against 12, because the residuals shift with level between calibration and operation (+0.2 to +9.8 mV
    at 50 mV, -7.5 to +0.8 mV at 370 mV). The lane keeps the first slicer, and the offset rows stay open.
    That slicer, its transmission-gate rx_calsw, the centre-fed star bus and the first offset bench were
    held as a patch in commit 95f7253, which applies to the first lane.
21. **Hand-off measure of the DFE mux bench.** At ss the printed ho_c was -19.5 ps, because its target took
    the first crossing in either direction and caught the clock-driven edge after dm2 changed with the latch
    closed. Each hand-off target now names its edge direction; the worst hand-off at ss stays 40.25 ps
    (rx_dfemux bench).
22. **Supply net named vdd in a deck.** A net named vdd in an rx_bit instance was read as the {vdd}
    parameter, so the bit had no supply (bus at 7 % of the pad, clocks flat). The model bench decks use
    vdd_rx and vdd_tx. The first run of the phase eye bench met the same fault two levels down (eyes of -105
    to -125 mV, 256 errors of 508, rx_calsw's cal_b at 0.1 V); its rails are now vdd_bit and vss_bit, and a
    test fails when a net of the deck carries a header parameter's name.

23. **Delay table read before the lines settled.** The table timed each line on its first edge after 600 ps.
    The chain takes 420 to 630 ps, and its first output edges come up to 23 ps early, so at ss the coarse 2
    line was read on an unsettled edge: coarse 2 read 90.7 ps over coarse 1 against 76.5 ps settled, and
    coarse 3 73.0 against 82.2 ps. The lines are now timed after 1.1 ns (times wire_scale), which the slowest
    line (coarse 3, fine 31) needs at ss, and the bench refuses a table whose periods still change by more
    than 1 ps (settle_ps).
24. **Fine range of rx_dly at each coarse code (measured, not fixed).** The coarse loads share stages with
    the fine units, so the fine range depends on the coarse code: at ss and the die supply it is 78.8 ps at
    coarse 0 and 85.1 ps at coarse 2, 6 ps at the top of the range. The delay table now reads fine code 31 at
    every coarse code, and the model takes a linear fine law over each coarse code's own range, which
    matches codes (2, 25) and (2, 31) of a settled deck within 0.2 ps. The cell keeps the interaction. At ff
    the coarse 2 to 3 step (27.3 ps) exceeded the fine range at coarse 2 (26.4 ps), and the range was 104 ps
    against 115; entry 36 fixes both.
25. **Memory of rx_slicer at the top trim codes (not fixed).** At ss and code 63 the trip point moves by 2.5 to
    8.7 mV with the decisions before it, so the model bench's slicer deck forces a low decision before every
    decision of its halving search, which reproduces the history of the old slow ramp. The link model takes
    the slicer to have no memory.
26. **Trimmed offsets on the bus (not met).** The offset bench trims the seventeen slicers of a bit on the
    lane's bus with the logic's search (20 fixed seeds, every device's threshold drawn with 15 mV, all seventeen
    slicers at one tap a seed, cycling through the corner's four data taps and four monitor taps) and reads
    each in operation at +-3, 8, 14 and 24 mV. The worst offset is a bound of 24 mV at tt, ss and ff, because
    55, 79 and 87 of the 340 searches end at code 63, beyond the +42 mV that the one-sided trim reaches. The
    others reach 19 mV. Much of it is systematic by phase: without mismatch at tt, calibration already needs
    code 42 (46 on p0 and the monitor), and the residual in operation is +11 mV on p0 and the monitor, about 0
    on p90 and p180 and -11 mV on p270, because the bus dips 8 to 19 mV at each sampling edge in calibration
    and only 4 to 8 mV in operation. At ss, 55 slicers decided non-monotonically along the reads, since a
    decision on the shared bus depends on the decisions of the cycle before (offset bench, tt, ss and ff).
    With the bus fed from its centre (entry 32) and each read taken after a 0 and after a 1 (entry 33),
    62, 87 and 104 searches end at code 63 at tt, ss and ff, the others reach 19 mV, and the residual is
    +3.5 to +5.1 mV on p0 (-2.0 at ss), +10.1 to +13.3 mV on p90 and p180, -5.3 to -6.7 mV on p270 and -4.3
    to +5.5 mV on the monitor (runs offset4-tt, -ss and -ff of this tree). The slicers nearest the feed
    now carry the largest residual, so it follows the bus's dip at each sampling edge, which differs
    between calibration and operation.
27. **Offset bench construction.** An ngspice control loop with stop, resume and alter cost 0.3 s a stop and
    18 ms an alter, so the trim search now runs inside the deck: a switch holds each decision and a behavioural
    source builds the code. Behavioural comparisons hold at equality in ngspice (63 < 63 is true), which
    rounded a code to 64 and wrapped the trim lines to 0, so the comparison sits half a code off; the bench's
    own code check caught it. A behavioural pwl() extrapolates its last segment, so the read levels end on a
    hold point. With one settling cycle the first decision saw the bus 7 mV from its steady level, so two
    cycles precede the search.
28. **Clock to q rig of the model's slicer deck at doubled wires.** The rig toggled its input 5 mV either side
    of the common mode, while at tt with doubled wires the slicer's own offset at code 32 is 10.2 mV, so q
    never moved and the deck stopped. The input now toggles 5 mV either side of the offset search's result,
    read after fourteen cycles, so the figure is clk to q at 5 mV of true overdrive: 31.6 ps at tt and 44.7 ps
    at ss (31.9 and 42.9 ps before, when the offset added to one side), 37.7 ps at tt with doubled wires.
    The link model does not use clk to q.
29. **String step at the high supply.** The string put tap k at (10 + k)/140 of vdd, so a tap was 5.25 mV at
    ff and a threshold one tap from the exhaustive search's centre missed the 5 mV row there (and read
    5.0001 mV at tt from the measured taps). The zeros after 00 and 01 also lay below tap 0, where the monitor
    cannot reach them. The string now has 148 units with tap k at (6 + k)/148 of vdd: 4.49, 4.73 and 4.97 mV a
    tap at ss, tt and ff, tap 0 at 27 to 30 mV and tap 63 at 343 mV at ff, still above the lowest ones after
    11 (307 mV at ff). The tap error stays under 0.23 mV and one-tap settling takes 20.1, 31.4 and 13.6 ns
    at tt, ss and ff (rx_vref bench).
30. **Phase mismatch of the clock path.** The mismatch deck (15 mV per device whatever its size, worst of
    eight seeds) gave 7.5, 10.9 and 6.1 ps at tt, ss and ff, against the plan's 6.25 ps for quadrature, skew
    and centring together. At ss the tree alone gave 8.5 ps and the divider 4.2 ps. A deck that shifts one
    device by 15 mV a copy showed the cause: gates driven by slow RC edges (30 to 36 ps from 20 to 80 %) at the
    far ends of the 100 um M6 runs turned their own threshold shift into 1.0 to 1.3 ps of leaf delay, and the
    rvt divider stacks and phase drivers gave about 1 ps each. The tree now uses slvt devices with repeaters
    at most 75 um apart (eight stages a path, still non-inverting), and the divider slvt stacks of 8/5 fins
    with slvt phase drivers: 4.14, 5.69 and 2.77 ps (model_phase deck), tree skew 0.54 ps at ss, clock-path
    energy 0.047 pJ/bit at tt (rx_cktree and rx_ckloc benches). An slvt tree alone gave 1.85 ps of path
    sigma against 1.46 ps, and three 50 um repeaters (1.42 ps) would have made an odd stage count.
31. **Calibration path impedance (systematic part fixed, not taken).** In calibration the bus hangs on vmon
    through a 2-fin switch, so the kick of the seventeen slicers at each clock edge differs from operation,
    where the bus hangs on the pad switch with 25 ohm behind it. Without mismatch at tt the trim left +10 mV
    or more on p0 and the monitor, +2.5 to +4.5 mV on p90, -2.5 mV on p180 and -10 mV or less on p270. A
    calibration path built as a 144-fin twin of the pad switch into a node loaded like the pad (120 fF, then
    25 ohm to a 2 pF reservoir refilled from vmon by a 4-fin switch that is off in operation) brought the
    residual to +0.5 to +2.5 mV at tt and ff and -2.5 to +2.5 mV at ss (monitor +4 mV), and the worst
    in-range offset of the offset bench from 19 to 5.5, 11 and 5.5 mV at tt, ss and ff. The row still reads
    a 24 mV bound with 54, 90 and 79 searches at code 63, because the slicers' own kick in operation trips
    them 10 to 30 mV high (worst on p270, behind about 1 kohm of the one-end-fed bus), which needs codes 40
    to 56 from the one-sided trim. The reservoir also lands its charge on vmon when cal rises, so the bus
    takes up to 225 ns at ss to settle, against the logic's cal_wait of 16 ns, which also paces every trim
    step. The cell, the offset bench's start values for its nodes and the 300 ns settling run of the
    rx_calsw bench were held as a patch in commit ae78418, which applies to commit 3ac9e07. The centre-fed
    bus, a kickback cut at the slicer or the symmetric trim must come first. The rx_calsw bench still measured the calibration
    level against the old string (its leak row read -38.9 mV at tt); it now uses the new string.

32. **Slicer bus fed from one end.** rx_calsw fed the 50 um M4 bus at one end, so the p90, p180 and p270
    groups sat behind 508, 761 and 1015 ohm (times wire_scale) while the thresholds are trained on p0's node.
    Away from the feed the bus lost c0 and gained h1, so each phase's eye fell with its distance along the
    bus. A short rx_bit deck that gives every phase all 127 PRBS7 patterns read 165.7/161.6/157.8/150.0 mV at
    tt and 183.5/171.3/168.7/157.2 mV at ff for p0/p90/p180/p270. A negligible bus resistance brought the four
    within 1.4 mV, and trading the p0 and p180 nodes moved the loss with the node, so neither the p0 reset
    during p180's sample nor the threshold lines were the cause. The bus is now fed from the centre of the
    row, 25 um each way, as the floorplan places rx_calsw: 168.3/167.6/168.7/166.0 mV at tt,
    143.2/141.2/141.7/141.6 at ss and 195.6/195.6/198.0/193.5 at ff on the same deck (runs base7 and
    fixed7 of the trace, ideal supplies; that deck became the phase eye bench, which reads 4.9, 3.0 and 7.5 mV
    of spread at tt, ss and ff, runs phases-tt, -ss and -ff). The lane's own per-phase eyes still differ by
    10.7 to 13.2 mV, because over 127 compared bits each phase sees a different quarter of the pattern.
33. **Offset reads after a 0 only (measurement fixed).** The reads formed one rising stair, so every read
    followed a 0. The bench now opens with a cycle 40 mV below the level, reads up through the eight levels
    and back down, and sorts each read by the slicer's decision in the cycle before; the worse of the two
    trip points is kept. Near its trip point a slicer is read after a 0 on the way up and after a 1 on the
    way down, as in a comparator hysteresis sweep. After a 1 a slicer trips higher, by 5.5 to 8 mV at tt and
    ff and 5 to 19 mV at ss. A layout with a forced cycle of +-40 mV before each read gave the same kept
    offsets on the seeds compared (34 of 34 at tt, 17 of 17 at ss) for 1.54 times the Newton iterations,
    so it was not taken.
34. **Decision memory deeper than one cycle at ss (not fixed).** At one level and after the same decision,
    15 to 27 slicers at ss decided both ways over the two passes, so a decision depends on more than the
    cycle before (two cycles back, or the neighbours' decisions). The offset bench prints them as
    nonmonotonic_reads.
35. **Trapezoidal ringing in the offset bench.** At a 3 ps step the bench's hold nodes (100 ohm into 1 fF)
    held 1.06 V for a 0.7 V decision, and at 3.5 and 4 ps 0.23 or 1.22 V, so a search decision came out
    undecided. The hold switches are now 3 kohm and each trim line carries 2 fF. With the trapezoidal rule at
    3 ps and looser Newton tolerances the bench moved at most four codes by one against gear at a 1 ps step
    (one seed at each corner), and costs about 25 CPU s a seed against 34.

36. **Coarse groups of rx_dly.** The two binary coarse bits swapped 13 loads for 26 on the 1 to 2 step, so
    the coarse steps grew with the code and a coarse change swapped loads under a running clock. A small
    static decoder now switches three groups of 13 units as a thermometer (gc0 on from coarse 1, gc1 from
    coarse 2, gc2 at coarse 3), so a step only adds or removes loads, and each group is sized on its own
    (0.64, 0.635 and 0.63 fF, fine units 0.36 fF). On the model bench's delay table the range is 209.9, 358.9
    and 118.3 ps at tt, ss and ff, and every coarse step lies 1.48 ps or more inside the fine range at its
    code (runs mb-tt, mb-ss and mb-ff of the delay-line work, schematic). The cell holds 300 devices (292
    before). The heavier loads slow the edges, so ck8's high time at code (3, 31) at ss fell from 59.2 to
    54.7 ps, and the line's supply gain at the top code rose from 1.81 to 1.98 ps/mV; both are left to the
    duty corrector and the clock rails.
37. **First pulses out of the loaded line at ss.** From the operating point the first ck8 pulses shrink by
    about 50 ps and vanish at some codes, so the rx_dly bench read codes 0 to 9 and 10 to 31 a period apart.
    It now times every code through every fourth stage on edges after 1.2 ns, holds the first clock pulse
    three halves long, and presets the chain with .nodeset, which also clears the singular matrices that the
    new decoder met at a few codes.

38. **Carry of the duty corrector's ladder.** rx_dcc sums an R-2R ladder of the inverted code bits with the
    low-passed ck8bi on the node that its slicer stage cuts. The code buffers' on-resistance (about 0.7 kohm)
    in the 40 kohm legs left the 31 to 32 step 0.6 of a step short at ss. The buffers are now 12 and 9 fins,
    the termination leg has a buffer of its own and the series arms are 20.35 kohm, which holds every step
    within 0.2 of a step at tt, ss and ff (operating points).
39. **AC-coupled duty corrector.** The first rx_dcc coupled ck8i onto its summing node, whose operating point
    failed at codes 0, 16 and 32 with the slicer at mid-rail and which settled over about 1 ns, so the law
    read non-monotonic (81.6 ps at code 31, 80.5 ps at code 33). The summing node is DC-coupled, and the
    decks preset the ladder node for each code.
40. **Operating points of the duty detector.** Singular matrices met rx_dcd's operating points even with
    full nodesets and gmin stepping, and a NAND held at its threshold drifted from 0.35 to 0.04 V once its
    filter loaded it. The duty bench takes each seed's decision points in chop 0 and chop 1 from two static
    p0 to p90 points (one UI +-8 ps) in transient instead.
41. **Flip codes of the duty step.** Taking the first code with the other decision as the flip lands half a
    code low when the search runs downward. The logic and the duty bench both place each flip midway between
    the last two codes and keep the code nearest the mean of the two flips.

42. **Clock lost under mismatch at ss (not fixed).** With 15 mV on every device of the whole clock path, 6 of
    8 seeds at ss pass no clock at ck8 at delay code (2, 16) and duty code 32 (clock table row ss; 4 of 8 at
    code (2, 25) with the earlier rx_dly), while every seed keeps its clock at tt and ff. rx_ckbuf's
    self-bias leaves ckb 52 to 53 ps high in some seeds, the 40 loaded stages of rx_dly narrow ck8i further,
    and rx_dcc at code 32 adds its own error at ss: the nominal ss path's p0 to p90 is 76.8 ps at code 32
    (+14.3 ps) against +1.6 and +0.5 ps at tt and ff, because the threshold of rx_dcc's slicer stage against
    its ladder moves with the corner. Codes from 49 up stop the nominal ss path's clock, so the corrector
    reaches −39.6/+24.0 ps at ss against +-30. The duty step cannot help a die whose clock stops at the
    reset code, because the logic runs on that clock. The fix needs a corrector whose middle code is
    neutral at every corner (a ladder referenced to a replica of its slicer's threshold), and a delay line
    that keeps its duty under mismatch (fewer, faster stages, or a pseudo-differential line with
    cross-coupled stages), not tried in this pass.
43. **Duty bench settling (not fixed).** The duty bench's path deck reads p0 to p90 between 0.95 and 1.45
    ns, while the copies still drift: against a 3 ns run it reads 0.1 to 1.9 ps long (0.8 ps on the nominal
    copy, 1.9 ps on seeds 6 and 7, tt), because rx_dcc's ladder node is preset for a 50 % mean of ck8bi and
    settles with about 0.6 ns. The settled tt figures are 59.92 to 63.68 ps against the bench's 61.14 to
    64.48 ps. The bench costs 4.6 to 6.2 CPU minutes a corner; a 3 ps step moved q by up to 1.25 ps and a 4
    ps step stopped ngspice, so neither shortcut was taken.
44. **Decision routes of the DFE mux.** The floorplan routes each decision along the mux row and down into
    rx_retime, 50 µm of M4 on d0 and d90 and 62.5 µm on d180 and d270 (d270 runs back 37.5 µm to the p0
    mux), while rx_bit and the hand-off decks carried a 10 µm route or 0.15 fF. With the routes in the
    hand-off deck, d settled 64 to 74 ps after dm1 at tt and had not settled when the latch closed at ss
    (0.65 V held against 0), and ff read 50.8 ps. The mux's output inverter (6 fins) was sized for about 2 fF,
    and its latch was a clocked stack three devices high behind a 6-fin header and footer. Upsizing that
    stack and the output (to 8 and 24 fins, header and footer 16) left ss short of its decision, because the
    three-high stack still took 20 ps and more clock load was needed. rx_dfemux now latches its two selects
    (a pass gate on dm1 opened by ck and not force, one on dm2 closed by ck itself, each with a keeper), so
    the mux behind them is a static stack two high of 8 fins into a 20-fin driver. The candidates need no
    latch because each slicer holds its decision until its phase opens again. With the routes in rx_bit,
    the hand-off deck and the ring deck, the hand-off settles in 35.5, 46.2 and 28.7 ps at tt, ss and ff
    (model_handoff). Both hand-off decks now give dm2's change a cycle of its own: the latched select takes
    it when the next cycle opens, so a dm1 edge in that cycle started from a half-moved output. A candidate
    input now draws 1.3 fF and the clock pin 0.4 fF at tt (ring deck), against the 0.5 and 0.65 fF that the
    slicer and clock decks had assumed; they carry the new values, and the clock table was made again.
    With doubled wires at ss the deck still stops (0.34 V held against 0), because dm1 reaches the mux 82 ps
    into its 125 ps window behind the doubled route. The lane keeps its rows (runs lane4-tt, -ss and -ff: no
    error, eyes of 137.7, 110.0 and 152.0 mV, 0.255 pJ/bit at tt), but the timing margin at tt fell from 0.090
    to 0.033 UI (runs mb6). The bus pulse that the model bench takes through rx_bit moved by up to 0.7 mV in
    the slicers' kickback at the sampling edges, which alone takes the margin to 0.049 UI with the same delay
    code, and the lighter clock pins move the clock by 0.2 ps. The row was missed before and stays pending.

## 4 Lane

1. **Operating point of the whole lane.** The operating point of the 2691-transistor lane did not converge
   (gmin and source stepping both failed, after 10 CPU minutes with the default solver). The RX clock path
   alone fails in the same way, while the transmitter, the package and the RX bit converge. The lane now
   starts without an operating point (`uic`) from a 200 ps ramp of both board supplies, with every static
   code rising with the supply, and KLU, which cut a Newton iteration of the lane from 0.6 s to 36 ms.
2. **Threshold lines at start-up.** From 0 V the 0.5 pF threshold lines charge through the tap tree for
   several nanoseconds (48 mV of 210 mV after 2.3 ns). They now start at their tap voltages by `.ic`.
3. **Sampling phase drift after start-up.** In the first full tt run three early bits were wrong and the eye
   was 46 mV, because the sampling phase moved by about 60 ps between 2.0 and 3.6 ns. rx_dly drives each load
   switch through an RC of about 1 ns, so that a code change moves the delay gently, and from 0 V the selected
   code (65 ps) took effect over several nanoseconds. The timing run had also placed the clock during that
   drift. The lane now holds upd high from power-up and starts the ramp nodes at their settled levels.
4. **Forwarded-clock buffer settling.** rx_ckbuf coupled the clock through 40 fF into a 40 kohm self-bias
   resistor, a 1.6 ns constant, so its trip point settled over about 5 ns after the clock started. A first
   change to 10 fF and 16 kohm stopped the clock at ss, because the smaller resistor loaded the first stage
   and its swing fell to 40 mV; the lane at ss found no clock edges. The cell now has 10 fF and the original
   40 kohm, which settles within 1 ns at every corner with the same duty (rx_ckbuf bench: 50.2 % at tt,
   51.1 % at ss).
5. **CPU time of the lane (not met).** The lane deck holds 2665 transistors and runs at 6 to 7 CPU seconds a
   simulated bit, so the PRBS run of 195 UI takes about 21 CPU minutes at ss and the timing run 5 more,
   against 5 CPU minutes at ss. Static transistors (the five 64-way tap trees, the delay-code latches and
   decoders) cost as much as switching ones, because the kit's OSDI devices are evaluated at every
   iteration; a Newton iteration of the lane takes about 35 ms. KLU, a 2 ps maximum step and reltol 3e-3 were
   taken. The spec check runs the seven lane configurations in parallel in 36 minutes on 8 cores.
6. **Start of the pulse search at ff.** The search for the isolated pulse reached the run of ones at ff, where
   the latency is shorter, and the level window then fell past the end of the run. The search now stops
   14 UI after the pulse.
7. **Trim ramp at ff with doubled wires.** The slicer at code 32 tripped at +12.75 mV, outside the +-12 mV
   ramp of the trim deck, because the doubled wire load on the trim switch nodes changes the trim weights.
   The ramp now spans +-24 mV.
8. **Apostrophes in deck comments.** ngspice read an apostrophe in a comment line of a deck as the start of
   a quoted expression and stopped. Comments in decks and cells now avoid them.
9. **Fault choice.** Crossing the two select inputs of rx_dfemux would misplace the threshold by
   2(h1 - h2), about 45 mV at tt, while the eye at the slicer is 134 mV wide and stays open without the
   DFE at tt (c0 of 201 mV against about 142 mV of summed ISI in the timing run), so that fault would not
   be seen as bit errors. This was worked out from the pulse cursors and not simulated. The planted fault crosses the
   output pair of rx_dfemux instead, and the lane at tt then counted 52 bit errors of 128.

10. **Worst-case aggressors at ss (fixed by the bump map, entry 18).** With the fifteen other bits switching together, each drawing
    the lane bit's own measured transmit current and returning its termination current through vss_rx, and
    both neighbours on the complement of the victim aligned to its pad edges, the ss lane made 8 bit errors
    of 127 with an eye of 81.7 mV; the same deck with quiet aggressors made none (123.7 mV). Six errors are
    wrong decisions of the selected candidate with the bus 28 to 69 mV on the right side of its line, and the
    mux outputs settle 66 to 83 ps after the edge, over a UI, while the TX die's rails move together by up to
    +-0.4 V against board ground (vss_tx 806 mV p-p at tt, 507 mV at ss; 47 to 73 mV between the rails).
    That common-mode bounce is the fifteen bits' pad current through the 25 pH of six vss and six vdd bumps,
    so the supply plan (bumps, decap, edge rate) and the slicer and DFE speed at ss must both move. The lane
    rows kept the first lane's aggressors (each neighbour its own PRBS7, the other bits' transitions drawing
    an averaged 25 fC) until the supply plan was rebuilt from a bump map (entry 18); worst-case switching is
    now the lane's condition at every corner.
11. **Aggressor tables.** The first split drew the other bits' supply current from vdd_tx to ground, past
    the die decap; their vss current now stays on the die and only the pad current leaves it. A 16-UI gap
    between crosstalk pulses let the PRBS tail add -3.5 mV of drift, so the pulses now sit 48 UI apart with a
    1 ns baseline. B sources extrapolate past their last point, so every table is held flat at both ends, and
    the tables hold their value until the TX reset release so that the transmit deck's power-up is not copied.
12. **Time step of the lane.** Against a 1 ps maximum step the 2 ps step reads the tt eye 8.5 mV high
    (137.95 against 129.4 mV, the clock edges 3.5 ps later) with identical decisions over 144 bits; 3 ps
    reads 7 ps late and saves 4 % of CPU, so 2 ps is kept and its bias stated. The B-source aggressors cut the
    lane from 56 to 39 time points a UI, 3.9 CPU s a UI at tt and 4.1 at ss against 7.0 and 6.5, still over
    the plan's 2.5 (fewer devices are needed: the static decoders of rx_vref and rx_dly).
13. **Transmit deck after the per-bit divider.** The lane's transmit deck still instanced the shared divider
    and the old tx_bit ports, and ngspice stopped at every corner after the model had trained. It now
    instances tx_rstsync and the per-bit tx_bit.
14. **Lane on the model's codes (not met).** On the codes that the training logic found on the model, with
    the figures measured by the same bench at the corner, the lane made 2, 29 and 0 bit errors of 127 at
    tt, ss and ff, with eyes of 125.9, 77.8 and 175.6 mV against the model's 174.7, 155.2 and 180.5 mV at
    the same codes and bits (38.8, 99.6 and 2.8 %). The model put the sampling point at delay code (1, 20)
    at ss, where the first lane's timing run puts it at (1, 15) with 147.7 mV of eye and no error, so the
    model's timing reference sits about 12 ps late against the transistors at ss and less at tt. Its parts
    are the clock deck's lp0 edge read at a 2 ps step (4.2 ps late against a 1 ps step), the slicer's
    aperture after the lp edge, which the model leaves out, and the lane's clock buffer starting from its
    self-bias point. Until the model agrees, the lane rows run on the first lane's derivation of the codes
    (`--codes standin`: slicer trims from the single-slicer deck, thresholds and delay code from a timing
    run of the lane), and the model's eye is printed under the stand-in's own names.
15. **Doubled wires after this pass (stretch, not met).** With every wire load doubled the lane made 40 bit
    errors of 127 at ss with an eye of -233.8 mV (eye 12.6 mV at best over the three corners), against 3
    errors and -35.9 mV for the first lane, and the model bench stopped at every corner because copy 0 of the
    clock-path mismatch deck had not settled by its measured cycle (one spec run of this tree). Energy at tt
    with doubled wires was 0.264 pJ/bit. The mismatch deck's measuring time was fixed at 1.1 ns, while the leaf
    edges settle only by 1.8 ns at ss with doubled wires. It now grows with wire_scale; at ss with doubled
    wires the deck gives a phase sigma of 54.4 ps, with copy delays up to 114 ps apart (model_phase deck). The
    hand-off deck finds the DFE mux output short of its decision at the end of the open half cycle at ss with
    doubled wires (0.397 V held against 0, at a 2 ps and at a 0.5 ps maximum step), so the model and lane
    benches stop there. On the model's codes, in one CI run of this tree, the lane with doubled wires made 9
    errors of 127 at tt with an eye of 46.0 mV and 0.264 pJ/bit, and none at ff with an eye of 22.2 mV.
    Under worst-case switching on the bump-map supply and with the centre-fed bus (CI run of 6df9e24), the
    lane with doubled wires made 7 errors of 127 at tt with an eye of 128.9 mV and none at ff (141.6 mV),
    and ss still stops at the hand-off deck. The tt errors come with the eye open at the slicer inputs, so
    they arise in the decision path after the slicers; they are not traced yet.
    In the CI run of 72153ab the lane with doubled wires made 18 errors at tt (eye 134.7 mV) and none at ff
    (129.1 mV), and ss still stops at the hand-off deck. With the DFE mux of entry 3.44 and the decision
    routes carried, the lane with doubled wires made the same 18 errors at tt (eye 135.0 mV) and none at ff
    (129.2 mV), with hand-offs of 46.4 and 40.9 ps (runs lane4-tt-w2, -ff-w2, mb6-tt-w2 and -ff-w2), and ss
    still stops at the hand-off deck, now on dm1's late arrival behind the doubled route.

16. **Timing reference of the model.** The model's clock deck ran the receive clock path on an ideal supply
    and read lp from the tree leaf plus a leaf delay taken with ideal leaf edges. In the lane the RX die sits
    about 10 mV below the board while the fifteen other receivers draw their 40.5 mA through the bumps and
    grid, and at ss the clock path moves by about 1.4 ps a mV (lp0 10 ps later at 0.658 V than at 0.665 V,
    model_clock deck), so the lane's lp0 came 12 to 17 ps after the model's. The clock deck now runs the path
    on the RX die's bump and grid supply with the other receivers' current as the lane draws it, reads each lp
    at the far end of a copy of rx_bit's leaf route, and the delay table is taken at the die's mean supply.
    At ss and code (0, 0) with the other receivers idle, the deck's lp0 lands 33.6 ps after the ck4 edge
    (modulo 125 ps) against 34.0 ps in the lane's timing run. The clock delay at code (0, 0) rose from 396.5 to
    414.0 ps at ss and from 362.7 to 373.3 ps at tt.
17. **Supply sensitivity of the RX clock path (not fixed).** At ss the forwarded-clock path from rx_ckbuf to
    the leaf moves by about 1.4 ps for each mV of die supply (entry 16), and in the lane at ss lp0 moves by
    2.0 ps rms from edge to edge with the seeded aggressors (stand-in codes, one spec run of this tree), while
    the model states 0.05 UI (3.1 ps) of deterministic jitter. The CMOS path has no supply rejection. A
    regulated or filtered supply for the clock path, or a delay line with less supply gain, is needed before
    the timing margin can be trusted at ss. The clock path now runs on rails of its own (entry 18), whose
    difference moves by at most 1.0 mV over each 8 UI under worst-case switching, but lp0 still moves by
    2.2 ps rms at ss (entry 21).
18. **Supply plan from a bump map.** With 6 vdd and 6 vss bumps a die at 150 pH, a 0.1 ohm grid and 160 pF
    of decap, a short ss deck of the transmitter with the fifteen bits' currents moved the TX rails by 557
    and 573 mV p-p, 74 mV apart: the drivers' pad current closes its fast loop through the decap and the vss
    bumps, whose inductance times the sixteen drivers' di/dt lifts both rails. The bump map (datasheet,
    section 3.1) gives the TX die 17 vdd and 17 vss bumps beside the 17 signal bumps, 1.6 nF of decap and a
    40 mohm grid, and the RX die 12 vdd, 16 vss and 3 each of vdd_ck and vss_ck, with 1.3 and 0.5 nF. A
    first grid of 0.15 ohm a rail with 0.1 ohm of decap resistance still moved the TX rails 133 mV apart and
    closed the eye at the receive pad, so the supply bumps stand in the row next to the columns. With the
    map, the lane made no error at tt, ss and ff under worst-case switching, with eyes of 151.3, 135.5 and
    160.1 mV, the TX rails moving together by 289, 197 and 282 mV p-p and apart by about 10 mV (runs
    lane6-tt, -ss and -ff).
19. **Clock start-up in the compared window.** With the RX reset released at 24 UI, the first lp0 edges after
    reset lay up to 15 ps off their grid and the clock rails sat 1.7 mV low until 2.5 ns, inside the compared
    bits (ss). The reset is now released at 16 UI. At ss and ff the dividers then start on the other ck8
    edge, so the phase names rotate by 2 UI (lp0 takes lp180's bits) and the first compared bit is 16 instead
    of 10; the comparison and the eye follow the edges.
20. **Transistor count of the lane.** The count read a parameter written as `name = value` as a subcircuit
    name, so a lane run stopped after its PRBS run. The parser now joins such parameters, and pdn.sp writes
    `name=value`.
21. **lp0 edge spread not from the clock rails (cause found, fixed by entry 24).** At ss the lp0 edges moved
    by 2.2 ps rms (9.1 ps p-p) under worst-case switching (0.80 and 0.43 ps rms at tt and ff), while the clock
    rails' 8-UI mean moved by 0.3 mV. The residuals correlated with the bit that the phase samples, which
    pointed at the slicers' loading of the lp routes. Switching each source on alone in a copy of the ss lane
    deck with the bit's data path replaced by its lumped clock loads (22 lp0 edges, 1.91 ps rms with every
    source on against 1.92 in the lane) showed otherwise: the clock trace's two neighbours alone gave 1.35 ps
    rms (68 %), the other bits' transmit current on the TX rails under the clock lane 0.65 ps (28 %), the
    receive side 0.13 ps and nothing switching 0.11 ps, and the parts add up (correlation 0.99). lp0 follows
    the clock pad's crossing with a gain of 2.2. The slicers' loading adds nothing measurable.
22. **Neighbour alignment at the window's edge.** The alignment that closes the victim's eye most lands at
    -15 ps, the edge of the ±15 ps window, at every corner, so the neighbours' worst case is set by the
    window, which covers the skew of ck4 delivery and trace length between the group's bits.
23. **20 Gb/s at tt under worst-case switching (stretch, not met).** At 20 Gb/s and tt the lane made 2 errors
    of 127 with an eye of 119.0 mV at the slicer inputs (CI run of 6df9e24), where it made none with the
    seeded aggressors (eye 114.0 mV). The eye is open where the errors occur, so they arise after the
    slicers, in the 50 ps hand-off of the DFE mux or in the retimer, under the supply that the fifteen other
    receivers now draw with the lane bit's own data; not traced.
    In the CI run of 72153ab, with the duty corrector and the longer delay line, it made 4 errors with an eye
    of 62.1 mV; at 20 Gb/s the clock path's added delay and the corrector's law were not characterised.

24. **Clock trace between shields.** The clock trace now runs between two package traces grounded at each
    die (vss_tx on the TX die, vss_ck on the RX die) in place of two data neighbours, so the clock's crossings
    no longer carry the neighbours' crosstalk. On the model's jitter deck at ss (clock path from the pad to
    one bit's leaves on the bump-map rails, the lane bit's transmitter with fifteen copies of its current,
    read at code (2, 31)) the worst leaf phase moved from 2.60 to 1.22 ps rms and from 8.33 to 4.70 ps p-p
    (runs of the jitter work and jit/ss of this pass, schematic). What is left is mostly the TX rails under
    the clock lane, which stays on the data rails (section 3.1 of the datasheet).
25. **Neighbour timing of the lane (like for like).** The lane's neighbour sources started at the victim's pad
    crossing, while the model's neighbours are drivers on the same ck4 phases. Their 50 % points at the TX
    pad lagged the source by 3.2, 2.8 and 2.3 ps at ss, tt and ff. The lane now measures that lag in its
    transmit run and starts the neighbours that much earlier; the worst alignment is still the complement
    15 ps early at every corner. The model's comparison eye takes the lane's worst sampling-phase spread
    and its threshold lines' noise against vss_rx as a dual Dirac in place of the stated deterministic
    jitter, which makes it about 5 % pessimistic at ss.

26. **Clock still settling in the compared bits at ss.** With rx_dcc and the heavier rx_dly, the receive clock
    path at ss takes longer to settle after reset: lp0's first edge in the compared window (bit 9) lies 0.26
    UI from the grid that its later edges keep, so the eye's bit assignment by rounding put it on its
    neighbour's bit and the eye held 126 samples (run lane2-ss, stopped). Each phase's edges now take their
    bits from the settled last edge and whole cycles before it. The same edge sets the ss lp0 spread (3.31 ps
    rms, 16.7 ps p-p) and p0's eye (118.5 mV against 133 to 143 mV on the other phases); without the first
    eight compared bits the eye is 125.3 mV (run lane3-ss). Releasing the receive reset earlier would move
    the settling out of the window, not tried in this pass.

## 5 Logic and model

1. **Word domain never reset.** The word clock is stopped in reset and rst_n started low with no edge, so
   2,395 output bits were unknown after reset. The word-domain synchronisers take the synchronised 2 GHz
   reset, and the reset bench gives rst_n a real falling edge: 0 unknown bits of 2,398.
2. **Sweep time-outs.** Counting 256 words at every code, with an eye wider than the fine range, took over
   20 us at tt and ff, and an abort left the delay where the scan stopped (0.32 UI off centre at ss). Each
   code is now scanned over 32 words, stopping at the first error, and each visible edge is walked inward
   with 256-word counts.
3. **Level slots.** The pattern index advanced in the cycle the shared unit started, so L111 always read 0.
   It now advances after the unit finishes.
4. **Median levels (plan changed).** The median of a histogram split into two lobes by the pre-cursor lay at
   the top of the gap, about +5 mV on every threshold, and even at the gap's middle the median against the
   exhaustive search's midpoint of the extremes left 1.15 to 1.6 taps of error. The thresholds now sit
   midway between the inner edges of seven conditioned histograms (the code where a ones pattern reaches all
   ones, or a zeros pattern leaves zero), moved a tap inward when a whole PRBS7 position lies just past an
   edge. The corner cases at tt and ss now pass; six bench cases still miss by one to one and a half taps
   (logic bench).
5. **Coarse pick.** A run of clean coarse codes 0.67 UI apart spans different eyes, and its centre picked an
   eye running past the end of the table (0.18 UI early at tt). The pick now steps off the table's last
   code, the centre is rounded up and the half-width comes from the last run seen whole.
6. **Cell count.** The first synthesis gave 66,486 cells; shared adaptation arithmetic, narrower counters
   and one trim search a phase slot bring it to 51,607 cells and 7,857 flip-flops (Yosys with the kit's RVT
   libraries), against the plan's 20,000 (not met).
7. **Model reset.** The Verilated logic powers up with every flop at 0, so a reset held low from time zero
   gave its asynchronous resets no edge. The model runs 64 cycles with reset released, then asserts it.
8. **Exhaustive search at the string's ends.** The zero levels after 00 and 01 lie below tap 0, so a search
   limited to 64 taps moved the centre. The search continues past both ends in the string's own steps.
9. **One-tap errors at ff and from measured taps.** The string's step is 5.25 mV at ff and the measured
   taps are not exact (a one-tap error reads 5.00015 mV at tt), so an error of one tap misses the 5 mV row.
   corner_ff misses by that alone (logic bench). The string was changed (entry 3.29).
10. **Timing margin at ss (not met, first attempt).** With the clock path's mismatch taken whole off one side (8.05 ps
    worst over eight seeds at ss, model_phase deck) the margin at ss is 0.13 UI against 0.2 (model bench,
    ss); without it the eye edges lie 0.33 UI either side of the trained point. The phase spread of the
    dividers, tree and leaf buffers must come down, since device size does not reduce the stated 15 mV.
11. **Model fault on the DFE mux (not taken).** A planted fault must turn a passing row into a failing one, and a bench that
    stops is no catch. Of the model rows only the hand-off passes at every corner, with 12 ps to spare at ss.
    Single slips in rx_dfemux moved it by 2 to 7 ps at ss (an rvt pass gate of one fin, rvt stacks in the
    output stage, keepers of three or six fins, a header or footer of one to three fins, the a1 stage copied
    from the slower a2 stage, which gave 61.2 ps), or left the output short of its decision at the end of the
    open half cycle, so that the hand-off deck stops (a header of one fin, an output stage of one or two fins,
    ten times the wire load on a1, db or d). None gave a hand-off between 62.5 ps and the 125 ps window
    (model_handoff deck at ss, tt and ff, run outside CI).
12. **Thresholds placed from one edge.** On the new string (entry 3.29) the logic still placed v00, and v01
    when the 100 zeros lay below tap 0, half an eye height below its ones edge, which left 1.5 taps
    (7.45 mV) at ff. The logic now measures the zeros of 000 as an eighth pattern and uses the 100 zeros
    whenever they are usable. Whole-tap inward moves often moved edges that the exhaustive search leaves in
    place, so an edge now moves half a tap, ties round down between two edges and up from one edge, and a
    search that sees one outcome only bounds the missing edge by its last tap. Replayed on the measured edges
    of 41 model runs, then run: 4.73, 4.50 and 4.97 mV at tt, ss and ff (model bench). A threshold placed from
    one edge is still 1.5 taps off in about 4 % of runs (seeds 2 to 4 of the corner and datasheet cases, and
    clamp_low_tt in the logic bench at 7.09 mV). Thresholds from two edges can miss as well, because the
    monitor samples p0 alone while the search takes all four phases with their own trims: with the pulse
    deck's lines about 26 mV lower (tap 20 of the new string), its phase spread at ss rose from 1.55 to 2.19 mV
    and one s10 threshold at ss landed 1.5 taps off (6.74 mV). The row is met on the committed figures, but
    with no margin against one tap.
13. **Presets and figures on the old string.** preset_h1_low_ss held its preset in taps of the old string
    (vmid 90 mV against 140 mV trained), so adaptation, starting eleven taps low, found no edges in four
    passes and training failed. The preset is now written on the new string. The synthetic case figures were
    made at 700 mV for every corner, which put the ff string top below the 111 ones, and now use each
    corner's supply. The eighth pattern lengthens a pass to 16.8 us, so the adapt time-out is 52 us and the
    re-adapt time-out 39 us (233 us in all).
14. **Eye at the end of a short delay table.** With the faster tree and divider (entry 3.30) the clock delay
    at ff fell by 26 ps. The coarse scan found codes 0 and 2 clean, took the first, and the eye at coarse 0
    ran past fine 0, so the sweep centred 0.11 UI off with one edge and the configured half-width, and the
    timing margin at ff was -0.006 UI. Of two equally long clean runs the sweep now keeps the one nearer the
    middle of the table: coarse 2, fine 20, margin 0.244 UI (model bench, ff). On the other figures it moves
    clamp_low_tt to another eye, where its one-edge threshold misses (entry 12).
15. **Timing margin at ss (not met, second attempt).** After entry 3.30 the margin is 0.222, 0.184 and 0.244
    UI at tt, ss and ff (model bench). At ss the worst bit's eye at 1e-12 spans -24.1 to +18.5 ps about the
    sampling point: the sweep centres on the error-free run of its 256-word counts and rounds the centre up
    to a whole fine code of 2.55 ps, which leaves the point 2.8 ps late against the 1e-12 eye, and the
    one-sided mismatch takes 5.69 ps. Counting 1,024 or 4,096 words an edge did not move the point (the
    4,096-word sweep lost the eye). Rounding the centre down instead gave 0.221 UI at ss on the same figures,
    but that rule was chosen by looking at these three corners and is not taken; the supply-induced clock
    jitter of entry 4.17 is also not yet counted.
16. **Model fault.** A string unit of rx_vref with a digit too many (200 for 20 ohm, R33) raises every tap
    above 32 by nine steps. Training still finishes without errors, but the thresholds whose clean ranges
    span the jump land 22.3 mV from the exhaustive search's centre at tt (model bench, fault copy), so the
    thresholds row fails (tests/faults/rx_vref_string_unit.patch). In one CI run it was caught at tt, ss
    and ff (22.3, 25.7 and 21.2 mV), but signoff reruns the whole model bench at every corner for it, 16.8
    CPU minutes, which took CI to about 214 CPU minutes against 200, so it is not in the configuration and
    the model fault stays open.

17. **Threshold reference moved with the record.** One exhaustive search over a single 2^15-bit record with
    noise landed a tap apart depending on where the record started (clamp_low_tt 7.09 or 4.73 mV, corner_ff
    4.97 or 7.45 mV with a few register reads after training). The search now runs on 127 windows of 2^15
    bits, 4 UI apart, with the same noise draws, and the figure is their median, with the spread printed as
    threshold_error_spread_mv. PRBS7 repeats every 127 UI on each phase, so the median does not depend on
    where the record starts. A search on a noise-free record was also steady but moved bottom_edge_tt and
    long_monitor_jump_ff to 7.10 and 7.45 mV, and was not taken.
18. **Measures near their window start.** The phase mismatch deck read phase_sigma_ps 0.21 ps low at ff
    (2.77 for 2.98 ps), because an lp270 edge fell 1.5 ps after the .meas window opened and ngspice misplaced
    that crossing by 0.25 to 0.30 ps. The delay table deck misread two ff lines the same way (fine code 31 at
    coarse 2, 26.23 for 26.42 ps). The phase deck now starts its window 13 ps or more from every edge, and
    the model bench refuses an edge less than 3 ps after a window start. The model bench's delay table
    (model_dly) times its lines from the saved waveforms. The block deck bench/rx_dly_table.sp keeps its
    measures and the error.
19. **Start during training dropped.** The sequencer took a start only when idle or finished, so a start
    written during training was lost without status. It now aborts the running step, waits for the shared
    adaptation unit, trains again from step 1 and sets EVENTS bit 0 (logic bench, start_during_training_tt).
20. **DFE bypass after training.** The bypass bit acted only when the adaptation unit formed new thresholds,
    so written after training it left the four thresholds 19 taps apart. Each lane now drives its threshold
    lines from its vmid tap while the bit is set and keeps its trained thresholds, which return when it is
    cleared (dfe_bypass_entered_tt, dfe_bypass_left_tt).
21. **Reset test blind to missing resets.** It read only STATUS for about 12 words, so a flop of the
    register block or the checker without reset went unseen. It now reads every register for every bit
    select with the bus inputs unknown while psel is low; without the reset of cal_tap, the time-outs,
    sweep_cfg or error_words it counts 786, 800, 544 and 272 unknown bits.
22. **Logic fault caught by a crash.** Its says text, "cases missed", was also printed when the model
    crashed. It is now the text of a missed threshold expectation, and the bench no longer judges the
    expectations of a model that exits with an error.
23. **Phase deck window at doubled wires.** Shortening the phase mismatch deck's measured cycle to 0.65 ns
    (entry 18) also moved it from 2.15 to 1.0 ns at doubled wires, before the leaf edges settle there, so
    the model bench at tt with doubled wires stopped on copy 6's unsettled lp0 (CI run of 6df9e24). Each
    unit of wire_scale over 1 now adds 1.15 ns again; the model bench then gave a timing margin of 0.137 UI
    and a hand-off of 50.4 ps at tt with doubled wires, and the same figures as CI at ff (runs mb5-tt-w2 and
    mb5-ff-w2). The deck is unchanged at single wires.

24. **Duty step ahead of the offset step.** With the duty step run first (about 0.3 µs), corner_tt and
    dfe_bypass_left_tt of the logic bench read 7.09 mV against 5: every code matched the old logic's except
    bit 12's 011 edge, one tap lower, which left s10 1.5 taps from the search centre (seeds 2 and 3 read
    4.73 mV). The later start moves how the noise falls on the adaptation, and the figure sits a tap from its
    limit (entry 17). The duty step now runs beside the offset step, so the sweep starts when it did, and
    corner_tt reads 4.73 mV again.
25. **Threshold at an ff delay offset (met since entry 31).** With the clock path 7.8 ps later at ff, one adaptation
    leaves bit 1's s11 threshold 1.5 taps (7.45 mV) below the search centre; seeds 2 and 3 read 4.97 mV, and
    the old logic shows the same 7.45 mV with the path 62.5 ps later. It is the threshold figure's noise
    sensitivity at ff, not the sweep. The case (delay_ff_eighth1) kept its threshold expectation and stood in
    the logic bench as a listed miss until the edges were placed within their taps (entry 31); it now passes.
26. **One-edge centre at ff (design review R3-5).** With the clock path 46.9 ps later at ff, the old sweep set
    its centre 0.233 UI off the clean run that it saw, with no status. The half width now comes from the delay
    table at configuration (29 codes at ff), and a centre set from one edge sets one_edge in DELAY; the same
    case reads 0.074 UI against a clean run cut by the table's end, with the flag set, and 0.005 UI with the
    path 48 ps later.
27. **Phase mismatch deck started from a running state.** A whole-deck operating point was singular, and a
    uic start from a nominal run's node voltages corrupted latches and weak nodes, because the device models'
    internal nodes cannot be given initial values (a tie node set to 0.04 V started at 0.21 V). Every copy
    now starts from zero with the nominal copy's line, pad, rx_ckbuf coupling and rx_dcc ladder voltages and
    line currents, and rx_dly's load gates at the code's levels; the 40-stage line still passes clean edges
    only after about 1.5 ns.
28. **Figure names run into their values.** The figures file writer gave a name of 22 characters
    (offset_residual_p90_mv) no gap before its value, so the file could not be read back. A space now always
    follows the name.
29. **Clock jitter against the delay code.** At ss lp0 moves 0.97 ps rms at code (0, 0) and about 2.5 ps at
    (2, 25), because the switched loads slow rx_dly's edges and raise its supply and crosstalk gain. The jitter
    deck first read at a fixed code (2, 31); it now runs at the delay code that training finds.

30. **Timing margin (not met, third attempt).** This attempt counts the margin whole and changes the clock
    path to hold its phase: the mismatch deck covers the whole path, a duty corrector with a chopped
    detector trims ck8, the clock trace runs between shields, the sweep centres to half a fine code from the
    delay table's own steps, and rx_dly reaches 118.3 ps at ff. Each phase of every bit is now scored on its
    own thresholds (with that phase's residual slicer offset from the offset bench), its own phase error and
    its share of the 3-sigma mismatch loss over dies of sixteen bits and four phases after the sweep's
    centring, with half the slicer's aperture and three times the clock path's jitter under worst-case
    switching taken off each side. The margin is 0.090 UI at tt and −0.043 UI at ff (model bench runs mb2-tt
    and mb2-ff, on the clock table's rows at codes (2, 9) and (2, 23)), and −0.5 UI at ss, where 6 of the 8
    seeds lose their clock (entry 3.42); the two that keep it leave −0.026 UI (run mb2-ss). Term by term at
    the worst bit and phase, in ps:

    | Term | tt (bit 0, p180) | ss (bit 12, p270, survivors) | ff (bit 8, p270) |
    |---|---|---|---|
    | room to the 1e-12 edge, nearer side | 20.29 | 19.79 | 7.45 |
    | of which the phase's residual offset | +10.48 mV | −6.68 mV | −6.11 mV, centre −6.8 ps |
    | mismatch after centring, 3 sigma | 6.69 | 10.96 | 4.74 |
    | aperture, half of it | 4.55 | 6.34 | 3.41 |
    | clock jitter, 3 times rms | 3.44 | 4.12 | 2.00 |
    | left | 5.61 | −1.63 | −2.71 |
    | needed for 0.2 UI | 12.50 | 12.50 | 12.50 |

    The statistical eye itself is open only about +-20 ps at 1e-12 with the stated noise, jitter and
    crosstalk, and three terms of similar size take the rest. The largest to remove are the residual slicer
    offsets (the trim's range ends, entry 26 and the offset_trimmed row: at ff the −6.1 mV on p270 alone
    costs 0.15 UI), the clock path's mismatch (rx_dly's 40 loaded stages and rx_ckbuf, which at ss also stop
    the clock) and the slicer's aperture of 9.1, 12.7 and 6.8 ps. The clock jitter, with the shields, is the
    smallest. The row stays pending with 0.090 UI at tt as its best figure; attempts one and two are entries
    10 and 15.

31. **Thresholds over noise seeds.** The logic bench ran each case at noise seed 1 alone, where every
    corner read exactly one tap, with no margin. Over seeds 1 to 30 on the corner cases' figures (the seed
    cases seeds_tt, seeds_ss and seeds_ff) the logic read 7.09 mV at tt seeds 2 and 17 and 6.74 mV at ss seeds
    2, 14 and 18, 1.5 taps off, and one tap at every other seed, and it missed in 9 of 300 trainings at
    seeds 1 to 100 (runs seeds1). Each edge was the whole tap at which a histogram of
    127 words of p0 samples ran out, with at most a half-tap move, so its error against the search's edge was
    spread over a whole tap, and a threshold between two edges reached 1.5 taps when both fell the same way.
    Two other forms came first. Edges placed by a second count two taps out, for the slope of the tail, with
    each pass's thresholds averaged with the pass before and ties rounded up, missed in 7 of 300 trainings at
    seeds 1 to 100 (runs seeds5), mostly v00 at ff, where the slope placed the ones edge of 001 further out
    than the zeros edge of 000, against the search, and the tie went up; the second count also added 2.5 µs a pass, which left the re-adapt step 0.3 µs
    inside its 39 µs time-out. A build before it lost the edge's move on an output port one field too narrow
    (the model's Verilator build runs without lint warnings; `make rtl-lint` shows them), so its runs read
    whole-tap edges. The logic now places each edge within its tap by the count past the next
    tap (rtl/README.md, section 3), keeps thresholds in sixteenths, averages each pass after the first with the
    pass before and rounds ties to the even tap. The rules were chosen by replaying the edges of run
    seeds-diag at seeds 1 to 300; run as logic, they leave every threshold within one tap at seeds 1 to 300
    at tt, ss and ff (runs seeds6). At seeds 301 to 500, which no choice used, one training of 600 missed
    (runs seeds6x): at tt seed 309 the v01 of bit 4 came to 23.5 taps, a tie, and went to the even tap, 1.5
    taps from the search's 22.5 (p0 alone centres it at 23.0). The
    worst threshold is still one tap off at every seed of the seed cases at ss and ff, and half a tap at tt
    at 11 of 30. Every adaptation step
    now takes two passes at least, so a training with three rounds of re-sweep and re-adaptation takes up to
    167 µs (116 µs before). On the datasheet's cursors, which the seed cases do not hold and whose zeros of
    000 lie at the string's lower end, seed 14 at tt still reads 7.09 mV, against three misses in seeds 1 to
    30 before (runs seeds6 and seeds1).

32. **Thresholds on the measured figures.** The seed cases trained on the corner figures, whose phase and
    duty errors model/synth_figures.py assumed (a spread of 1 to 2 ps), and the model bench trains at seed 1
    alone, where ss and ff read exactly one tap. On the figures that the model bench measures (the seed cases
    seeds_measured_tt, _ss and _ff, seeds 1 to 30, runs mb8), the logic left a threshold 1.5 taps off at 6
    seeds of 30 at ss (6.74 mV) and 9 at ff (7.45 mV), and at none at tt. The model bench measured phase
    errors at duty code 32 of +9.09, −0.08 and +5.30 ps (p90, p180, p270) at ss and +2.29, −0.42 and
    −0.10 ps at ff. The duty step moves p90 and p270 together, so p270 stayed 3.8 ps ahead of p90 at ss,
    2.4 ps at ff and 1.3 ps at tt. The monitor samples p0 alone, while the exhaustive search takes the clean
    range that all four phases share, and with this spread the shared centre moved far enough from p0's that
    a rounded threshold reached 1.5 taps. With p270's phase error set to p90's in the same files no seed of
    60 missed at any corner; with p270 1 ps ahead of p90 none missed either, and with 2 ps one of 60 at ff.
    The cause was rx_dcd: p90 drove four of its swap gates and p270, which leaves rx_div4p's latch B beside
    p90, drove nothing. p270 now drives four dummy gates into two NAND input loads, as p90 does, and p270
    sits 0.21 ps behind p90 at tt and 1.46 and 1.00 ps ahead at ss and ff (runs mb9, clock table of this
    tree). The clock-path figures moved with it: the timing margin reads 0.080 UI at tt and −0.019 UI at ff
    (0.033 and −0.030 before), at ss the training's delay code moved and 4 of 8 mismatch seeds lose their
    clock (6 before, entry 34), and the duty bench moved by at most 0.02 ps (runs duty9). On the new
    figures every threshold lies within one tap of the search at every seed from 1 to 300 at tt, ss and ff
    (900 trainings, at most 164 µs, runs seeds9 outside the logic bench; seeds 61 to 300 took no part in choosing
    the fix), and the seed cases pass. The adaptation is unchanged.
33. **Delay table operating point.** After the change of entry 32 the model bench's delay table deck
    (model_dly) stopped at tt with doubled wires on a singular matrix in its operating point, with the die
    supply 3 µV from the run before. The load gates' plates float behind their off switches, and the
    operating point had needed gmin stepping at that corner before as well. The deck now goes to gmin
    stepping at once (noopiter); the lines' edges match the earlier run's within 5 fs.
34. **A copy that keeps its clock only just.** With entry 32's loads the model bench trains to delay code
    (1, 25) at ss in place of (2, 16), and there 4 of the 8 mismatch seeds keep their clock at duty code 32,
    against 2 before. Seed 5's lp90 period was still 0.4 ps from copy 0's when the phase mismatch deck ended
    at 3.75 ns, which stops the clock table's row. The seeded deck now runs five periods longer.
35. **Logic bench run at every corner.** The thresholds_seeds row named no corner, so signoff ran the logic
    bench, which takes none, once at each of tt, ss and ff. With the seed cases on the measured figures a run
    costs 11 to 12 CPU minutes, and the CI run of c1e6ba9 used 213.4 CPU minutes against the budget of 200.
    The row now stands at tt, as the logic bench's other rows do; the CI run of e64852a used 135.7 CPU
    minutes.

## 6 Crossed corners

The block decks were run outside CI at slow and cold (ss, 0 degrees C), fast and hot at low supply (ff,
0.665 V, 100 degrees C), and with the passives against the transistors both ways (ss with rscale 1.15 and
cscale 0.85, ff with rscale 0.85 and cscale 1.15). rx_term, rx_vref, rx_dfemux, rx_retime, rx_demux, the
package and every tx block except tx_drv hold their figures at all four, and the locked corners stay the
worst for them (ss at 0 degrees C is 3 to 9 % faster than ss at 100 degrees C with these models). tx_drv
fails at the passive crossings (entry 1.3), and the duty behind the clock lane fails at ss and 0 degrees C
(entry 3.17). The passive crossings barely reach rx_demux, rx_dfemux, rx_retime and rx_cktree, whose wire loads
scale with wire_scale and not cscale, and the package trace's own R and C stay nominal at every corner.
The thermometer rx_dly and the symmetric slicer trim were also run at the crossings in their reworked forms,
which the lane does not take (entries 3.15 and 3.20). The thermometer line passed its code-step bench at all
four, and the symmetric trim's step around code 32 exceeded 4.5 mV at both passive crossings.

The committed rx_slicer, rx_calsw, rx_dly, rx_ckbuf and rx_cktree were run at the same four crossings on
the rx_slicer, rx_calsw, rx_dly, rx_dly_div2g, rx_ckbuf and rx_cktree benches, with ss and ff run beside
them. For these blocks slow and cold is the worst corner, because devices biased near threshold lose
current when cold. There the slicer takes 72.5 ps from clk to q for 5 mV at 370 mV (61.6 ps at ss), which
is over the 62.5 ps UI, and its trim reaches only -86 mV. The first stage of rx_ckbuf has almost no gain
at that corner, so ckb carries 53.9 % duty and p0 to p90 is 69.3 ps against 62.5 +-1.5 ps (64.6 ps at ss,
entry 3.11). The pad switch bandwidth with the pad at 0.37 V falls from 38.1 to 32.9 GHz. At ss with
cscale 0.85 the slicer trim shrinks to -79/+36 mV, because the ideal trim capacitors scale and the device
capacitance does not. At ff, 0.665 V and 100 degrees C the pad switch leaks enough into an idle pad to pull
the calibration level down by 5.6 mV (3.7 mV at ss). The trim high side misses at every corner, as in entry
3.4. The shortest ck8 pulse after code changes is 46 to 57 ps at every crossing, against 27.9 ps at ss
(entry 3.10). The delay range is 131 ps or more at the crossings and 104 ps at ff, and the coarse step at
the ss crossings is 51 to 78 ps against about 32 ps. The operating point of the rx_cktree bench failed at
every 0 degrees C corner, ff included, and the rx_dly bench lost one code at ss and 0 degrees C and
reported singular matrices at ff, 0.665 V and 100 degrees C. Both decks now carry a shunt (1 Gohm on the
tree deck, 0.1 Gohm on the delay deck), which lets them run without moving their figures (the tree deck
checked on scratch copies at its failing corners and at ss, the delay deck on its failing code), and the tree then holds 1.4 ps of skew or less
everywhere. At ss the rx_dly bench still misreads codes 29 to 31 by one period, because the first ck8 pulse
after the operating point is a runt; the model bench's delay table, which reads settled edges, does not.

Scratch substitutions point to the fixes, none of them taken yet: lvt gain stages in rx_ckbuf give 50.6 %
duty at ss and 0 degrees C, and an input pair of 16 fins with a 20-fin tail brings the slicer's clk to q at
370 mV there to 56.4 ps, with its effect on the trim not run.

The blocks changed in this pass were run again at the four crossings on their own benches: rx_cktree, rx_div4p
and rx_vref (the new string, the slvt tree with its repeaters and the slvt divider). All three hold their
figures there, and ss stays their worst corner. The tree's skew is at most 0.03 ps on p0 and 0.55 ps on c2,
its duty within 0.23 % of 50 % and its root to leaf delay 81.9 to 102.1 ps. The divider's phases are 62.3 to
62.7 ps apart with the duty of p0 within 0.33 % of 50 %, and the string's tap error is at most 0.37 mV (ff,
0.665 V, 100 degrees C), its disturbance at most 0.81 mV and its one-tap settling at most 28.4 ns (ss, 0
degrees C).
