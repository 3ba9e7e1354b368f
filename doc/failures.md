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
3. **Driver resistance.** A 340-fin pull-up gave 58 ohm. It now has 460 fins and gives 48 ohm at tt. At ss
   the high side is 60 ohm, outside the 50 ohm +-10 % that is stated at tt only.
4. **Word timing.** A word change at F - 2 UI (F the first ck4_0 edge after reset) left about 1 UI of hold
   at ss, because ck2 trails ck4_0 by 40 to 55 ps. The word now changes at F - 1 UI.
5. **Operating point of tx_drv.** The operating point flagged a singular matrix at the thermal nodes of the
   large output switches at ff. `.option noopiter` in the decks that contain tx_drv removes it.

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

10. **Code change on ck8 at ss (not fixed).** With a fine jump from 31 to 12, a 15 to 16 step with 30 ps of
    skew between code bits and a coarse change, ck8 carries a 27.9 ps pulse at ss against the 40 ps limit,
    although p0 and c2 stay clean (rx_dly_div2g bench, ss).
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
