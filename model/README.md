# Bedeye link model

The link model runs the Verilated training logic for sixteen bits against a bit-by-bit model of the
channel, the clock path and the receiver. Every 2 GHz cycle the logic's tx_d bits enter each bit's
transmit history, and the model returns eight decisions and two monitor decisions a bit on rx_d and
rx_m, as the transistor demuxes would. All of its figures come from a figures file, one figure a line.

## 1 Receiver model

The bus voltage of bit b at the sampling instant of a UI is the zero level plus the victim pulse response
summed over the bit's own history, plus the crosstalk pulses of bits b − 1 (neighbour a) and b + 1
(neighbour b), plus the supply term. Bits 0 and 15 have one neighbour. Phase k samples at the clock delay,
plus the delay of the current code, plus its own phase error and the bit's leaf skew. Random jitter enters
as a Gaussian time shift through the slope of the responses, and input-referred noise as a Gaussian added
to each slicer decision. Noise, jitter and every other draw come from a fixed seed.

Each phase has four candidate slicers and the monitor sits on p0. A slicer decides one when the bus
exceeds its trip point, which is the threshold line plus its operating offset plus the trim shift. The
trim shift follows the span at 200 mV (code 0 and code 63), scaled by the trim step at the threshold's own
level against the step at 200 mV. The selected candidate is s(dm1, dm2), or s(sel1, sel0) under force.
When handoff_ps exceeds a UI, the previous phase's mux has not settled, and dm1 is taken as its last
output, the decision five UIs back. With cal set, the bus is tied to the vmon line. The supply term is
half of supply_mv_pp times the excess of ones over zeros driven across the sixteen bits in that UI.

The five lines of each bit (v11, v10, v01, v00 and vmon) follow their taps with first-order settling. The
delay line takes the logic's binary code whenever dly_upd is high, and the model counts any update that
moves coarse or fine by more than one unit, and any thermometer line that disagrees with the binary code.

The duty corrector moves p90 and p270 by (code − 32) × duty_ps_per_code from the phase errors of the
figures, which hold the phases at code 32, and the model counts any code change of more than one step.
The detector is taken as its equation. At duty code N, p0 to p90 is one UI plus duty_error_ps plus
(N − 32) × duty_ps_per_code, and p90 to p180 is two UI less p0 to p90. On each rising dcd_strobe the
detector finds p0 to p90 shorter when it is less than p90 to p180 plus its offset, and drives dcd_dec so
that dec XOR chop is 1 when it is shorter. The offset is the die's raw offset, which changes sign with
chop, plus duty_detector_offset_ps, which does not. The raw offset is drawn once for the die from
duty_detector_sigma_ps with a seed of its own derived from the model's seed, or given as
duty_detector_raw_ps. The detector has no noise, so every strobe of one code and chop decides alike.

## 2 Figures

The model reads the figures of the working interface between the block benches and the model. Files
given later override earlier ones figure by figure, and a missing or non-numeric figure stops the model
with exit code 3. The duty figures (duty_ps_per_code, duty_error_ps and duty_detector_offset_ps) are
required like those of the blocks, and duty_error_ps is expected to agree with the p90 phase error. The
figures below are the model's own and have stated defaults.

| Figure | Default | Meaning |
|---|---|---|
| slicer_offset_mv.N | slicer_offset_mv | the 17 offsets of bit N, for mismatch cases |
| leaf_skew_ps | 16 × 0 | clock skew of each bit's leaf |
| clock_delay_extra_ps | 0 | added to clock_delay_ps, to move the eye across the delay range |
| vref_tau_ns | 12 | settling time constant of a threshold line (0.5 pF) |
| vmon_tau_ns | 24 | settling time constant of vmon (1 pF), the slow corner's one-tap settling |
| supply_mv_pp | 0 | bus noise from the ones driven across the group, peak to peak |
| dj_ui_pp | 0.05 | deterministic jitter of the statistical eye beyond ISI and crosstalk |
| duty_detector_sigma_ps | 2 | sigma of the detector's raw offset, in ps of p0 to p90 against p90 to p180 |
| duty_detector_raw_ps | drawn | the die's raw detector offset, in place of the draw |

