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
   drift. The lane now holds upd high from power-up and starts the ramp nodes at their settled levels. The
   forwarded-clock buffer had a 1.6 ns input coupling constant (40 fF into 40 kohm), which moved its trip
   point over the same time; it is now 10 fF into 16 kohm, a corner near 1 GHz.
4. **CPU time of the lane (not met).** A lane deck of 2695 transistors runs at about 10 CPU seconds a
   simulated bit at tt, so the PRBS run of 195 UI takes about half an hour and the whole lane bench
   (two block decks, the timing run and the PRBS run) about 45 minutes, against 5 CPU minutes at ss.
   Static transistors (the five 64-way tap trees, the delay-code latches and decoders) cost as much as
   switching ones, because the kit's OSDI devices are evaluated at every iteration, and each Newton
   iteration of the lane takes about 35 ms. KLU, a 2 ps maximum step and reltol 3e-3 were taken; the runs
   at other corners are given in the datasheet.
5. **Apostrophes in deck comments.** ngspice read an apostrophe in a comment line of a deck as the start of
   a quoted expression and stopped. Comments in decks and cells now avoid them.
6. **Fault choice.** Crossing the two select inputs of rx_dfemux would misplace the threshold by
   2(h1 - h2), about 33 mV at tt, while the eye at the slicer stays open without the DFE at tt (c0 of
   206 mV against about 100 mV of summed ISI in the timing run), so that fault would not be seen as bit
   errors. This was worked out from the pulse cursors and not simulated. The planted fault crosses the
   output pair of rx_dfemux instead.
