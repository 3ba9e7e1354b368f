# Bedeye

Bedeye is one bit of a 16-bit, 16 Gb/s single-ended die-to-die link with a forwarded clock, for chiplets on
an organic package. It is designed on the ASAP7 predictive 7 nm kit at 0.7 V ±5 % over 0 to 100 °C. The
transmitter serialises eight 2 Gb/s streams into a 50 Ω SST driver. The receiver samples at quarter rate with
a two-tap loop-unrolled DFE of sixteen candidate StrongARM slicers and one monitor slicer, whose
pattern-conditioned histograms train the thresholds. The receive clock path, from rx_term of the clock pad
to each bit's rx_ckloc, runs on rails of its own (vdd_ck, vss_ck), and a duty corrector after the delay line,
trained from a chopped quadrature detector, holds p0 to p90 at one UI. The clock trace runs between grounded
shields in the package. Every block is a hand-written SPICE
subcircuit on the kit's devices, and the lane below is simulated whole, as transistors, in ngspice.

```
 bench ck4 x4 -> tx_rstsync (shared) -> reset tree -> tx_div2g (per bit) -> ck2 -+
                                                                                v
 8 x 2 Gb/s -> tx_ser84 -> 4 x 4 Gb/s -> tx_ser41 -> tx_drv -> pad_esd = bump = 25 mm trace x3 = via = pad_esd -+
 clock lane: tx_ser41 (1010) -> tx_drv ====== same package model ==========================================+   |
                                                                                                            |   |
 rx_term - rx_ckbuf -> rx_dly -> rx_dcc -> rx_div4p -> p0..p270 -> rx_cktree -> rx_ckloc (per bit) <-------+   |
                                 duty code ^      +-> rx_dcd, rx_div2g -> c2 c2b       |                        |
                                                                                  v                              |
 rx_term - rx_calsw -> bus -> 4 phases x 4 rx_slicer + 1 monitor -> rx_dfemux x4 -> rx_retime -> rx_demux x5 -> word
   ^ pad <-------------------------------------------------------------------------------------------------------+
                 rx_vref: 64-tap string, thresholds v11 v10 v01 v00 and vmon

 training logic (rtl/, 16 bits) <-> C++ link model (model/): offsets, duty and delay codes, thresholds
```

## 1 Results

The lane figures below come from the lane bench (scripts/lane.py) of this tree on the codes that the training
logic found on the link model at each corner, one run a corner outside CI (runs lane9-tt, lane9-ss and
lane9-ff, datasheet section 4), from the schematic: kit devices, ideal R and C, estimated wire loads, and the
supply model drawn from the bump map (datasheet, section 3.1). Every lane figure carries worst-case switching:
the fifteen other bits switch together, each drawing the lane bit's own measured transmit current and
returning its termination current through vss, and both neighbours of the data trace carry the complement of
the victim's data 15 ps ahead of it, the pattern and alignment that close its eye most. Each run compared 127
bits with those sent, and a run this short proves no low error rate. The model figures come from the link
model with the training logic in the loop, on block figures measured at each corner (runs mb9-tt, -ss and
-ff, datasheet section 9); the timing margin is an estimate from its statistical eye with 1.5 mV rms of
noise, 0.3 ps rms of random jitter and 0.05 UI of deterministic jitter, each phase's residual slicer offset,
the clock path's whole mismatch after centring, its jitter under worst-case switching and the slicer's
aperture.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors, 127 bits compared, worst-case switching (transistors) | 0 | 0 | 0 | 0 |
| eye height at the slicer input, against the selected threshold (mV, transistors) | ≥ 40 | 141.6 | 131.8 | 146.8 |
| model against lane on eye height, same codes, bits and measured spread (%) | ≤ 20 | 7.7 | 0.2 | 7.3 |
| energy, shared parts over sixteen bits (pJ/bit, transistors) | ≤ 0.9 at tt | 0.255 | 0.240 | 0.276 |
| training time, reset to trained (µs, model) | ≤ 250 | 45.9 | 86.1 | 89.4 |
| adapted thresholds against the exhaustive search (mV, model) | ≤ 5 | 4.73 | 4.49 | 2.48 |
| timing margin at an estimated 1e-12, sixteen bits switching (UI, model) | ≥ 0.2 | 0.080 | −0.5 | −0.019 |
| decision hand-off on the floorplan's routes, settled (ps, transistors) | ≤ 62.5 | 35.5 | 46.2 | 28.7 |
| worst slicer offset after trim, 340 slicers (mV, transistors) | ≤ 8 | 24 | 24 | 24 |
| p0 to p90 after the duty step, eight mismatch seeds (ps, transistors) | 61.0 to 64.0 | 61.15 to 64.49 | 3 seeds lose the clock | 61.70 to 64.24 |
| TX die rails against the package, p-p (mV, transistors) | | 305 | 210 | 314 |
| CPU seconds a simulated bit, PRBS run | | 3.05 | 2.71 | 3.05 |

The thresholds row is the model bench's training at noise seed 1. On the same measured figures the logic
bench's seed cases train at seeds 1 to 30 and read 4.73, 4.50 and 4.97 mV at worst at tt, ss and ff (one
tap), and over seeds 1 to 300 no threshold lies more than one tap from the exhaustive search's centre (runs
seeds9, model; datasheet section 9).

