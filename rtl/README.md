# Bedeye training logic

The logic trains and runs the sixteen bits of a Bedeye group. It is synthesisable SystemVerilog, top module
`bedeye_logic` with `NBITS = 16`, read alike by Verilator, Icarus and Yosys (read_slang). The files are listed
in compile order in files.f, one module a file, with the shared constants in bedeye_pkg.sv.

## 1 Design

Each side divides its 2 GHz clock by four into a 500 MHz word clock, and each reset is released by a two-stage
synchroniser in the 2 GHz domain and then in the word domain. The receive gearbox collects four 2 GHz cycles
of eight decisions and two monitor decisions a bit into one 32-bit word and eight monitor samples; rx_d[3:0]
of a bit are o0 to o3 of its rx_demux, rx_d[7:4] are e0 to e3, and rx_m[1:0] are em and om, om in bit 0
(datasheet section 8). The transmit gearbox sends one PRBS7 word a bit (x^7 + x^6 + 1, a seed of its own for
each bit) as four groups of eight UIs; tx_clk2g is ck2b of the transmit dividers, so tx_d changes while ck2 is
low (datasheet section 5). Word bit i is UI i, oldest first.

Every bit has its own lane (bedeye_lane): seventeen trim registers with their successive-approximation
search, the threshold and vmon taps, the conditioned monitor counters and one edge search. One shared unit
(bedeye_adapt_unit) turns each lane's search into an edge and each lane's edges into new thresholds, one
bit at a time. The delay sweep (bedeye_sweep) owns the shared delay code, the duty step (bedeye_duty) owns
the code of the clock path's duty-cycle corrector, and the sequencer (bedeye_sequencer) runs the steps,
their time-outs and the status. All of it runs on the RX word clock, as does the APB port, except the
detector strobe, which is timed in the 2 GHz domain.

The duty corrector and the chopped quadrature detector are reached through the ports below.

| Port | Direction | Meaning |
|---|---|---|
| duty[5:0] | out | corrector code, offset binary, 32 after reset; a higher code lengthens p0 to p90 |
| dcd_chop | out | swaps the detector's two branches |
| dcd_strobe | out | the detector's comparator clock, one 500 ps pulse a word while decisions are taken |
| dcd_dec | in | detector decision, held between strobes; dec XOR chop = 1 asks for a higher code |

## 2 Training

Training starts by itself after reset (CTRL bit 8) and again on a write of CTRL bit 0. A start written while
training runs begins it again from the first step and sets EVENTS restart, which stays set until a start is
taken with training idle or finished. The restart aborts a running sweep and waits for the shared unit to
finish its bit before the preset is loaded. Each step can be turned off, has a time-out in microseconds and
sets a done, a fail and a time-out bit in STATUS. The steps and the times measured on the link model follow.

| Step | Action | Time-out (µs) | Measured at tt / ss / ff (µs) |
|---|---|---|---|
| duty | beside step 1: duty code walked one step at a time, with chop 0 and then chop 1, until each decision flips, then set between the two flips | 4 | 0.3 / 0.2 / 0.2 |
| 1 offset | cal = 1, every tap on the calibration tap, force on each candidate in turn; 6-step search of all 17 trims, rounded to the nearest code | 2 | 1.2 / 1.2 / 1.2 |
| 2 sweep | coarse scan at fine 16, fine scan at the chosen coarse code, edges walked into the next coarse codes and refined | 15 | 5.0 / 5.5 / 7.7 |
| 3 adapt | inner edges of eight conditioned histograms, then new thresholds, from the second pass on averaged with the pass before; two to four passes of about 16.8 µs, so three fit the time-out | 52 | 33.5 / 33.5 / 33.6 |
| 4 re-sweep | fine scan at the current coarse code with the adapted thresholds | 15 | 4.6 / 5.1 / 7.3 |
| 5 re-adapt | step 3 again when the re-sweep moved the phase; at most three rounds of steps 4 and 5, two passes a round | 39 | – / – / – |
| 6 re-trim | each candidate trimmed with vmon on its own threshold tap | 2 | 1.2 / 1.2 / 1.2 |

