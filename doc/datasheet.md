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

The seventeen leaf blocks are listed below with their ports, in order; vdd and vss follow on every block.
Transistor counts are flattened.

| Block | Ports | Function | Devices |
|---|---|---|---|
| tx_div2g | ck4_0 rst_n ck2 ck2b | 4 GHz to 2 GHz with reset (shared) | 26 |
| tx_ser84 | d0..d7 ck2 ck2b q0..q3 | 8:4 latch-mux | 104 |
| tx_ser41 | q0..q3 ck4_0 ck4_90 ck4_180 ck4_270 dout | 4:1 mux with retiming | 92 |
| tx_drv | din pad | SST driver, 48 Ω at tt | 8 |
| rx_term | pad | 50 Ω × rscale to vss | 0 |
| rx_ckbuf | ckpad ckb | AC-coupled self-biased clock buffer (shared) | 8 |
| rx_dly | ckb fine0..fine4 coarse0 coarse1 upd ck8 ck8b | 5-bit fine and 2-bit coarse delay (shared) | 345 |
| rx_div4p | ck8 ck8b rst_n p0 p90 p180 p270 | quadrature divide-by-two (shared) | 50 |
| rx_div2g | p0 rst_n c2 c2b | 4 GHz to 2 GHz (shared) | 27 |
| rx_cktree | p0 p90 p180 p270 c2 c2b t0 t90 t180 t270 tc2 tc2b | matched tree to the farthest leaf (shared) | 120 |
| rx_ckloc | t0..t270 tc2 tc2b lp0..lp270 lc2 lc2b | per-bit phase buffers | 24 |
| rx_calsw | pad vcal cal bus | calibration switch | 4 |
| rx_slicer | in ref clk trim0..trim5 q qb | PMOS-input StrongARM with trim | 34 |
| rx_dfemux | s11 s10 s01 s00 dm1 dm2 force sel1 sel0 d db ck | candidate mux with phase latch | 40 |
| rx_vref | c11[5:0] c10[5:0] c01[5:0] c00[5:0] cm[5:0] v11 v10 v01 v00 vmon | 64-tap string, five selectors | 690 |
| rx_retime | d0..d3 m lp0..lp270 r0..r3 rm | 1:4 retimer | 158 |
| rx_demux | r lc2 lc2b e o | 1:2 demux | 42 |

rx_dfemux carries a phase clock ck beyond the plan's port list. Its latch holds each decision until the next
two phases and the retimer have used it (second review, case 1).

## 3 Lane

The lane deck holds one data bit at the farthest tree leaf and the clock lane, both traces with two driven
neighbours, and fifteen other bits switching on each die supply. It holds 2665 transistors. The
figures below come from the lane bench at each corner.

Each run below sent PRBS7 and compared 128 bits with those sent, from one `signoff run --only spec` of the
lane bench. A run this short proves no low error rate. Taps are string taps (tap k is (10+k)/140 of vdd),
and the delay code is coarse, fine.

| Figure | tt | ss | ff | tt 20 Gb/s | tt 2x wires | ss 2x wires | ff 2x wires |
|---|---|---|---|---|---|---|---|
| bit errors (128 compared) | 0 | 0 | 0 | 0 | 1 | 3 | 2 |
| first sent bit compared | 20 | 21 | 20 | 21 | 23 | 18 | 23 |
| eye height (mV) | 133.9 | 137.9 | 161.2 | 131.3 | −15.9 | −35.9 | −1.7 |
| energy (pJ/bit) | 0.241 | 0.217 | 0.264 | 0.207 | 0.261 | 0.235 | 0.288 |
| c0 / h1 / h2 at the bus (mV) | 201 / 69 / 24 | 179 / 43 / 16 | 241 / 63 / 22 | 192 / 53 / 21 | 201 / 69 / 24 | 179 / 46 / 18 | 243 / 58 / 22 |
| taps v11 / v10 / v01 / v00 | 33/29/20/15 | 26/23/17/14 | 35/31/23/19 | 31/27/21/17 | 33/29/20/15 | 27/23/17/13 | 34/30/23/19 |
| delay code | 1, 16 | 1, 15 | 1, 23 | 0, 14 | 0, 2 | 1, 16 | 1, 11 |
| trim code | 32 | 34 | 31 | 32 | 30 | 31 | 29 |
| CPU s, timing run | 341 | 294 | 340 | 263 | 319 | 268 | 325 |
| CPU s a bit, PRBS run of 195 UI | 7.0 | 6.5 | 7.2 | 6.0 | 6.5 | 6.1 | 6.9 |