The timing margin also reads the figures below, which have no default. Training runs without them, and
the margin stops the model when one is missing.

| Figure | Meaning |
|---|---|
| phase_sigma_p0_ps .. phase_sigma_p270_ps | each phase's clock-path mismatch after the sweep's centring, one sigma |
| phase_loss_ps | 3-sigma loss over dies of the worst of the sixteen bits and four phases after that centring |
| offset_residual_p0_mv .. offset_residual_p270_mv | each phase's residual slicer offset after trim |
| aperture_ps | slicer aperture, half of it taken off each side of the eye |
| clock_jitter_ps_rms | clock-path jitter with the sixteen bits switching, bounded at three times this off each side |

Each phase of each bit is scored on its own eye: its thresholds carry its residual offset, its sampling
point its entry of phase_error_ps, and its one-sided loss is phase_loss_ps scaled by its sigma against
the largest of the four, so the phase of largest sigma takes the whole 3-sigma loss.

## 3 Use

The model is built by `make -C model` (Verilator 5 from the PATH) and run as follows.

| Command | Prints |
|---|---|
| `bedeye_model train --figures F [--codes-out C --codes-bit B] [--trace T]` | training, search and margin figures |
| `bedeye_model eye --figures F --codes C --bits S [--first N --last N]` | eye_height_mv |
| `bedeye_model bench --figures F --us T` | mbit_per_s |

The train mode resets the logic, runs it until train_done, and then runs 2^15 + 1016 more UIs with the logic
in the loop. Those bits are compared with the decisions taken (post_training_errors), and the same bits feed
the exhaustive search, the eye in time and the timing margin, all with p90 and p270 at the trained duty
code. The codes file that `--codes-out` writes holds the bit, coarse, fine, duty, the 17 trims and the 5
taps, and the eye mode requires the same lines.