The times come from the link model's corner cases at tt, ss and ff, with the logic of this tree, and those of
steps 4 and 5 are summed over their rounds. They are read from the step field of STATUS, polled every 0.1 µs,
and the duty step's from its strobe count, at 26 words a decision. The whole training took 45.7, 46.9 and 51.3
µs at tt, ss and ff, and at most 167 µs in any case of the logic bench (seeds_ff at seed 3, three rounds of
steps 4 and 5), against the specification's 250 µs.
The time-outs add up to 235 µs for three rounds, with the duty step's 4 µs in place of the 2 µs of the offset
step that it runs beside.

Training does not track temperature. The codes hold at the die temperature at which they were found, so the
host trains again after that temperature moves: in the transistor lane at ff with worst-case switching, the
codes that the logic found at 0 °C gave no error and a 146.8 mV eye at 0 °C (lane run lane9-ff, datasheet section 8) and, with the die
at 100 °C, 28 bit errors of 127 and an eye of 25.4 mV at the slicer input (run lane9-ff-t100). The receive
clock path is several hundred ps long and nothing in the data path matches it, so its delay, and with it the
sampling point, moves with temperature; the errors at 100 °C were not traced further.

Training needs the received clock, because every block of the receive side, the register port included,
runs on its word clock. When that clock stops, every receive flop holds, and so do the trims, taps, cal,
force, select and delay outputs and train_done, train_fail and irq. No time-out fires, since the time-outs
count word clocks. The register port ties pready high and decodes prdata from paddr without a clock, so a
host bridge that still completes transfers reads the values of the moment the clock stopped, and its writes
are lost. The transmit side runs on the local clock and keeps sending. The logic has no status for a stopped
clock, so the host must time training itself. With the time-outs at their reset values a training on a
running clock ends within 250 µs of its start, so a host that still sees train_done low 250 µs after reset
release or a start must treat the received clock as lost. When the clock returns, the logic carries on from
the state in which it stopped, and the host resets it or writes a start to train again.

A slicer whose search ends at code 0 or 63 is beyond the trim range. Its trim stays there, its bit is set in
the bit-state register, and the step fails. An empty error-free run fails the sweep, and a bit whose
thresholds cannot all be formed fails adaptation.

The duty step sets the corrector so that p0 to p90 equals p90 to p180. It starts with the offset step and
runs beside it, because neither the detector nor the corrector touches a slicer, and the sweep and every
later step wait for it. From the code it holds (32 after reset), the code moves one step at a time with
dcd_chop low in the direction that the decision asks, until the decision flips. It then moves with dcd_chop
high until that decision flips. Each flip is taken midway between the two codes whose decisions differ,
and the code nearest the mean of the two flips is kept, rounded up. The detector offset that changes sign
with chop cancels in that mean. After every code or chop change the step waits DUTY_CFG settle words and
then follows the majority of DUTY_CFG strobes decisions, one strobe a word. The strobe rises 500 ps after
a word edge and dec is sampled on the next word edge, 1.5 ns later. The 16 words and 7 strobes of reset
leave a wide margin over the detector, whose filters settle a swapped input to 0.5 mV in about 3.5 ns (two
words) on its bench.

A flip that is not found before code 0 or 63 leaves the code at that end and sets DUTY range_end. The
step's own time-out leaves the code where it stands and sets DUTY timeout. Either sets STATUS fail, and the
rest of training runs with that code. DUTY_CFG skip leaves the step out. A write to DUTY sets the code
while the step is not running, and the code walks there one step a word, so that no code change shortens a
ck8 pulse by more than one step.

## 3 Adaptation