The lane bench misses its CPU budget of 5 minutes at ss: at ss the PRBS run took about 21 CPU minutes and
the timing run 5 (doc/failures.md, section 4). The eye at tt is shown below, folded about the sampling edge
at the slicer clock pin, with the four thresholds dashed; the steps just after the edge are the kickback of
the seventeen slicers on the bus. The margin scan is the two-tap eye of the timing run's pulse response
against the sampling time.

![Eye at tt](plots/eye_tt.png)
![Eye at ss](plots/eye_ss.png)
![Margin scan at tt](plots/margin_tt.png)

## 4 Transmitter

The transmitter figures below come from the tx_* block decks.

| Figure | Deck | tt | ss | ff |
|---|---|---|---|---|
| ck4_0 to ck2 delay (ps) | tx_div2g | 39.9 | 53.4 | 31.7 |
| ck to dout delay (ps) | tx_ser41 | 15.4 | 19.3 | 13.1 |
| duty error of 1010 at the pad (ps) | tx_ser41 | 0.52 | −0.07 | 0.99 |
| output resistance, high / low (Ω) | tx_drv | 48.1 / 48.9 | 60.2 / 50.7 | 46.7 / 49.9 |
| swing into 50 Ω, before the package (mV) | tx_drv | 366 | 303 | 409 |
| driver energy at 50 % density (pJ/bit) | tx_drv | 0.177 | 0.159 | 0.188 |
| pattern errors, 64 bits, divider to pad | tx_bit | 0 | 0 | 0 |

## 5 Package

The package model is a 25 mm coupled three-line RLGC ladder of 50 sections with skin and dielectric
branches, bump and via transitions placed to echo into h1 and h2, and 120 fF × cscale of pad and ESD at each
end. Its figures below come from bench/channel.sp, driven by an ideal 0 to vdd source behind 50 Ω.

| Figure | tt | ss | ff |
|---|---|---|---|
| loss at 4 / 8 / 16 GHz (dB) | 5.06 / 7.98 / 12.69 | 5.08 / 8.06 / 12.89 | 5.04 / 7.91 / 12.51 |
| c0 / h1 / h2 / pre-cursor (mV) | 214.4 / 44.7 / 16.5 / 5.0 | 203.0 / 42.6 / 15.6 / 5.2 | 225.8 / 46.5 / 17.2 / 5.4 |
| far-end crosstalk, % of c0 | 5.0 | 4.9 | 5.1 |
| delay (ps) | 188.5 | 189.5 | 188.0 |

![S21 of the victim](plots/channel_s21.png)
![Pulse response](plots/channel_pulse.png)

## 6 Receiver

The receiver figures below come from the rx_* block decks.

