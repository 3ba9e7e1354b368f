// -----------------------------------------------------------------------------
// stat_eye.h   statistical eye and timing margin at a target BER
// -----------------------------------------------------------------------------
#pragma once

#include <utility>
#include <vector>

namespace stat_eye {

// Pulse responses at the slicer input on one time axis: sample i lies at t0_ps + i * dt_ps after the
// transmit launch of the pulsed UI. Levels are in mV above the bus level of a run of zeros.
struct Channel {
    double ui_ps = 62.5;
    double dt_ps = 1.0;
    double t0_ps = 0.0;
    std::vector<double> victim_mv;
    std::vector<std::vector<double>> aggressor_mv;
};

// Thresholds of the loop-unrolled DFE in mV above the zero level, v[d1][d2] for the two previous decisions.
struct Thresholds {
    double v[2][2] = {{0.0, 0.0}, {0.0, 0.0}};
};

// The clock path's supply- and data-induced jitter follows the data pattern, which repeats, so it
// is bounded: it comes off each side at kClockCrest times its rms, near the largest of a Gaussian
// spread over a few hundred pattern states. The slicer's aperture is bounded too: the eye must stay
// open across it, so half of it comes off each side.
constexpr double kClockCrest = 3.0;

struct Assumptions {
    double noise_mv_rms = 1.5;         // input-referred, Gaussian
    double rj_ps_rms = 0.3;            // Gaussian
    double clock_jitter_ps_rms = 0.0;  // bounded, kClockCrest times it off each side
    double aperture_ps = 0.0;          // bounded, half off each side
    double dj_ui_pp = 0.05;            // dual Dirac
    double supply_mv_pp = 0.0;         // dual Dirac on the bus
    double ber = 1e-12;
};

struct Result {
    double left_ps = 0.0;        // eye edges at the target BER, on the pulse axis
    double right_ps = 0.0;
    double margin_ps = 0.0;      // worse side over every phase, less the one-sided and bounded terms
    double margin_ui = 0.0;
    bool open = false;
    std::vector<std::pair<double, double>> bathtub;   // (time after the sampling point in ps, BER)
};

// Level of a pulse at time t, linear between samples and zero outside.
double level(const std::vector<double>& pulse_mv, const Channel& channel, double t_ps);

// BER at one sampling time with the thresholds fixed, over every data pattern, with noise but no jitter.
double ber_at(const Channel& channel, const Thresholds& thresholds, const Assumptions& assumed, double t_ps);

// Timing margin around sample_ps. phase_offsets_ps holds each phase's static error against ideal
// quadrature (every phase given shares the thresholds); one_sided_ps is taken whole off the worse side
// (tree skew, centring, mismatch).
Result margin(const Channel& channel, const Thresholds& thresholds, const Assumptions& assumed,
              double sample_ps, const std::vector<double>& phase_offsets_ps, double one_sided_ps);

}  // namespace stat_eye
