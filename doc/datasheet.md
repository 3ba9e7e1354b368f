# Bedeye datasheet

Bedeye is one bit of a 16-bit, 16 Gb/s single-ended die-to-die link with a forwarded clock, on the ASAP7
predictive kit at 0.7 V ±5 % over 0 to 100 °C. This sheet gives the schematic figures of the first lane.
Every figure comes from the schematic (kit devices, ideal R and C, estimated wire loads) and names the deck
and corner that made it. Block figures come from single runs of the block decks made during the design, and
lane figures from the lane bench at each corner.

## 1 Operating conditions

The corners below are those of the locked limits. Ideal resistors and capacitors scale with rscale and
cscale, and every estimated wire load scales with wire_scale.

| Corner | Process | vdd (V) | Temperature (°C) | rscale | cscale |
|--------|---------|---------|------------------|--------|--------|
| tt     | TT      | 0.700   | 25               | 1.00   | 1.00   |
| ss     | SS      | 0.665   | 100              | 0.85   | 1.15   |
| ff     | FF      | 0.735   | 0                | 1.15   | 0.85   |

Each local net carries 0.15 fF × wire_scale. Routes over 10 µm are distributed RC with the kit's layer
resistance (M4 20.3 Ω/µm, M6 11.9 Ω/µm) and 0.18 fF/µm.

## 2 Blocks

The twenty leaf blocks are listed below with their ports, in order; vdd and vss follow on every block.
Transistor counts are flattened.

| Block | Ports | Function | Devices |
|---|---|---|---|
| tx_rstsync | ck4_0 ck4_180 rst_n rst_leaf | reset synchroniser and matched reset tree (shared) | 76 |
| tx_div2g | ck4_0 rst_n ck2 ck2b | 4 GHz to 2 GHz with reset, one a bit | 30 |
| tx_ser84 | d0..d7 ck2 ck2b q0..q3 | 8:4 latch-mux | 104 |
| tx_ser41 | q0..q3 ck4_0 ck4_90 ck4_180 ck4_270 dout | 4:1 mux with retiming | 92 |
| tx_drv | din pad | SST driver, 50 Ω ±10 % at tt, ss and ff | 8 |
| rx_term | pad | 50 Ω × rscale to vss | 0 |
| rx_ckbuf | ckpad ckb | AC-coupled self-biased clock buffer (shared) | 8 |
| rx_dly | ckb fine0..fine4 coarse0 coarse1 upd ck8 ck8b | 5-bit fine delay and three coarse groups switched as a thermometer (shared) | 300 |
| rx_dcc | ck8i ck8bi duty0..duty5 ck8 ck8b | duty-cycle corrector after rx_dly, 6-bit offset-binary code (shared) | 30 |
| rx_div4p | ck8 ck8b rst_n p0 p90 p180 p270 | quadrature divide-by-two, both halves held in reset (shared) | 64 |
| rx_dcd | p0 p90 p180 p270 chop strobe dec | chopped quadrature detector for the duty step, equal loads on the four phases (shared) | 88 |
| rx_div2g | p0 rst_n c2 c2b | 4 GHz to 2 GHz (shared) | 27 |
| rx_cktree | p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b | matched tree to the farthest leaf (shared) | 144 |
| rx_ckloc | t0..t270 tc2 tc2b lp0..lp270 lc2 lc2b | per-bit phase buffers, lc2 retimed on lp270 | 52 |
| rx_calsw | pad vcal cal bus | calibration switch | 4 |
| rx_slicer | in ref clk trim0..trim5 q qb | PMOS-input StrongARM with trim | 34 |
| rx_dfemux | s11 s10 s01 s00 dm1 dm2 force sel1 sel0 d db ck | candidate mux with latched selects | 50 |
| rx_vref | c11[5:0] c10[5:0] c01[5:0] c00[5:0] cm[5:0] v11 v10 v01 v00 vmon | 64-tap string, five selectors | 690 |
| rx_retime | d0..d3 m lp0..lp270 r0..r3 rm | 1:4 retimer | 158 |
| rx_demux | r lc2 lc2b e o | 1:2 demux | 42 |

rx_dfemux carries a phase clock ck beyond the plan's port list. It latches its two selects while ck is low,
which holds each decision until the next two phases and the retimer have used it (second review, case 1).
The mux behind the latch is static, because each slicer holds its candidate until its phase opens again.

## 3 Floorplan

The group is a row of seventeen columns at the 50 µm bit pitch on each die. The clock bit sits in the
middle column (x = 0) and the sixteen data bits at x = ±50 to ±400 µm, so the farthest bits are 400 µm
from the clock bit. The lane deck's bit is the one at x = +400 µm, at the end of the longest path of both
clock trees. Within a column, y is measured from the bump row towards the core. The block placements of one
bit and of the group are given below.

| Die | Block | Column | Placement in the column (x, y in µm) |
|---|---|---|---|
| TX | pad_esd and bump | every bit, clock bit | x 25, y 0 to 25 |
| TX | tx_drv | every bit, clock bit | beside the pad, y 25 to 30 |
| TX | tx_ser41 | every bit, clock bit | abutting tx_drv, y 30 to 34 |
| TX | tx_ser84 | every bit | abutting tx_ser41, y 34 to 38 |
| TX | tx_div2g | every bit | abutting tx_ser84, y 38 to 40 |
| TX | tx_rstsync flops and root | clock bit | y 40 to 44, root of the reset tree |
| TX | reset tree repeaters | between columns | spine repeaters at x = ±45, ±90, ±135, ±180; b1 at ±225; halfway repeaters at ±175, ±275; b2 at ±125, ±325; tees at ±75, ±175, ±275, ±375 |
| RX | pad_esd, bump and rx_term | every bit, clock bit | x 25, y 0 to 25 |
| RX | rx_calsw | every bit | x 25, y 25 to 30, at the centre of the bus |
| RX | 16 rx_slicer and the monitor | every bit | along the bus at y 30 to 45, phase groups p0, p90, p180, p270 at x 0 to 12.5, 12.5 to 25, 25 to 37.5, 37.5 to 50; monitor with p0 |
| RX | rx_dfemux | every bit | one beside each phase group, y 45 to 50 |
| RX | rx_vref | every bit | x 15 to 35, y 50 to 65 |
| RX | rx_ckloc | every bit | x 25, y 65 to 70, at the tree leaf |
| RX | rx_retime | every bit | x 20 to 30, y 70 to 75 |
| RX | rx_demux (5) | every bit | x 10 to 40, y 75 to 80, beside the word logic |
| RX | rx_ckbuf, rx_dly, rx_div4p, rx_div2g | clock bit | abutting in that order from the clock pad, y 25 to 60 |
| RX | rx_cktree root | clock bit | y 60 |

The routes longer than 10 µm are listed below. Each is simulated as distributed RC with the kit's layer
resistance (M4 20.3 Ω/µm, M6 11.9 Ω/µm) and 0.18 fF/µm, times wire_scale, and every other net carries
0.15 fF × wire_scale. Blocks listed as abutting have no route over 10 µm between them.