| Figure | Deck | tt | ss | ff |
|---|---|---|---|---|
| systematic offset at code 32 (mV) | rx_slicer | 0.0 | −4.0 | 2.5 |
| trim range (mV) | rx_slicer | −85 / +42 | −97 / +26 | −72 / +39 |
| trim step at 50 / 200 / 370 mV (mV/LSB) | rx_slicer | 2.96 / 2.01 / 1.26 | 2.83 / 1.95 / 1.26 | 2.71 / 1.76 / 1.13 |
| clk to q, 5 mV, at 50 / 200 / 370 mV (ps) | rx_slicer | 30.0 / 32.0 / 46.0 | 40.1 / 43.0 / 61.6 | 24.4 / 24.9 / 32.5 |
| kickback on a 0.5 pF line behind 5 kΩ (mV p-p) | rx_slicer | 0.51 | 0.38 | 0.74 |
| energy per decision (fJ) | rx_slicer | 4.5 | 4.1 | 4.9 |
| dm1 to d hand-off, 50 % / settled (ps) | rx_dfemux | 29.6 / 40.9 | 40.2 / 55.2 | 23.3 / 33.0 |
| ring errors, 36 bits | rx_dfemux | 0 | 0 | 0 |
| retimer r delay after lp180 (ps) | rx_retime | 31.1–33.3 | 41.7–45.9 | 24.4–25.6 |
| tap error, codes 0, 1, 31, 32, 62, 63 (mV) | rx_vref | 0.011 | 0.126 | 0.004 |
| threshold disturbance at sampling, real slicers (mV) | rx_vref | 0.59 | 0.46 | 0.89 |
| one-tap settling to 1 mV, worst (ns) | rx_vref | 24.0 | 37.8 | 15.9 |
| string current (µA) | rx_vref | 250 | 279 | 228 |
| pad switch on-resistance at 50 / 200 / 370 mV (Ω) | rx_calsw | 43 / 54 / 119 | 59 / 79 / 211 | 34 / 40 / 70 |
| pad to far slicer bandwidth, pad at 0.3 / 0.37 V (GHz) | rx_calsw | 63.7 / 51.9 | 53.0 / 38.1 | 70.4 / 63.3 |
| calibration level error, idle pad at 0 V (mV) | rx_calsw | −0.32 | −3.68 | −0.13 |
| termination (Ω), return loss at 8 GHz with the pad (dB) | rx_term | 50, 16.5 | 42.5, 15.1 | 57.5, 16.3 |
| root to farthest leaf delay (ps) | rx_cktree | 109.3 | 128.8 | 98.4 |
| leaf to leaf skew (ps) | rx_cktree | 0.017 | 0.036 | 0.008 |
| t0 to t90 spacing (ps) | rx_cktree | 62.49 | 62.49 | 62.49 |
| leaf to lp delay (ps) | rx_ckloc | 13.6 | 17.3 | 11.6 |
| coarse steps (ps) | rx_dly_table | 41.9 / 43.3 / 47.2 | 73.3 / 92.2 / 72.9 | 23.9 / 24.5 / 26.5 |
| mean fine step (ps) | rx_dly_table | 1.46 | 2.63 | 0.82 |
| range, coarse and fine (ps) | rx_dly_table | 177 | 320 | 100 |
| fine step min / max (ps), monotonic | rx_dly | 1.30 / 1.64, yes | not run | not run |
| p0 to p90 / p90 to p180, from ideal ck8 (ps) | rx_div4p | 62.80 / 62.21 | 62.87 / 62.16 | 62.75 / 62.26 |
| ck8 to p0 delay (ps), duty of p0 (%) | rx_div4p | 29.4, 49.6 | 38.6, 49.9 | 23.7, 49.6 |
| p0 to c2 delay (ps), duty of c2 (%), c2 to c2b skew (ps) | rx_div2g | 25.0, 50.5, 2.5 | 32.7, 50.8, 4.0 | 20.2, 50.3, 1.7 |
| p0 to p90 over the codes run (ps) | rx_dly_div4p | not run | 59.7 to 62.3 | 62.3 to 62.9 |
| duty of ckb / p0, 0.12 V p-p clock after the package (%) | rx_ckbuf | 50.2 / 50.3 | 51.1 / 50.6 | not run |
| p0 to p90 behind rx_ckbuf (ps) | rx_ckbuf | 62.97 | 64.3 | not run |
| shortest pulse on ck8 / p0 / c2 after code jumps (ps) | rx_dly_div2g | not run | 27.9 / 101 / 222 | not run |

## 7 Energy

The lane bench splits each die supply into the bit's own parts and the parts shared by the group of sixteen,
and divides the shared power by sixteen. At tt the transmit bit drew 2.64 mW (0.165 pJ/bit), the receive bit
0.86 mW (0.054 pJ/bit), and the shared transmit and receive parts 2.85 and 2.71 mW (0.022 pJ/bit after
division), 0.241 pJ/bit in all against 0.9. The rx_cktree cell holds the path to one leaf and its sibling
loads, not all sixteen branches; the full tree draws 6.36 mA at tt against the cell's 3.69 mA (rx_cktree
bench), which would add 0.007 pJ/bit.

## 8 Open items

The items that are not met or not built are listed in signoff/pending. The main ones are the training logic,
the link model and its rows, the fixed-seed mismatch bench, the slicer's trim range (−85/+42 mV at tt against
±93 mV), and the CPU time of the lane deck (section 3).