The timing margin, counted whole, misses at every corner: at tt and ff the residual slicer offsets, the clock
path's mismatch and the slicer's aperture take most of a ±20 ps statistical eye, and at ss four of eight
mismatch seeds lose their clock in rx_ckbuf, rx_dly and the duty corrector (doc/failures.md 3.42 and 5.30).
The slicer offsets after trim miss because the one-sided trim runs out for a sixth to a third of the slicers
(24 mV is a bound), the duty corrector's rows miss by up to 0.5 ps at tt and ff and lose seeds at ss, and the
flow is not built. All of these stand in signoff/pending with their figures. The doubled wire loads and the
20 Gb/s rate are stretch rows, printed by the same run and gating nothing. In the CI run of e64852a the lane at
20 Gb/s and tt made 3 errors of 127 (eye 61.8 mV). With doubled wires the lane made 9 errors at tt (eye
136.9 mV) and none at ff (133.6 mV), with hand-offs of 46.4 and 40.9 ps, while ss stops at the hand-off deck
(the same CI run; doc/failures.md 3.44, 4.15 and 4.23). That CI run, in a fresh clone, ended SIGNOFF OPEN with
every failing item on the pending list, caught its three faults, gave the lane, model and hand-off figures
above, and used 135.7 CPU minutes of the budget's 200 (datasheet section 11).

## 2 Use

The first command sets up the project and runs the main job, the transistor lane at the typical corner, which
takes about 11 CPU minutes and prints its step and the progress of each transient. The second runs the
tests: the unit tests of the measurements, the package model, the logic and the link model, then `signoff run`
on every configuration in signoff/.

```
make setup lane
make test
```

`signoff` is a tool that the project needs and does not contain. It judges the figures that the benches
print against the locked limits of the specification. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

Other targets: `make bench B=rx_dly CORNER=ss` runs one block deck at one corner, `make benches` runs every
block deck at tt, ss and ff, and `make crossed` runs them at the crossed corners (slow and cold, fast and hot
at low supply, and passives against transistors both ways); both fail when a deck fails. `make lane
CODES=standin` runs the lane on the first lane's derivation of the codes, `make offset` runs the
fixed-seed slicer offset bench at a corner, and `make phase-eyes` reads the four phases' eyes of rx_bit on the
same 127 patterns. `make clock-table` reruns the clock path's mismatch, jitter and aperture decks at every
corner (12 to 18 CPU minutes each, outside CI) and writes bench/clock_table.json, which the model bench reads
and refuses once a cell or deck that it depends on has changed. `make model` builds the link model
with the Verilated logic, `make logic-bench` runs the logic's closed-loop cases, `make reset` the Icarus reset
test, `make rtl-lint` reads the logic in Verilator, Icarus and Yosys, `make cells` synthesises it for a cell
count, and `make -C model benchmark` measures the model's speed.

The tools come with the machine: ngspice, Verilator, Icarus Verilog, Yosys with read_slang, g++ and make.
Python packages are installed by `make setup` from requirements.txt.

## 3 How the lane is run

The lane bench (scripts/lane.py) runs at the corner that it is given, in this order:

1. It finds the codes. By default (`--codes model`, as CI runs it) the model bench's decks measure the block
   figures at the corner, and the training logic finds every code on the link model, the duty code among
   them; the clock table is not read, because it feeds the timing margin alone, which the lane does not print. With
   `--codes standin` the codes come from the first lane's derivation instead: bench/rx_slicer_trim.sp gives
   the slicer's offset and trim step, bench/rx_dly_table.sp the delay steps, and a timing run of the whole
   lane with an isolated one and a run of ones gives the sampling point, the thresholds and the delay code.
2. A transmit run of the lane's TX bit into the package sends the whole stream and then an isolated pulse of
   the victim and of one neighbour. It measures the pad launch time, the victim's and the neighbour's
   responses at the receive pad, and the bit's supply, return and termination currents.
3. The PRBS7 run of the whole lane (2957 transistors, 182 UI) uses those codes under worst-case switching.
   The fifteen other bits draw fifteen times the lane bit's measured transmit current on the TX die and
   return fifteen times its termination current through vss_rx, and their receivers and rx_ckloc copy the
   lane bit's own currents on vdd_rx and vdd_ck. Both neighbours of the data trace carry the victim's data or
   its complement, whichever the transmit run's pulses show closes the eye more, at the alignment within
   ±15 ps of the victim's edges that closes it most, started at the same driver timing as the model's; the
   clock trace's neighbours are grounded shields. The bits from the five demuxes are
   compared with those sent over 127 bits, and the eye at the slicer inputs is taken against the threshold
   that the DFE selects, over the same bits and for each phase alone. The run also prints the TX die's rails
   against the package, the clock rails' difference and the spread of the lp0 edges.

`--aggressors seeded` runs the first lane's aggressors instead (each neighbour its own PRBS7, the other bits'
transitions drawing an averaged charge); no row uses them.

The runs start without an operating point from a 200 ps ramp of the board supplies, with the threshold lines,
the delay line's load gates and the clock buffer's self-bias at their settled levels. Neighbour and supply
sources are behavioural tables that post no breakpoints; clocks and data into the IP keep their real edges.
The 2 ps maximum step reads the eye 8.5 mV high at tt against a 1 ps step, with the same decisions.

## 4 Files

| Folder | Contents |
|---|---|
| cells/ | the twenty leaf blocks, one subcircuit a file |
| lane/ | hierarchy files tx_bit, rx_bit and lane_top, and their generator |
| channel/ | package model, supply model, neighbour and supply aggressor sources (not IP) |
| bench/ | one ngspice deck a block, and the decks that the model and lane benches run |
| scripts/ | the deck runner, the model and lane benches and their measurements |
| rtl/ | the training logic in SystemVerilog, its reset and smoke benches |
| model/ | the C++ link model around the Verilated logic, its statistical eye and the logic bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases/, fixtures/) and planted faults (faults/) |
| doc/ | datasheet, design review, design failures and plots |