The thresholds are placed where the exhaustive search centres them, midway between the inner edges of the
conditioned histograms. For pattern P (decisions d2 d1 d0, oldest first) the monitor tap is the candidate tap
v(d1,d2) plus the pedestal plus (code − 16), saturated at 0 and 63. Ones patterns take the ones pedestal
(+17 taps) and zeros patterns the zeros pedestal (−17 taps). Only monitor samples whose three decisions match
P are counted, over exactly 127 words, which is eight samples of each PRBS7 position. A five-step search finds
the highest code at which a ones pattern still reads all ones, or a zeros pattern still reads some ones. The
edge tap is that code for a ones pattern and the next code for a zeros pattern, the last tap of the clean
range with no sample of the pattern past it, so the extreme sample lies within the next tap out. The search's
last count beyond the edge is always at that next tap, and the samples it finds past the reference there
place the edge within the tap: one sample puts the extreme next to that tap, and each further sample moves
it an eighth of a tap back, until nine, a whole PRBS7 position and one more sample, put it on the edge tap.
The edge is kept in eighths of a tap. An edge is not used when the search never saw both outcomes, when fewer
than 32 samples matched, or when the crossing lies against a clamped end of the string.

Eight patterns are measured in each pass, in the order below.

| Pattern | Edge | Candidate |
|---|---|---|
| 111 | lowest one | v11 |
| 110 | highest zero | v11 |
| 011 | lowest one | v10 |
| 010 | highest zero | v10 |
| 101 | lowest one | v01 |
| 100 | highest zero | v01 |
| 001 | lowest one | v00 |
| 000 | highest zero | v00 |

Each candidate is the mean of its two edges. A candidate with only one usable edge is placed half an eye
height from it, with the mean eye height of v11 and v10, which happens when the zeros of 000 or 100 fall
below tap 0 or the ones of 111 rise above tap 63. A search that saw only one outcome bounds its edge by the
last tap it tried, and such a candidate is then placed no nearer its usable edge than midway between that
edge and the bound. Thresholds are kept in sixteenths of a tap. From the second pass of a step on, each
threshold is placed midway between the value that this pass finds and the one that the pass before stored,
because the noise of the counts and of the monitor trims is drawn anew in each pass; a threshold that moved
more than two taps, as when the preset left an edge near the end of its window, stands alone, and the pass
is repeated. A step ends on the first pass so averaged, so it takes two passes at least and four at most.
The thresholds are rounded to the nearest tap on the way out, and a tie to the even tap. vmid = (v10 +
v01)/2, h1 = (v11 − v01)/2 and h2 = (v11 − v10)/2 are kept in eighths for readback. A bit whose thresholds
cannot all be formed fails adaptation, and a bit with an unused edge raises its level flag.

On the link model every threshold lands within one tap of the exhaustive search at every noise seed from 1
to 300 at tt, ss and ff, both on the logic bench's corner figures and on the figures that the model bench
measures from the schematic (tests/cases/logic/measured_*.fig); the logic bench's seed cases hold seeds 1 to
30 of each. These rules were chosen by replaying at seeds 1 to 300 the edges that an earlier form of the
logic measured on the corner figures; at seeds 301 to 500 there, which no choice used, one training of 600
(tt, seed 309) left v01 of one bit 1.5 taps off, on a tie between two taps. The edges come from p0 alone,
while the search takes all four phases with their own trims, so the thresholds rely on the four sampling
instants lying close together after the duty step: the duty step sets p90 and p270 together, and rx_dcd
loads p270 as it loads p90, which leaves them 0.21, 1.46 and 1.00 ps apart at tt, ss and ff (model bench
runs mb9). On ff figures with p270 set 2 ps ahead of p90, one training of 60 left a threshold 1.5 taps off.
Even so, an exhaustive search of p0 alone places single thresholds up to 0.42 taps from the four-phase one
(run seeds-diag), and the worst threshold is one tap off at most seeds at ss and ff.