Unless `--no-delay-config` is given, the train mode first writes the delay table into the logic, as
firmware would from the delay line's characterisation. The coarse range is the table's last code (at
most 15). Coarse step c is the delay from coarse code c to c + 1 at fine code 0, divided by the mean fine
step of coarse code c (its fine law's span over 31 codes), in half codes, rounded and kept within 2 to 63.
The half-width that the sweep uses when it sees one edge of the eye is 0.375 UI in mean fine steps of
coarse code 0, rounded, because the error-free run of delays spans about three quarters of a UI at every
corner (eye_width_ps 49.7, 45.7 and 49.1 ps, 0.80, 0.73 and 0.79 UI, in the corner cases at tt, ss and
ff of the logic bench).

Options `--apb-write ADDRESS=VALUE` and `--apb-read ADDRESS` reach the register block after reset. With
`--after-done` the writes wait for a first training to finish, and training_us times the second training
from the writes. `--apb-write-at US:ADDRESS=VALUE` writes at that time after reset release, during
training, and the model stops with an error when training ends before the write. `--no-data` holds every
transmitter at zero, `--no-margin` skips the statistical eye, and `--verbose` lists each threshold against
the search of the whole record, each window's worst threshold error and each bit's timing margin.

The main figures of the train mode are listed below.

| Name | Meaning |
|---|---|
| training_us | reset release to train_done, printed only when the logic finished |
| threshold_error_mv | worst distance over bits and candidates between the trained tap and the centre of the search, median over the search windows |
| threshold_error_spread_mv | highest less lowest of that worst distance over the search windows |
| timing_margin_ui | worst statistical-eye margin over the sixteen bits and four phases at the trained codes |
| timing_margin_bit, timing_margin_phase | the bit and phase (0, 90, 180, 270) that set timing_margin_ui |
| timing_margin_left_ps, timing_margin_right_ps | room from that phase's sampling point to each edge of its 1e-12 eye |
| timing_margin_centre_ps | that sampling point less the centre of its 1e-12 eye |
| timing_margin_phase_error_ps | that phase's static error, from phase_error_ps |
| timing_margin_mismatch_ps, timing_margin_skew_ps | one-sided terms taken off the worse side |
| timing_margin_aperture_ps, timing_margin_clock_jitter_ps | bounded terms taken off each side, half the aperture and three times clock_jitter_ps_rms |
| timing_margin_offset_mv | that phase's residual slicer offset |
| post_training_errors | decisions that differ from the bits sent, over that record |
| done_, fail_, timeout_ step | STATUS bits of each step (offset, sweep, adapt, resweep, readapt, retrim) |
| adapt_fault_bits | bits that could not form their four thresholds |
| threshold_taps_spread | widest spread of the four threshold taps of a bit |
| thresholds_off_vmid | largest distance of a threshold tap from the bit's vmid tap, on the vmon line after training |
| thresholds_moved_after_done | with `--after-done`, threshold taps that differ from those of the first training |
| search_closed | candidates with no error-free range, for which no threshold error is printed |
| delay_jumps | delay updates that moved a code by more than one unit |
| delay_beyond_table | delay updates to a coarse code past the delay table, which holds its last entry |
| centring_error_ui | trained delay against the centre of the error-free delays around it |
| eye_edges_visible | 1 when that run of error-free delays ends inside the delay table at both sides |
| sweep_one_edge | DELAY one_edge: the last sweep set its centre from one edge and the half-width |
| duty_code | the trained duty code, read from DUTY and checked against the duty port |
| duty_code_error | distance of duty_code from the code that puts p0 to p90 at one UI, in steps |
| duty_residual_ps | p0 to p90 less one UI at duty_code |
| duty_done, duty_range_end, duty_timeout | DUTY status bits |
| duty_jumps | duty code changes of more than one step |
| duty_strobes | rising edges of dcd_strobe over the run |

The exhaustive search of a candidate takes every UI whose previous two bits select it, on all four phases with
their own trimmed slicers, and finds the longest run of taps with no error. Within one window of 2^15 bits
every tap sees the same bits and noise, so the run follows from the highest zero and the lowest one of each
phase. The search continues past tap 0 and tap 63 in the string's own steps, because the zero level after 00
and 01 lies below the string and a run cut off there would move its centre.

The noise of one window falls on the traffic in a way that depends on where the record starts, and a register
read more after training moved the row by a tap. The search therefore runs on 127 windows that start 4 UI
apart, each with the same noise draws. The PRBS7 traffic repeats every 127 UI on each phase, so these windows
hold every alignment of noise and pattern, and threshold_error_mv, their median, does not depend on where the
record starts. threshold_error_spread_mv gives the highest less the lowest window.

The eye in time is found by trying every delay code, without noise, with the trained thresholds and trims
on 1024 of the recorded bits of every bit. The delays are sorted, and the run of error-free delays that
holds the trained delay (or the nearest run) gives the centre.

The eye mode takes a codes file (bit, coarse, fine, trim, tap) and a bits file (victim and, if given,
neighbour_a and neighbour_b) without noise or jitter, and returns the lowest one minus the highest zero of
the bus less the threshold that the sent bits select, as the lane bench measures it.

## 4 Tests

`make -C model test` runs the engine's known answers, the statistical eye's tests and tests/test_model.py.
`make -C model logic-bench` runs every case in tests/cases/logic and prints failures, cases and
calibration_failures_flagged. A case file names its figures file (the first that exists of those listed),
figure overrides, register writes, timed register writes, model options and its expectations. An
`expect_either` line holds two expectations and is met when either holds, as for a sweep that must centre
within 0.05 UI or flag a centre set from one edge. A case whose
model exits non-zero is one miss and its expectations are not judged, so the text of an unmet expectation
(`NAME is VALUE, wants OP NUMBER`) comes only from a model that ran to its end. A case with `seeds FIRST
LAST` runs at each noise seed of that range, a miss naming its seed, and the bench prints
threshold_error_worst_mv, the worst threshold error over every run of such cases, which signoff holds to
5 mV (thresholds_seeds); the other cases run at seed 1. The seed cases train at seeds 1 to 30 on each
corner's case figures and on the figures that the model bench measures from the schematic
(measured_tt.fig, measured_ss.fig and measured_ff.fig, written by scripts/case_figures.py with `make
case-figures` behind a hash of the cells, model decks, clock table, channel and lane netlists, which
tests/test_model_bench.py compares with the tree). `make -C model benchmark` prints
the simulated throughput with the logic in the loop, and `model/plot_training.py` draws a training trace.
