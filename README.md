# Bedeye

Bedeye is one bit of a 16-bit, 16 Gb/s single-ended die-to-die link with a forwarded clock, for chiplets on
an organic package. It is designed on the ASAP7 predictive 7 nm kit at 0.7 V ±5 % over 0 to 100 °C. The
transmitter serialises eight 2 Gb/s streams into a 50 Ω SST driver. The receiver samples at quarter rate with
a two-tap loop-unrolled DFE of sixteen candidate StrongARM slicers and one monitor slicer, whose
pattern-conditioned histograms will train the thresholds. Every block is a hand-written SPICE subcircuit on
the kit's devices, and the lane below is simulated whole, as transistors, in ngspice.

```
 bench ck4 x4 -> tx_div2g (shared) -> ck2 -+
                                           v
 8 x 2 Gb/s -> tx_ser84 -> 4 x 4 Gb/s -> tx_ser41 -> tx_drv -> pad_esd = bump = 25 mm trace x3 = via = pad_esd -+
 clock lane: tx_ser41 (1010) -> tx_drv ====== same package model ==========================================+   |
                                                                                                            |   |
 rx_term - rx_ckbuf -> rx_dly -> rx_div4p -> p0 p90 p180 p270 -> rx_cktree -> rx_ckloc (per bit) <---------+   |
                                          +-> rx_div2g -> c2 c2b                  |                              |
                                                                                  v                              |
 rx_term - rx_calsw -> bus -> 4 phases x 4 rx_slicer + 1 monitor -> rx_dfemux x4 -> rx_retime -> rx_demux x5 -> word
   ^ pad <-------------------------------------------------------------------------------------------------------+
                 rx_vref: 64-tap string, thresholds v11 v10 v01 v00 and vmon
```

## 1 Results

The lane figures below come from the lane bench (scripts/lane.py) in one `signoff run --only spec` of
this tree, from the schematic: kit devices, ideal R and C, estimated wire loads. Each corner's run sent a
PRBS7 stream and compared 128 bits with those sent. A run this short proves no low error rate.

| Figure | Limit | tt | ss | ff | tt, 20 Gb/s (stretch) |
|---|---|---|---|---|---|
| PRBS7 bit errors, 128 bits compared | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input, against the selected threshold (mV) | ≥ 40 | 133.9 | 137.9 | 161.2 | 131.3 |
| energy, shared parts over sixteen bits (pJ/bit) | ≤ 0.9 at tt | 0.241 | 0.217 | 0.264 | 0.207 |
| pulse cursors c0 / h1 / h2 at the slicer bus (mV) | | 201 / 69 / 24 | 179 / 43 / 16 | 241 / 63 / 22 | 192 / 53 / 21 |
| CPU seconds a simulated bit, PRBS run | | 7.0 | 6.5 | 7.2 | 6.0 |

With every wire load doubled (stretch rows) the same runs gave 1, 3 and 2 bit errors and eye heights of
−15.9, −35.9 and −1.7 mV at tt, ss and ff, so the doubled-wire margins are not met. Energy at tt was
0.261 pJ/bit. The rows of the link model, the mismatch bench and the logic are not built yet and stand in
signoff/pending, as does the model's agreement with the transistors.

## 2 Use

The first command sets up the project and runs the main job, the transistor lane at the typical corner. The
second runs the tests: the unit tests of the lane's own measurements and of the package model, then
`signoff run` on every configuration in signoff/.

```
make setup lane
make test
```

`signoff` is a tool that the project needs and does not contain. It judges the figures that the benches
print against the locked limits of the specification. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

Other targets: `make bench B=rx_dly CORNER=ss` runs one block deck at one corner, `make benches` runs every
block deck at tt, ss and ff, and `make crossed` runs them at crossed corners (slow process cold, fast process
at low supply, passives against transistors).

## 3 How the lane is run

The lane bench (scripts/lane.py) runs at the corner that it is given, in this order:

1. It runs two block decks through the corner's header and cell netlist: bench/rx_slicer_trim.sp gives the
   slicer's systematic offset and local trim step, and bench/rx_dly_table.sp gives the coarse and fine delay
   steps.
2. A timing run of the whole lane sends an isolated one and a run of ones. The pulse response at the slicer
   bus sets the sampling point (the widest eye with two DFE taps), the cursors h1 and h2, and the four
   thresholds, which are rounded to string taps. The recovered clock edges and the delay table give the
   delay code.
3. The PRBS7 run of the whole lane uses those codes, with both neighbours of the data and clock traces driven
   by PRBS drivers and the fifteen other bits switching on each die supply. The bits from the five demuxes are
   compared with the sent PRBS7 over 128 bits, and the eye at the slicer inputs is taken against the
   threshold that the DFE selects.

The codes are derived in this way, from block and channel runs at the same corner, until the training logic
running on the link model supplies them. Both lane runs start without an operating point, which does not
converge for the whole lane, from a 200 ps ramp of the board supplies. The threshold lines and the load-gate
ramps of rx_dly start at their settled levels, since both have nanosecond time constants.

## 4 Files

| Folder | Contents |
|---|---|
| cells/ | the seventeen leaf blocks, one subcircuit a file |
| lane/ | hierarchy files tx_bit, rx_bit and lane_top, and their generator |
| channel/ | package model, supply model, neighbour and supply aggressor sources (not IP) |
| bench/ | one ngspice deck a block, and the two decks that the lane bench runs |
| scripts/ | the deck runner, the lane bench and its measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases/, fixtures/) and planted faults (faults/) |
| doc/ | datasheet, design review, design failures and plots |