| Die | Route | From, to | Layer | Length (µm) |
|---|---|---|---|---|
| TX | reset spine | tx_rstsync root to b1, each side | M6 | 225, in five runs of 45 |
| TX | reset branch | b1 to b2, two a side | M6 | 100, repeated halfway |
| TX | reset branch | b2 to a tee, two each | M6 | 50 |
| TX | reset drop | tee to tx_div2g rst_n, two each | M6 | 25 |
| TX | reset, root to every divider | | M6 | 400 |
| RX | clock tree, six clocks (p0, p90, p180, p270, c2, c2b) | root to b1, each side | M6 | 225, repeated at most every 75 |
| RX | clock tree branches | b1 to b2, b2 to b3, b3 to rx_ckloc | M6 | 100 (repeated halfway), 50, 25 |
| RX | clock tree, root to every leaf | | M6 | 400 |
| RX | lp0, lp90, lp180, lp270, lc2, lc2b | rx_ckloc to the slicers, rx_dfemux, rx_retime and rx_demux | M4 | 25 each way from the centre |
| RX | slicer bus | rx_calsw to the 17 slicer inputs | M4 | 25 each way from the centre |
| RX | v11, v10, v01, v00, vmon | rx_vref along the slicer row | M4 | 25 each way from the centre |
| RX | DFE decisions d0, d90, d180, d270 | each rx_dfemux to the dm1 and dm2 inputs of the next two | M4 | 12.5 (next phase), 25 (two phases on), 37.5 (p270 to p0) |
| RX | decisions to the retimer | rx_dfemux d and the monitor q to rx_retime | M4 | up to 25 |

The four ck4 phases are delivered at every column by the group's clock source, which is outside the IP, so
no ck4 route is carried. The word logic's inputs and outputs (d0 to d7, and e and o of the demuxes) are
placed by the logic flow and are not in the table.