With CTRL dfe_bypass set, each lane drives its four threshold lines from its vmid tap and keeps its stored
thresholds, so the bit takes effect at once and clearing it drives the stored thresholds again. Set after a
training with the DFE, it puts the four thresholds on that training's vmid, (v10 + v01)/2, with the trims of
the re-trim at the four thresholds. A training run with the bit set places vmid midway between the lowest
one of 001 and the highest zero of 110 and stores it as all four thresholds, so after such a training the
thresholds stay on vmid when the bit is cleared, until training runs again.

Every trim search, of the offset step, the re-trim and the monitor before each pattern, decides each step by
the majority of the eight samples of its slicer in one word. After the sixth step the code above the result
is tried, and it is kept when the ones counted in one word at each of the two codes exceed eight, which
rounds the trim to the nearest code. Every tap move is followed by a wait that grows with the log of the
largest jump (16 words plus 9 words for each bit of the jump, about 24 ns of time constant).

## 4 Delay sweep

Positions along the delay line are counted in half fine codes. Coarse code c starts at the sum of the
steps of the codes below it (DELAY_STEP0 to DELAY_STEP2), each the delay from one coarse code to the next
in half codes of the lower code's own fine law. A table whose coarse steps differ, or whose fine law
changes from code to code, keeps every position in its place. The sweep adds or takes off one step each
time it moves the coarse code, so the steps are written at configuration, before training. A step must lie
between 2 and 63 half codes.

The reset values of the delay table do not suit rx_dly: coarse_max resets to 12, while rx_dly has two coarse
bits (codes 0 to 3), so a sweep on it drives coarse codes that the line aliases, and the half width (12 fine
codes) and the steps (24 half codes) are not those of its table. After reset the logic trains by itself on
these values (CTRL auto_start). The host therefore writes, from rx_dly's table of delays at each coarse and
fine code (the model_dly deck, datasheet section 7):

- DELAY_CFG coarse_max = 3;
- DELAY_STEP0 steps 0 to 2: step k = 2 (D(k+1, 0) − D(k, 0)) / s(k), rounded, in half codes, where D(c, f) is
  the delay at coarse code c and fine code f and s(k) = (D(k, 31) − D(k, 0)) / 31 is code k's mean fine step;
- DELAY_CFG half_width = 0.375 UI / s(0), rounded, in fine codes;

and then writes CTRL start, which begins training again from its first step with that table. The link model
writes these values in the first words after reset, before the training that started by itself reaches its
sweep; on the block figures of this tree it writes half widths of 14, 8 and 25 fine codes
and steps of 58, 57 and 57, 56, 57 and 58, and 59, 59 and 58 half codes at tt, ss and ff (runs mb9), and
half widths of 9 to 29 and steps of 58 to 63 on the logic bench's corner figures.

The sweep moves coarse or fine by one unit at a time and strobes dly_upd one word after the thermometer lines
change, so every code change reaches rx_dly as a single unit step. A simulation assertion checks this. Each
code is first scanned with a short count (SCAN_CFG, 32 words) that stops at the first error in any bit. The
coarse scan takes the middle code of the longest clean run of coarse codes. Of two equally long runs the one
whose middle lies nearer the middle of the table is taken, because an eye at either end of a short table can
run past its first or last code. A coarse unit can be most of a UI, so such a run can span two eyes, and a
middle code at the end of the table is replaced by the one below it. When the longest error-free run of the
fine scan touches an end of the fine range, the sweep continues into the neighbouring coarse codes, from the
first fine code past the base code's range, until it sees the edge. Each visible edge is then walked inward
with the full count (SWEEP_CFG, 256 words) until a code is clean. The centre is the middle of the two edges
to half a fine code, rounded up, or one edge and a half-width when the other lies beyond the range, which
sets DELAY one_edge. The half-width is that of the last run of this training with both edges seen, or
DELAY_CFG half_width before such a run, which is written at configuration from the delay line's
characterisation. The coarse code that puts the centre nearest fine 16 is chosen, with the fine code
rounded up to a whole code, and an empty run fails the step.

## 5 Registers