The four rx_dfemux sit in phase order along the row, so each decision runs to the next mux and on to the
one after, d180 reaches the p0 mux's dm2 25 µm the other way, and d270 passes the p90 mux's dm2 on its
37.5 µm run back to p0. With its 25 µm drop into rx_retime a decision carries 50 µm of M4 (d0, d90) or
62.5 µm (d180, d270), and the monitor's q runs 25 µm to rx_retime. rx_bit carries these routes as
generated by lane/hier.py, two RC sections a run. The netlists differ from the table in two places: the lp
and lc2 routes run 50 µm from one end with their loads lumped at the far end (pessimistic), and the
rx_cktree cell spans 375 µm to its farthest leaf instead of 400 µm. The slicer bus runs 25 µm each way from rx_calsw at its
centre, in two sections a side (rx_bit, and the offset bench's copy).

### 3.1 Bump map and supply

The bumps of the group stand ahead of the columns in a staggered array at the package's bump pitch of
100 µm. Rows lie 86.6 µm apart and alternate rows are offset by 50 µm, so a pair of rows holds exactly one
bump in front of each of the seventeen columns. Row 1 is centred at y = −50 µm, 62.5 µm ahead of the pad
centres, and row k at y = −50 − 86.6 (k − 1) µm. Rows 2 and 3 hold the signals (d for a data bit, ck for the
forwarded clock), each in front of its own column, and the supply rows 1 and 4 to 6 alternate their rails
so that every signal bump touches return bumps. The TX die's map is given below by row and column centre x
(µm).

| TX row | y (µm) | -400 | -350 | -300 | -250 | -200 | -150 | -100 | -50 | 0 | 50 | 100 | 150 | 200 | 250 | 300 | 350 | 400 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -50 | vss |  | vdd |  | vss |  | vdd |  | vss |  | vdd |  | vss |  | vdd |  | vss |
| 2 | -137 |  | d |  | d |  | d |  | d |  | d |  | d |  | d |  | d |  |
| 3 | -223 | d |  | d |  | d |  | d |  | ck |  | d |  | d |  | d |  | d |
| 4 | -310 |  | vss |  | vdd |  | vss |  | vdd |  | vdd |  | vss |  | vdd |  | vss |  |
| 5 | -397 | vdd |  | vss |  | vdd |  | vss |  | vdd |  | vss |  | vdd |  | vss |  | vdd |
| 6 | -483 |  | vdd |  | vss |  | vdd |  | vss |  | vss |  | vdd |  | vss |  | vdd |  |

The RX die carries the clock rails, vdd_ck and vss_ck, on bumps of their own next to the clock column.
Its map is given below in the same form.

| RX row | y (µm) | -400 | -350 | -300 | -250 | -200 | -150 | -100 | -50 | 0 | 50 | 100 | 150 | 200 | 250 | 300 | 350 | 400 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -50 | vss |  | vdd |  | vss |  | vss_ck |  | vdd_ck |  | vss_ck |  | vss |  | vdd |  | vss |
| 2 | -137 |  | d |  | d |  | d |  | d |  | d |  | d |  | d |  | d |  |
| 3 | -223 | d |  | d |  | d |  | d |  | ck |  | d |  | d |  | d |  | d |
| 4 | -310 |  | vss |  | vdd |  | vss |  | vdd_ck |  | vdd_ck |  | vss |  | vdd |  | vss |  |
| 5 | -397 | vdd |  | vss |  | vdd |  | vss |  | vss_ck |  | vss |  | vdd |  | vss |  | vdd |
| 6 | -483 |  | vss |  | vdd |  | vss |  | vdd |  | vdd |  | vss |  | vdd |  | vss |  |

The count of each kind and its reason are given below.

| Die | Bumps | Count | Reason |
|---|---|---|---|
| TX, RX | d, ck | 16, 1 | one a signal |
| TX | vss, vdd | 17, 17 | each signal bump touches a vdd and a vss bump, so every driver's pad current returns beside it, and the sixteen drivers' steps of up to 135 mA see 8.8 pH on each rail |
| RX | vss | 16 | the sixteen terminations return up to 110 mA through vss |
| RX | vdd | 12 | the sixteen receivers' data paths draw about 11 mA |
| RX | vdd_ck, vss_ck | 3, 3 | the clock path and the sixteen rx_ckloc draw about 13 mA, the same in every cycle |
| TX | clock lane | none of its own, on vdd and vss | The forwarded clock is launched with the same supply-induced delay as the data, and needs no bumps of its own. On rails of its own (three bumps a rail, 0.5 nF) a short deck at ss put its crossings at the RX pad at 0.5 ps rms against 0.8 ps, with no measurable change in the data crossings against the clock's (3.7 against 3.8 ps rms). |

Each signal bump reaches its pad over a 2 µm route on the kit's Pad layer, straight ahead for row 2
(150 µm) and around the row-1 bump in its way for row 3 (about 310 µm). At an estimated 0.1 fF/µm the
routes add 15 and 31 fF, which the package model's bump section (150 pH and 45 fF) stands for together
with the bump. The supply runs on M7, M8 and M9, each data rail on 40 % of each layer's tracks. At 0.40 Ω
per square a layer (the kit's M7 figure of 12.5 Ω/µm at 32 nm, taken for M8 and M9 as well), a data rail's
grid has 0.33 Ω per square, and from row 1 to the circuits (80 µm over the group's 850 µm) it comes to
31 mΩ, about 40 mΩ with the spreading from bumps 200 µm apart on one rail (60 mΩ for the RX die's vdd,
which has two bumps in row 1). The clock rails take 25 % of each layer in the 200 µm around the clock
column, 0.53 Ω per square, and reach the clock path 95 µm behind row 1 through 250 mΩ each.

Decap fills the band from the pads to just beyond row 3 (y = 0 to −240 µm, 0.204 mm² a die), under the
signal routes. It is built as the kit's DECAPx10 cell (ten NMOS and ten PMOS of three fins in
1.188 × 0.27 µm), whose gate capacitance bench/decap.sp measures on the kit's devices (the cell's twenty
devices with their gates biased on): 3.96 fF at tt, 3.28 fF at ss and 4.93 fF at ff, so 12.3, 10.2 and
15.4 fF/µm². The cells fill 80 % of the band, the rest holding well taps and the grid's via stacks, and the
supply model takes the ss density, 8.2 fF/µm², at every corner. Its series resistance is about a third of the
grid's loop resistance across the band (a distributed RC line), with the cells' own channel resistance
negligible beside it. The gate leakage is 33 pA a cell at ss, about 10 µA a nF. The area under rows 4 to 6
(0.25 mm²) could hold about 2 nF more behind the grid and is left out of the model. The decap of each rail pair is given below.

| Die | Rail pair | Area (mm²) | Decap at ss (nF) | Series R (mΩ) |
|---|---|---|---|---|
| TX | vdd, vss | 0.204 | 1.6 | 80 |
| RX | vdd, vss | 0.156 (the band without its central 200 µm, which carries the clock rails' straps) | 1.3 | 80 |
| RX | vdd_ck, vss_ck | 0.060 (a strip 70 µm deep behind the columns, along the tree and the rx_ckloc) | 0.5 | 100 |

The supply model (channel/pdn.sp) takes every value of each rail pair from the table below, and
tests/test_pdn.py compares the two. Each bump is the package model's bump and via section, 150 pH, with
40 mΩ for the joint and its via, and the bumps of a rail are lumped in parallel. Both clock rails sit at the
corner's supply and ground, as the data rails do.

| Subcircuit | Rails | vdd bumps | vss bumps | L a bump (pH) | R a bump (mΩ) | vdd grid (mΩ) | vss grid (mΩ) | Decap (nF) | Decap R (mΩ) |
|---|---|---|---|---|---|---|---|---|---|
| pdn_tx | vdd_tx, vss_tx | 17 | 17 | 150 | 40 | 40 | 40 | 1.6 | 80 |
| pdn_rx | vdd_rx, vss_rx | 12 | 16 | 150 | 40 | 60 | 40 | 1.3 | 80 |
| pdn_ck | vdd_ck, vss_ck | 3 | 3 | 150 | 40 | 250 | 250 | 0.5 | 100 |

The receive clock path (the clock pad's rx_term, rx_ckbuf, rx_dly, rx_dcc, rx_div4p, rx_dcd, rx_div2g,
rx_cktree and every rx_ckloc) runs on vdd_ck and vss_ck, so that neither the data path's current nor the
terminations' return reaches it. On the TX die the clock lane's tx_ser41 and tx_drv stay on the data rails
(table above).

In the package the clock trace runs between two shield traces, each grounded to vss at the TX die and to
vss_ck at the RX die, in place of the two data traces that a column pitch would put beside it. The clock
column's bumps keep their places. Without the shields the clock trace's two neighbours moved the leaf edges
more than anything else under worst-case switching (68 % of lp0's spread at ss, doc/failures.md 4.21).

Under worst-case switching in the lane (section 4; runs lane-ss-3, lane-tt-2 and lane-ff-1 of this tree,
schematic), the TX rails move together against the package by 197, 289 and 282 mV p-p at ss, tt and ff, and
apart by about 10 mV. The clock rails' difference moves by 4.9, 6.3 and 7.4 mV p-p with the clock path's own
ripple, and its mean over each 8 UI (the period of c2) by 0.29, 1.00 and 0.22 mV, most of it the settling
after the receive clock path starts.

## 4 Lane

The lane deck holds one data bit at the farthest tree leaf and the clock lane, the data trace with two
driven neighbours and the clock trace between two grounded shields, and the bump-map supply of each die
(section 3.1). It holds 2969 transistors. Every run carries worst-case switching: the fifteen other bits
switch together, each drawing the lane bit's own measured transmit current on the TX die and returning its
termination current through vss_rx, and their receivers and rx_ckloc copy the lane bit's own currents on
vdd_rx and vdd_ck. Both neighbours of the data trace carry the complement of the victim's data, 15 ps ahead
of its edges, which the transmit run's pulses show closes the eye most within the ±15 ps window of skew
between bits; they start at the driver timing of the model's neighbours. The runs below come from the lane
bench of this tree on the codes that the training logic found on the link model at the same corner
(`scripts/lane.py CORNER --codes model`, runs lane9-tt, lane9-ss and lane9-ff), each sending PRBS7 for 182 UI
and comparing 127 bits with those sent; a run this short proves no low error rate. Taps are string taps
(tap k is (6+k)/148 of vdd), and the delay code is coarse, fine. The model's eye is taken at the same codes,
bits and neighbour alignment, with the lane's measured spread of its sampling edges and threshold lines in
place of the stated deterministic jitter.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors (127 compared) | 0 | 0 | 0 |
| eye height, lane (mV) | 141.6 | 131.8 | 146.8 |
| eye height, model at the same codes, bits and spread (mV) | 152.5 | 132.1 | 157.6 |
| model against lane on eye height (%) | 7.7 | 0.2 | 7.3 |
| eye of p0 / p90 / p180 / p270 over its own bits (mV) | 150.4 / 150.1 / 151.4 / 157.2 | 139.4 / 136.2 / 145.6 / 134.4 | 154.7 / 160.8 / 160.7 / 170.2 |
| energy (pJ/bit) | 0.255 | 0.240 | 0.276 |
| TX rails against the package, vdd_tx / vss_tx p-p (mV) | 305 / 301 | 210 / 208 | 314 / 311 |
| clock rails' difference, p-p / mean over 8 UI p-p (mV) | 6.3 / 0.80 | 4.6 / 0.29 | 8.6 / 1.03 |
| lp0 edge spread, rms / p-p (ps) | 0.86 / 3.15 | 1.62 / 6.75 | 0.68 / 2.62 |
| delay code, duty code | 2, 8, 31 | 1, 25, 25 | 2, 23, 31 |
| CPU s a UI, PRBS run of 182 UI | 3.05 | 2.71 | 3.05 |
| CPU minutes, whole run | 12.4 | 11.3 | 12.5 |

The CPU figures come from runs that shared the machine with up to seven other simulations. The clock rails'
8-UI mean moves by at most 1.03 mV under worst-case switching, within the 2.2 mV that the plan allows. The
lane has no mismatch; the clock path's mismatch is the model's (section 9).

The plots below fold each phase's slicer bus node over two UI around that phase's sampling edges in runs
lane9-tt and lane9-ss, with the four thresholds (scripts/plot_eye.py).

![Eye at tt](plots/eye_tt.png)
![Eye at ss](plots/eye_ss.png)

With the first lane's seeded aggressors (each neighbour its own PRBS7, the other bits' transitions drawing an
averaged charge) and the bus fed from one end, the lane made 0 errors at every corner with eyes of 145.1,
140.4 and 152.0 mV (runs lane5-tt, -ss and -ff). On that supply plan (6 vdd and 6 vss bumps a die, 160 pF)
worst-case switching made 8 errors of 127 at ss (doc/failures.md 4.10).

## 5 Transmitter

Each bit has its own tx_div2g abutting its tx_ser84, so ck2 has no route and every divider carries one bit's
load. The reset is synchronised once at the clock bit (tx_rstsync, first flop on ck4_0, second on ck4_180)
and sent on a matched, repeated M6 tree, and every divider first toggles on the next ck4_0 edge. A release
that reaches a divider at least 10 ps before a ck4_0 edge is taken on that edge, and one that arrives 2 ps or
less after it waits for the next, so the tree's skew between bits, ck4 delivery included, must stay inside
that window. The transmitter figures below come from the tx_* block decks, with sixteen bits' load on the
reset tree.

| Figure | Deck | tt | ss | ff |
|---|---|---|---|---|
| reset release after the preceding ck4_0 edge (ps) | tx_rstsync | 39.7 | 82.9 | 14.3 |
| margin to the divider's aperture (ps) | tx_rstsync | 37.7 | 80.9 | 12.3 |
| ck4_0 to ck2 delay (ps) | tx_div2g | 32.5 | 41.5 | 27.3 |
| ck2 to ck2b skew (ps) | tx_div2g | 3.5 | 4.3 | 3.1 |
| q change after ck4_0 (ps) | tx_bit | 41.8–49.2 | 54.3–63.3 | 34.5–41.1 |
| setup / hold at tx_ser41 (ps) | tx_bit, tx_ser41 | not run | 113.7 / 60.3 | 138.9 / 40.5 |
| duty error of 1010 at the pad (ps) | tx_ser41 | 0.52 | 0.29 | 0.66 |
| output resistance, high / low (Ω) | tx_drv | 48.9 / 48.9 | 47.6 / 50.7 | 53.0 / 49.9 |
| swing into 50 Ω, before the package (mV) | tx_drv | 355 | 318 | 383 |
| driver energy at 50 % density (pJ/bit) | tx_drv | 0.182 | 0.176 | 0.188 |
| divider energy (fJ/bit) | tx_div2g | 0.90 | 0.79 | 1.12 |
| pattern errors, 64 bits, sixteen bits' reset load | tx_bit | 0 | 0 | 0 |

The setup and hold at tx_ser41 are the tx_bit q times against the window in which tx_ser41 takes a q change
(−6 to 177 ps after ck4_0 at ss, −6 to 180 ps at ff, bisected to 2 ps on the tx_ser41 deck).

tx_ser84 takes d0 to d3 while ck2 is low and sends them while ck2 is high, and takes d4 to d7 while ck2 is
high and sends them while ck2 is low, so a word leaves in order, d0 first, only when it changes while ck2 is
low. The word logic therefore changes d0 to d7 while ck2 is low: its tx_clk2g is ck2b, and it launches tx_d
on the rising edge of ck2b, at the start of ck2's low half. A word that changed while ck2 is high would
leave with d4 to d7 ahead of d0 to d3, and the PRBS checker at the far end would see errors in every word.
The tx_bit and tx_ser84 decks change the word 62.5 ps (one UI) before the ck4_0 edge that raises ck2, that
is 187.5 ps into ck2's 250 ps low half, with 15 ps edges. No deck of this tree launches the word at the
start of the low half as the logic does; there the hold of d4 to d7 against the ck2 fall that closes their
latch is the logic's clock-to-output delay and route.

## 6 Package

The package model is a 25 mm coupled three-line RLGC ladder of 50 sections with skin and dielectric
branches, bump and via transitions placed to echo into h1 and h2, and 120 fF × cscale of pad and ESD at each
end. The data trace's two neighbours are driven data traces; the clock trace's two neighbours are the
grounded shields of section 3.1, in the same model with their ends tied to the dies' ground rails. Its figures below come from bench/channel.sp, driven by an ideal 0 to vdd source behind 50 Ω.

| Figure | tt | ss | ff |
|---|---|---|---|
| loss at 4 / 8 / 16 GHz (dB) | 5.06 / 7.98 / 12.69 | 5.08 / 8.06 / 12.89 | 5.04 / 7.91 / 12.51 |
| c0 / h1 / h2 / pre-cursor (mV) | 214.4 / 44.7 / 16.5 / 5.0 | 203.0 / 42.6 / 15.6 / 5.2 | 225.8 / 46.5 / 17.2 / 5.4 |
| far-end crosstalk, % of c0 | 5.0 | 4.9 | 5.1 |
| delay (ps) | 188.5 | 189.5 | 188.0 |

![S21 of the victim](plots/channel_s21.png)
![Pulse response](plots/channel_pulse.png)

## 7 Receiver

The receiver figures below come from the rx_* block decks. The phase eye bench (scripts/phase_eyes.py,
runs phases-tt, -ss and -ff) drives rx_bit alone through 50 Ω with the receive pad's response to PRBS7 sent
four times, so that every phase samples all 127 patterns, on ideal rails and one set of stand-in codes;
its eyes are not the lane's.

| Figure | Deck | tt | ss | ff |
|---|---|---|---|---|
| systematic offset at code 32 (mV) | rx_slicer | 0.0 | −4.0 | 2.5 |
| trim range (mV) | rx_slicer | −85 / +42 | −97 / +26 | −72 / +39 |
| trim step at 50 / 200 / 370 mV (mV/LSB) | rx_slicer | 2.96 / 2.01 / 1.26 | 2.83 / 1.95 / 1.26 | 2.71 / 1.76 / 1.13 |
| clk to q, 5 mV, at 50 / 200 / 370 mV (ps) | rx_slicer | 30.0 / 32.0 / 46.0 | 40.1 / 43.0 / 61.6 | 24.4 / 24.9 / 32.5 |
| kickback on a 0.5 pF line behind 5 kΩ (mV p-p) | rx_slicer | 0.51 | 0.38 | 0.74 |
| energy per decision (fJ) | rx_slicer | 4.5 | 4.1 | 4.9 |
| dm1 to d hand-off on the floorplan's routes, 50 % / settled (ps) | rx_dfemux | 25.8 / 37.4 | 34.7 / 50.0 | 20.5 / 30.3 |
| ck to d when the latch opens on a new dm2 (ps) | rx_dfemux | 51.4 | 66.6 | 42.1 |
| candidate input / clock pin charge (fF) | rx_dfemux | 1.28 / 0.40 | 1.16 / 0.35 | 1.48 / 0.46 |
| ring errors, 36 bits | rx_dfemux | 0 | 0 | 0 |
| retimer r delay after lp180 (ps) | rx_retime | 31.1–33.3 | 41.7–45.9 | 24.4–25.6 |
| tap error, codes 0, 1, 31, 32, 62, 63 (mV) | rx_vref | 0.023 | 0.224 | 0.010 |
| threshold disturbance at sampling, real slicers (mV) | rx_vref | 0.61 | 0.48 | 0.92 |
| one-tap settling to 1 mV, worst (ns) | rx_vref | 20.1 | 31.4 | 13.6 |
| string current (µA) | rx_vref | 236 | 264 | 216 |
| pad switch on-resistance at 50 / 200 / 370 mV (Ω) | rx_calsw | 43 / 54 / 119 | 59 / 79 / 211 | 34 / 40 / 70 |
| pad to far slicer bandwidth, pad at 0.3 / 0.37 V (GHz) | rx_calsw | 63.7 / 51.9 | 53.0 / 38.1 | 70.4 / 63.3 |
| calibration level error, idle pad at 0 V (mV) | rx_calsw | −0.26 | −2.98 | −0.11 |
| termination (Ω), return loss at 8 GHz with the pad (dB) | rx_term | 50, 16.5 | 42.5, 15.1 | 57.5, 16.3 |
| root to farthest leaf delay (ps) | rx_cktree | 88.1 | 102.1 | 81.9 |
| leaf to leaf skew of p0 / of c2 (ps) | rx_cktree | 0.018 / 0.42 | 0.034 / 0.54 | 0.012 / 0.36 |
| t0 to t90 spacing (ps) | rx_cktree | 62.50 | 62.50 | 62.50 |
| leaf to lp delay, before lc2 was retimed (ps) | rx_ckloc | 13.6 | 17.3 | 11.6 |
| coarse steps at the clock rails' supply, settled (ps) | model_dly (runs mb of the delay-line work) | 48.3 / 49.9 / 53.1 | 82.2 / 87.2 / 92.9 | 27.5 / 28.5 / 30.0 |
| fine range at coarse 0 / 1 / 2 / 3 (ps) | model_dly (same runs) | 51.9 / 54.6 / 57.2 / 58.6 | 90.9 / 95.4 / 97.3 / 96.7 | 29.0 / 30.2 / 31.7 / 32.2 |
| mean fine step at coarse 0 / 3 (ps) | model_dly (same runs) | 1.67 / 1.89 | 2.93 / 3.12 | 0.94 / 1.04 |
| range, coarse and fine (ps) | model_dly (same runs) | 209.9 | 358.9 | 118.3 |
| fine step min / max (ps), monotonic, every coarse step inside the fine range | rx_dly (runs rxdly-v7) | 1.50 / 1.92, yes, yes | 2.67 / 3.24, yes, yes | 0.83 / 1.08, yes, yes |
| duty step near code 32 (ps of p0 to p90) | model_duty (runs mb9) | 1.03 | 1.12 | 1.04 |
| p0 to p90 less one UI at duty code 32, behind the clock lane (ps) | model_clock (runs mb9) | +1.7 | +8.5 | +1.9 |
| corrector range about code 32, nominal path (ps) | duty bench (runs duty9) | −36.6 / +39.2 | −39.6 / +24.0, no clock above code 48 | −35.1 / +34.2 |
| p0 to p90 after the duty step over eight mismatch seeds (ps) | duty bench (same runs) | 61.15 to 64.49 | 3 seeds lose the clock; the others 58.3 to 66.4 | 61.70 to 64.24 |
| detector residual after chopping, worst seed (ps) | duty bench (run duty-tt2 of the duty work) | 0.56 | not run | not run |
| p0 to p90 / p90 to p180, from ideal ck8 (ps) | rx_div4p | 62.63 / 62.36 | 62.65 / 62.33 | 62.60 / 62.39 |
| output swing in reset (mV), first phase pulse after release (ps) | rx_clock_reset | 3.0, 124.5 | 2.8, 123.5 | 3.3, 124.2 |
| lc2 after lp180 at the leaf loads (ps), setup / hold at the demux (ps) | rx_clock_demux | 92.1, 58.8 / 189.0 | 100.9, 55.0 / 190.8 | 87.3, 61.7 / 187.1 |
| ck8 to p0 delay (ps), duty of p0 (%) | rx_div4p | 16.0, 50.0 | 19.7, 50.3 | 13.7, 49.8 |
| p0 to c2 delay (ps), duty of c2 (%), c2 to c2b skew (ps) | rx_div2g | 25.0, 50.5, 2.5 | 32.7, 50.8, 4.0 | 20.2, 50.3, 1.7 |
| p0 to p90 over the codes run, duty code 32 (ps) | rx_dly_div4p | not run | 55.1 to 62.4 | not run |
| p0 to p90 behind the clock lane, package and rx_ckbuf (ps), ck8 duty (%) | rx_ckbuf, with the thermometer rx_dly that was not taken | 63.64, 50.9 | 65.12, 52.5 | 64.43, 51.8 |
| shortest pulse on ck8 / p0 / c2 after code jumps (ps) | rx_dly_div2g | not run | 42.9 / 108.3 / 218.5 | not run |
| eye of p0 / p90 / p180 / p270 on the same 127 patterns (mV), spread | phase_eyes (runs phases) | 171.4 / 170.7 / 174.9 / 170.0, 4.9 | 156.4 / 154.6 / 157.6 / 154.8, 3.0 | 184.1 / 182.5 / 188.6 / 181.1, 7.5 |

## 8 Training logic

The training logic is SystemVerilog in rtl/, top module bedeye_logic for sixteen bits, with one 32-bit word a
bit at 500 MHz and 2 GHz gearboxes next to tx_ser84 and rx_demux. It trains from reset in six steps (offset,
sweep, adapt, re-sweep, re-adapt, re-trim), each with a time-out and a status bit, and rtl/README.md gives its
design, the adaptation and the sweep. The duty step runs beside the offset step and the sweep waits for it:
from the code it holds, it walks rx_dcc's code one step a word with the detector's chop low until the
detector's decision flips, then with chop high until that decision flips, and keeps the code nearest the
mean of the two flips, which cancels the detector's own offset. The sweep counts its positions in half fine
codes, with each coarse code's step and the half width that it assumes when it sees one edge written at
configuration from the delay table, and it flags a centre set from one edge. On the block figures of this
tree the whole training took 45.9, 86.1 and 89.4 µs at tt, ss and ff (model bench, runs mb9; at ss and ff
a round of re-sweep and re-adaptation followed, which takes two passes), and at most 167 µs in any case of
the logic bench, against 250 µs. The logic bench runs 38 cases: among them a step time-out with no data, a short sweep time-out, DFE bypass entered and left after
training, a start written during training, two cases where calibration cannot succeed, which check that the
rest of training runs to its end, a duty error of 21 ps at ss with 2 ps of detector offset (code within 0.16
of a step of the ideal), a duty error beyond the range (range_end set, training completes), and eight cases
at ff with the clock path's fixed delay stepped across one UI, each centred within 0.015 UI or flagged from
one edge, and six seed cases, which train at each noise seed from 1 to 30 at tt, ss and ff, three on the
corner cases' figures and three on the figures that the model bench measures from the schematic of this tree
(tests/cases/logic/measured_*.fig, written by scripts/case_figures.py), and give the worst threshold error of
the 180 trainings to the thresholds_seeds row. All 38 pass (4.97 mV worst over the seeds). The logic bench's
corner figures keep the delay tables of runs mb4 with duty figures assumed by model/synth_figures.py, as
their files say. Synthesis with Yosys and the kit's RVT libraries at
the slow corner gives 62,060 cells and 9,770 flip-flops, against the plan's 20,000 cells (`make cells`).

Each bit's five rx_demux give e0 to e3, o0 to o3, em and om, and the logic takes them as rx_d[7:0] and
rx_m[1:0] of that bit, word bit i being UI i, oldest first, as below.

| Logic input | rx_d[0] | rx_d[1] | rx_d[2] | rx_d[3] | rx_d[4] | rx_d[5] | rx_d[6] | rx_d[7] | rx_m[0] | rx_m[1] |
|---|---|---|---|---|---|---|---|---|---|---|
| rx_demux output | o0 | o1 | o2 | o3 | e0 | e1 | e2 | e3 | om | em |

rx_demux presents both outputs while lc2 is high: e holds its retimed stream as taken at that rising edge of
lc2, and o as taken at the falling edge before it, four UI earlier, so o holds the earlier UIs. The order
follows from the cell and is the same after every reset. The lane bench, which compares the received bits
in both orders, found this one, with no error, at tt, ss and ff (runs lane9); the other order scrambles every
word.

Training does not track temperature. The codes hold at the die temperature at which they were found, so the
host trains again after that temperature moves: in the transistor lane at ff with worst-case switching, the
codes that the logic found at 0 °C gave no error and a 146.8 mV eye at 0 °C (run lane9-ff) and, with the die
at 100 °C, 28 bit errors of 127 and an eye of 25.4 mV at the slicer input (run lane9-ff-t100). The receive
clock path is several hundred ps long and nothing in the data path matches it, so its delay, and with it the
sampling point, moves with temperature; the errors at 100 °C were not traced further. Training runs only after
reset or on a start.

The whole logic, its register port included, runs on the received word clock. When that clock stops,
training and the registers hold and no time-out fires, and there is no status bit for it. A training with a
running clock ends within 250 µs of its start, so a host that still sees train_done low 250 µs after a start
must take the received clock as lost (rtl/README.md, section 2).

### 8.1 Registers

All registers are 32 bits wide at the byte addresses below. Unused bits read zero, and an access to an
unmapped address or a write to a read-only register answers with pslverr. Registers 0x044 to 0x06C show
the bit in BIT_SELECT, except in the cycles in which the shared adaptation unit steps through the bits.

| Address | Name | Field | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x000 | ID | id | 31:0 | 0xBEDE0010 | fixed, NBITS in the low bits |
| 0x004 | CTRL | start | 0 | 0 | write 1 to start training, reads 0; during training it starts again and sets EVENTS restart |
| | | dfe_bypass | 1 | 0 | all four threshold lines on the vmid tap while set, trained thresholds kept |
| | | enable_offset | 2 | 1 | step 1 |
| | | enable_sweep | 3 | 1 | step 2 |
| | | enable_adapt | 4 | 1 | steps 3 and 5 |
| | | enable_resweep | 5 | 1 | steps 4 and 5 |
| | | enable_retrim | 6 | 1 | step 6 |
| | | enable_monitor_trim | 7 | 1 | monitor trimmed before each pattern |
| | | auto_start | 8 | 1 | train after reset |
| | | tx_enable | 9 | 1 | transmit PRBS7, else zeros |
| | | error_clear | 10 | 0 | write 1 to clear the error counters, reads 0 |
| 0x008 | STATUS | see section 6 | 31:0 | 0 | read only |
| 0x00C | BIT_FLAGS | offset | 15:0 | 0 | bit b has a trim at code 0 or 63 |
| | | level | 31:16 | 0 | bit b left an edge unused |
| 0x010 | ADAPT_FLAGS | unconverged | 15:0 | 0 | a threshold of bit b moved more than two taps in the last pass |
| | | fault | 31:16 | 0 | bit b could not form its four thresholds |
| 0x014 | PRESET | vmid | 5:0 | 26 | preset vmid tap |
| | | h1 | 14:8 | 7 | preset h1, signed taps |
| | | h2 | 22:16 | 2 | preset h2, signed taps |
| 0x018 | PEDESTAL | ones, zeros | 7:0, 15:8 | 17, −17 | signed taps |
| 0x01C | DELAY_CFG | coarse_max | 3:0 | 12 | highest coarse code; the host writes 3, rx_dly's highest, before training (section 4 of rtl/README.md) |
| | | half_width | 21:16 | 12 | half the error-free run, fine codes, until a run is seen whole; the host writes 0.375 UI over the mean fine step of coarse code 0, rounded, before training |
| 0x020 | TIMEOUT0 | offset, sweep, adapt, re-sweep | 7:0 to 31:24 | 2, 15, 52, 15 | µs, 0 turns the time-out off |
| 0x024 | TIMEOUT1 | re-adapt, re-trim, duty | 7:0, 15:8, 23:16 | 39, 2, 4 | µs |
| 0x028 | WAITS | cal_wait | 7:0 | 8 | words between trim steps and after mode changes |
| | | settle_base | 15:8 | 16 | words of every tap wait |
| | | settle_slope | 23:16 | 9 | words for each bit of the tap jump |
| | | dly_wait | 31:24 | 8 | words after the last delay move |
| 0x02C | SWEEP_CFG | code_words | 15:0 | 256 | words of a full count |
| | | move_wait | 23:16 | 2 | words between delay moves |
| | | start_wait | 31:24 | 64 | words before the first step |
| 0x030 | CAL_CFG | cal_tap | 5:0 | 36 | tap of every line in offset calibration |
| 0x034 | DELAY | coarse | 3:0 | 0 | read only |
| | | fine | 12:8 | 16 | read only |
| | | busy | 15 | 0 | sweep running |
| | | centre | 27:16 | 0 | last centre, half fine codes |
| | | one_edge | 28 | 0 | the last centre was set from one edge and the half width |
| 0x038 | EDGES | left, right | 11:0, 27:16 | 0 | last edges, half fine codes |
| 0x03C | SCAN_CFG | scan_words | 15:0 | 32 | words of a scan count |
| 0x040 | BIT_SELECT | bit | 3:0 | 0 | bit shown by 0x044 to 0x06C |
| 0x044 | TRIM0 | slicers 0 to 4 | 29:0 | 32 each | 6 bits a slicer, slicer k at 6(k − 0) |
| 0x048 | TRIM1 | slicers 5 to 9 | 29:0 | 32 each | |
| 0x04C | TRIM2 | slicers 10 to 14 | 29:0 | 32 each | |
| 0x050 | TRIM3 | slicers 15, 16 | 11:0 | 32 each | slicer 16 is the monitor |
| 0x054 | TAPS | c11, c10, c01, c00, cm | 29:0 | 36 each | 6 bits a tap, c11 in 5:0 |
| 0x058 | VMID_H1 | vmid, h1 | 9:0, 25:16 | 0 | signed eighths of a tap |
| 0x05C | H2 | h2 | 9:0 | 0 | signed eighths of a tap |
| 0x060 | EDGES_A | 111, 110, 011, 010 | 5:0, 13:8, 21:16, 29:24 | 0 | edge taps as searched, before the half-tap move |
| 0x064 | EDGES_B | 101, 100, 001, 000 | 5:0, 13:8, 21:16, 29:24 | 0 | edge taps as searched, before the half-tap move |
| 0x068 | BIT_STATE | edge_ok | 6:0 | 0 | usable edge, 111 to 001 in the order of 0x060 and 0x064 |
| | | converged | 7 | 0 | |
| | | level_flag | 8 | 0 | |
| | | adapt_fault | 9 | 0 | |
| | | trim_fail | 26:10 | 0 | one bit a slicer |
| | | edge_ok_000 | 27 | 0 | usable edge of 000 |
| 0x06C | ERRORS | error_words | 15:0 | 0 | words with a PRBS error, saturating |
| 0x070 | EVENTS | restart | 0 | 0 | training was begun again by a start written while it ran; cleared by a start taken when idle or finished |
| 0x074 | DUTY_CFG | settle | 7:0 | 16 | words after each duty code or chop change |
| | | strobes | 11:8 | 7 | decisions a code, majority taken |
| | | skip | 16 | 0 | leave the duty step out |
| 0x078 | DUTY | code | 5:0 | 32 | duty code; a write sets it while the step is not running, one step a word |
| | | done | 8 | 0 | read only, the duty step finished |
| | | range_end | 9 | 0 | read only, no flip before code 0 or 63 |
| | | timeout | 10 | 0 | read only, the duty step was stopped by its time-out |
| 0x07C | DELAY_STEP0 | coarse steps 0 to 4 | 29:0 | 24 each | 6 bits a step, half fine codes from coarse code k to k + 1 at 6k; the host writes steps 0 to 2 from rx_dly's table before training |
| 0x080 | DELAY_STEP1 | coarse steps 5 to 9 | 29:0 | 24 each | |
| 0x084 | DELAY_STEP2 | coarse steps 10 to 14 | 29:0 | 24 each | |

### 8.2 Status

STATUS holds the bits below. In each 6-bit step field, bit 0 is the offset step and bit 5 the re-trim.

| Bits | Field | Meaning |
|---|---|---|
| 0 | busy | training running |
| 1 | done | training finished (also the irq and train_done outputs) |
| 2 | fail | a step failed or the monitor trim hit a range end (also train_fail) |
| 5:3 | step | current step, 7 when finished |
| 11:6 | step_done | step finished |
| 17:12 | step_fail | step failed or timed out; for steps 4 and 5, in their last round |
| 23:18 | step_timeout | step stopped by its time-out in any round |
| 24 | monitor_trim_fail | a monitor trim ended at code 0 or 63 |
| 27:25 | passes | adaptation passes of the last adaptation |
| 29:28 | rounds | re-adapt rounds |
| 30 | sweep_empty | the last sweep found no error-free code |
| 31 | sweep_moved | the last sweep moved the delay code |

## 9 Link model

The link model (model/) is C++ around the Verilated training logic for all sixteen bits. It runs bit by bit:
the logic's tx_d bits enter each bit's history, the bus voltage at each phase's sampling instant is the sum of
the victim's pulse response and both neighbours' crosstalk, and seventeen slicers a bit decide with their
offsets, trim law and thresholds taken from the string taps, through the loop-unrolled selection. The duty
detector is its equation: p0 to p90 is one UI plus the measured duty error plus the code's steps from 32,
compared with p90 to p180 plus the detector's offset, which changes sign with chop, and p90 and p270 move
with the trained duty code. Its figures come from block decks that the model bench (scripts/model.py) runs at
the corner: the pulse and crosstalk responses at the slicer bus through tx_ser41, tx_drv, the package and a
copy of rx_bit in which one candidate slicer a phase is simulated and controlled sources repeat its pin
currents and decision for the other three (model_pulse), the clock path's delay, phase errors and duty error
behind the clock lane on the clock rails' bump and grid supply with the other fifteen leaves' current, read
at the far end of each leaf route (model_clock), the duty corrector's step and the detector's decision point
(model_duty), the hand-off with the next phases and the retimer as load (model_handoff), the string taps
(model_taps), the delay table at the clock rails' mean supply with the fine range at every coarse code
(model_dly), and the slicer's offset, trim law and clk to q from halving searches (model_slicer).

Three decks that feed the timing margin alone cost 12 to 18 CPU minutes a corner, so they run outside CI
(`make clock-table`) at the delay code that training finds, and bench/clock_table.json keeps their figures
with a hash of every cell and deck that they read; the model bench refuses a row whose files have changed.
They are the whole clock path's mismatch over eight fixed seeds (model_phase: the clock lane's serialiser and
driver, a lumped package line, rx_term, rx_ckbuf, rx_dly, rx_dcc, rx_div4p with rx_dcd, rx_div2g, rx_cktree
and rx_ckloc, 15 mV on every device, each seed's duty code from the duty step's rule), the clock path's
jitter with the sixteen bits switching worst-case on the bump-map rails (model_jitter), and the slicer's
aperture, the 10 to 90 % width of its sampled weight of a 4 ps pulse swept across the clock edge
(model_aperture).

The model states the noise and jitter below, because ngspice's devices are silent in transient. They enter
the bit-by-bit run and the statistical eye alike, except the last four, which only the statistical eye takes.

| Parameter | Value | Source |
|---|---|---|
| input-referred noise | 1.5 mV rms, Gaussian | stated |
| random jitter, RX clock path and TX | 0.3 ps rms, Gaussian | stated |
| deterministic jitter beyond ISI and crosstalk | 0.05 UI p-p, dual Dirac | stated |
| quadrature error of each phase | measured, per phase, at the trained duty code | model_clock, model_duty |
| residual slicer offset of each phase | mean over 20 seeds: −2.0 to +13.5 mV on p0 to p180, −5.3 to −6.6 mV on p270 | offset bench runs offset5 (bench/offset_residuals.txt) |
| clock path mismatch after the sweep's centring | 3-sigma over dies of sixteen bits and four phases, shared by phase in proportion to its sigma, off each side | model_phase |
| clock jitter under worst-case switching | three times the worst leaf phase's rms, off each side | model_jitter |
| slicer aperture | half of it off each side | model_aperture |
| supply noise on the bus | not modelled | |
| bits switching | 16, both neighbours of every bit | |

The thresholds row compares the adapted thresholds of every bit with an exhaustive search that sweeps each
threshold over the 64 taps (continued past the string's ends in its own steps) with 2^15 bits a tap and keeps
the centre of the error-free range, and takes the worst. The search runs on 127 windows of the post-training
record, 4 UI apart with the same noise draws, and the row is their median; the spread of the windows is
printed beside it. The timing margin is read on the nearer side of each phase's own statistical eye of each
bit at an estimated BER of 1e-12, less the terms above, and the worst is taken. When a seed of the mismatch
deck passes no clock, the margin over dies is that of a closed eye (−0.5 UI), and the survivors' figure is
printed beside it. The figures below come from the model bench of this tree at each corner (runs mb9-tt,
mb9-ss and mb9-ff, `python3 scripts/model.py CORNER`, schematic block decks and the clock table's rows,
model).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| training, reset to trained (µs) | 45.9 | 86.1 | 89.4 | 250 |
| threshold error against the exhaustive search, median of 127 windows (mV) | 4.73 | 4.49 | 2.48 | 5 |
| timing margin at 1e-12 (UI) | 0.080 | −0.5 (survivors −0.086) | −0.019 | 0.2 |
| worst bit, phase | 0, p180 | 4, p270 | 1, p270 | |
| room to the 1e-12 edge, nearer side (ps) | 19.39 | 18.33 | 9.00 | |
| sampling point against the 1e-12 eye's centre (ps) | −1.48 | +2.49 | −5.45 | |
| mismatch after centring, 3 sigma (ps) | 6.46 | 13.06 | 4.77 | |
| phase sigma p0 / p90 / p180 / p270 (ps) | 1.46 / 1.51 / 1.89 / 1.86 | 1.71 / 2.08 / 3.25 / 4.20 | 1.00 / 1.12 / 1.37 / 1.38 | |
| phase error p90 / p180 / p270 at duty code 32 (ps) | +1.19 / −0.78 / +1.40 | +9.10 / −0.08 / +7.64 | +2.29 / −0.45 / +1.29 | |
| worst single seed, half its leaf spread (ps) | 2.89 | 6.23 | 2.18 | |
| mismatch seeds that pass no clock | 0 of 8 | 4 of 8 | 0 of 8 | |
| clock jitter, worst leaf rms / p-p (ps) | 1.11 / 3.48 | 1.40 / 5.44 | 0.67 / 2.41 | |
| slicer aperture (ps) | 9.18 | 12.88 | 6.81 | |
| hand-off, settled to 10 % (ps) | 35.5 | 46.2 | 28.7 | 62.5 |
| delay code (coarse, fine), duty code | 2, 8, 31 | 1, 25, 25 | 2, 23, 31 | |

A tap is 4.73, 4.49 and 4.97 mV at tt, ss and ff. At each noise seed from 1 to 300, both on the figures
that the model bench measures at each corner and on the logic bench's corner figures, the logic places every
threshold within one tap of the exhaustive search's centre, so the row is met at every corner (the seed
cases hold seeds 1 to 30 of each). On the measured figures the worst threshold is one tap off, the most that
the row allows, at 78, 97 and 87 of the first 100 seeds at tt, ss and ff, and half a tap off at the others
(runs seeds9, model). The edges come from p0 alone and the search takes all four phases, so the row relies
on rx_dcd's equal loads, which keep p90 and p270 within 1.5 ps of each other (doc/failures.md 5.32); on the
corner figures, over seeds 301 to 500, one training of 600 (tt, seed 309) left a threshold 1.5 taps off
(doc/failures.md 5.31). The timing margin misses at every corner
(doc/failures.md 5.30 gives the terms and what is left); at tt it fell from 0.090 UI with the slicer loads of
the DFE mux (doc/failures.md 3.44). With both neighbours' coupling scaled by 0.5, 1 and
2 (crosstalk pulses scaled, exact for the linear channel), the margin of the earlier count moved from 0.261
to 0.236 and 0.108 UI at tt and from 0.219 to 0.198 and 0.183 UI at ss, and the eye width at tt from 52.4 to
50.9 and 44.7 ps (model, figures of runs mb4); a doubled coupling costs about 0.13 UI at tt.

A short bit-by-bit run proves no low error rate, and the 1e-12 figure is the statistical eye's estimate.
The training trace at ss (below) shows the delay sweep, adaptation, the re-sweep and the re-trim, and the
bathtub is that of the worst bit and phase at ss, before the terms taken off each side (the survivors'
one-sided loss, 23.7 ps, is noted in its file). Both come from the model bench's ss figures of this tree
(run mb9-ss, model, `bedeye_model train --trace --bathtub`, drawn by model/plot_training.py and
model/plot_bathtub.py). The model simulates 6.4 Mbit/s across sixteen bits
with the logic in the loop (`make -C model benchmark`, tt figures).

![Training trace at ss](plots/training_ss.png)
![Bathtub at ss](plots/bathtub_ss.png)

## 10 Energy

The lane bench splits each die supply into the bit's own parts and the parts shared by the group of sixteen,
and divides the shared power by sixteen. At tt under worst-case switching (run lane6-tt of the tree before the duty corrector; run lane9-tt of this tree gives 0.255 pJ/bit, the decision routes and their drivers included) the transmit bit, its own divider included, drew
2.80 mW (0.175 pJ/bit), the receive bit 0.47 mW on vdd_rx and its rx_ckloc 0.39 mW on vdd_ck (0.054 pJ/bit
together), and the shared transmit and receive parts 2.96 and 2.96 mW (0.023 pJ/bit after division),
0.252 pJ/bit in all against 0.9. The rx_cktree cell holds the
path to one leaf and its sibling loads, not all sixteen branches, so the lane's shared receive power leaves
part of the full tree out. The full tree draws 8.20 mA at tt (0.022 pJ/bit a bit, rx_cktree bench), so even
counted whole on top of the lane's figure it leaves 0.269 pJ/bit, and the same bench puts rx_ckloc and the
tree's share of a bit at 0.047 pJ/bit against the plan's 0.08.

## 11 CPU time

The CPU time of each bench and fault run is given below against the plan's CI budget, from one CI run on the
8-core machine (`bash .ci/run` in a fresh clone of commit e64852a, CI=true and an empty HOME; 27.5 minutes of
wall time, the spec check 1,138 s and the faults 269 s). The whole run, timed from outside, used 135.7 CPU
minutes. The lane, model, offset, duty and logic figures are the benches' own CPU sums, which count every run
they start, and the block rows are the decks' own figures; the rest is the remainder of the outside figure.

| Bench | Runs | CPU minutes a run | Total |
|---|---|---|---|
| lane: model decks without the clock table, training, transmit run, 182 UI | 6 (ss at doubled wires stops at the hand-off deck, in the remainder) | 9.7 to 11.8 | 65.5 |
| model: block decks, training, search, statistical eye on the clock table | 5 (ss at doubled wires stops early, in the remainder) | 2.2 to 2.7 | 12.1 |
| offset: 20 seeds of 17 slicers | 3 | 6.6 to 7.2 | 20.5 |
| duty: law, detector and eight seeds at their codes | 3 | 4.3 to 4.6 | 13.3 |
| block rows (tx_drv, rx_dfemux ring, rx_clock_reset) | 9 | 0.02 to 0.95 | 3.0 |
| faults: model row (3 corners of the model bench) | 3 | 2.2 to 2.3 | 6.8 |
| logic bench: 38 cases, 180 of them seeded trainings | 1 | 8.4 | 8.4 |
| reset, driver and logic faults, builds, unit tests, the stopped ss runs | | | 6.1 |
| total | | | 135.7 |

The same benches took 30 to 60 % more CPU a run in the CI run of c1e6ba9 on a machine of the same kind, which
with the logic bench run at all three corners (doc/failures.md 5.35) came to 213.4 CPU minutes: the offset
bench, unchanged between the two runs, took 10.4 to 11.5 CPU minutes a run there, so the budget's margin moves
with the machine's load.

The clock table's decks (the whole path's mismatch, the jitter and the aperture) cost 11.7 to 17.9 CPU minutes
a corner and run outside CI (`make clock-table`, section 9); CI checks that the table matches the cells and
decks it was made from. The model fault's three runs caught the thresholds row at every corner (22.3, 23.3
and 23.4 mV against 5 at tt, ss and ff). The PRBS run takes 2.3 to 2.8 CPU s a UI in that CI run, over the
plan's 2.5 at four of its six runs (signoff/pending, lane-cpu). On 2 cores the same CI would take about 85
minutes of wall time.