All registers are 32 bits wide at the byte addresses below. Unused bits read zero, and an access to an
unmapped address or a write to a read-only register answers with pslverr. Registers 0x044 to 0x06C show
the bit in BIT_SELECT, except in the cycles in which the shared adaptation unit steps through the bits.

| Address | Name | Field | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x000 | ID | id | 31:0 | 0xBEDE0010 | fixed, NBITS in the low bits |
| 0x004 | CTRL | start | 0 | 0 | write 1 to start training, or to begin it again while it runs, reads 0 |
| | | dfe_bypass | 1 | 0 | all four threshold lines on the vmid tap while set |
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
| 0x01C | DELAY_CFG | coarse_max | 3:0 | 12 | highest coarse code; the host writes 3, rx_dly's highest, before training (section 4) |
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
| | | one_edge | 28 | 0 | the last centre was set from one edge and the half-width |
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
| 0x070 | EVENTS | restart | 0 | 0 | read only, training was begun again by a start written while it ran |
| 0x074 | DUTY_CFG | settle | 7:0 | 16 | words after each duty code or chop change |
| | | strobes | 11:8 | 7 | decisions a code, majority taken |
| | | skip | 16 | 0 | leave the duty step out |
| 0x078 | DUTY | code | 5:0 | 32 | duty code; a write sets it while the step is not running |
| | | done | 8 | 0 | read only, the duty step finished |
| | | range_end | 9 | 0 | read only, no flip before code 0 or 63 |
| | | timeout | 10 | 0 | read only, the duty step was stopped by its time-out |
| 0x07C | DELAY_STEP0 | coarse steps 0 to 4 | 29:0 | 24 each | 6 bits a step, half fine codes from coarse code k to k + 1 at 6k; the host writes steps 0 to 2 from rx_dly's table before training |
| 0x080 | DELAY_STEP1 | coarse steps 5 to 9 | 29:0 | 24 each | |
| 0x084 | DELAY_STEP2 | coarse steps 10 to 14 | 29:0 | 24 each | |

## 6 Status

STATUS holds the bits below. In each 6-bit step field, bit 0 is the offset step and bit 5 the re-trim.

| Bits | Field | Meaning |
|---|---|---|
| 0 | busy | training running |
| 1 | done | training finished (also the irq and train_done outputs) |
| 2 | fail | a step failed, the monitor trim hit a range end, or the duty step ended at a range end or by its time-out (also train_fail) |
| 5:3 | step | current step, 7 when finished |
| 11:6 | step_done | step finished |
| 17:12 | step_fail | step failed or timed out; for steps 4 and 5, in their last round |
| 23:18 | step_timeout | step stopped by its time-out in any round |
| 24 | monitor_trim_fail | a monitor trim ended at code 0 or 63 |
| 27:25 | passes | adaptation passes of the last adaptation |
| 29:28 | rounds | re-adapt rounds |
| 30 | sweep_empty | the last sweep found no error-free code |
| 31 | sweep_moved | the last sweep moved the delay code |

## 7 Verification

`make lint` reads the sources in all three tools and must print no warning. `make reset` runs the reset
bench in Icarus, which drives every input, holds reset for sixteen RX cycles with both clocks running,
and counts the output bits that are x or z in reset and after release. After release it reads every
register from 0x000 to 0x084 for each of the sixteen bit selects, and one unmapped address, with every bus
input unknown while psel is low, and adds the data bits of each read to the count. It prints
`unknown_outputs` and `outputs_checked` (19,846 bits, of which 17,440 are read data), and stops with an
error when a read answers pslverr wrongly or a bit select does not read back. A flop of the register block
or of a PRBS checker that misses its reset shows as unknown read data. `make cells` synthesises the top with Yosys and the kit's RVT slow-corner libraries and
prints the cell and flip-flop counts. `make smoke` runs training on a four-bit behavioural channel. The
closed-loop cases of the logic run on the link model, and tests/faults/logic_pattern_order.patch is the
planted fault that they must catch.