## 12 Open items

Every row, block, bench and fault not yet met or built stands in signoff/pending with its figure, and CI
prints the list. The binding rows among them are the timing margin (0.080, −0.5 and −0.019 UI at tt, ss and
ff, section 9 and doc/failures.md 5.30), the slicer offsets after trim (a 24 mV bound, section 7 and
doc/failures.md 3.26), the duty corrector's block rows (p0 to p90 up to 64.49 ps at tt and ff, and seeds
that lose the clock at ss) and the six rows of the logic's OpenROAD flow, which is not built, with its layout
fault. The other items are the corrector's range at ss, the detector's offsets read from transient points
rather than operating points, the slicer's trim range, the driver at the two passive crossings and the other
blocks that miss at the crossed corners, the lane's CPU a UI, the logic's cell count and the clock table's
missing row at ss with doubled wires. The stretch rows are printed by the same CI run and gate
nothing. In the CI run of e64852a the lane at 20 Gb/s and tt made 3 errors of 127 with an eye of 61.8 mV.
With doubled wires the lane made 9 errors at tt (eye 136.9 mV) and none at ff (133.6 mV), the model gave a
timing margin of −0.5 UI at tt (a mismatch seed loses its clock) and +0.005 UI at ff with hand-offs of 46.4
and 40.9 ps (the same CI run), and ss stops at the hand-off deck, where dm1 reaches the mux 82 ps into its
125 ps window behind the doubled route (doc/failures.md 3.44, 4.15 and 4.23).
