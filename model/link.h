// -----------------------------------------------------------------------------
// link.h   bit-by-bit analog link engine
// -----------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "figures.h"

namespace bedeye {

constexpr int BITS    = 16;
constexpr int SLICERS = 17;
constexpr int PHASES  = 4;
constexpr int TAPS    = 64;
constexpr int LINES   = 5;
constexpr int MONITOR = 16;
constexpr int FINES   = 32;
constexpr int DUTY_MID = 32;

// ---- figures of one corner
struct Params {
    std::string corner;
    double gbps = 0, ui = 0, vdd = 0, wire_scale = 0;
    double pulse_dt = 0, pulse_t0 = 0;
    std::vector<double> victim, xtalk_a, xtalk_b;
    double bus_zero = 0, clock_delay = 0;
    std::array<double, PHASES> phase_error{};
    // timing margin only, read by read_margin()
    std::array<double, PHASES> phase_sigma{}, offset_residual{};
    double phase_loss = 0, aperture = 0, clock_jitter = 0;
    int phase_lost = 0;    // seeded copies of the clock path that pass no clock
    std::vector<double> coarse;
    std::array<double, FINES> fine{};
    // fine law at each coarse code; entry 0 is fine, the rest default to it
    std::vector<std::array<double, FINES>> fine_at;
    std::array<std::array<double, SLICERS>, BITS> offset{};
    std::array<double, 3> trim_levels{}, trim_step{};
    double trim_lo = 0, trim_hi = 0;
    double clk_q = 0, handoff = 0;
    std::array<double, TAPS> tap{};
    double noise = 0, rj = 0, supply_pp = 0;
    std::array<double, BITS> skew{};
    double vref_tau_ns = 0, vmon_tau_ns = 0;
    // duty corrector and detector; phase_error holds the phases at code 32
    double duty_ps_per_code = 0, duty_error = 0, duty_offset = 0, duty_sigma = 0;
    bool duty_raw_given = false;
    double duty_raw = 0;

    static Params from(const Figures& f);
    void read_margin(const Figures& f);
    double delay(int coarse_code, int fine_code) const;
    double trim_shift(int code, double level) const;
    double p0_to_p90(int duty_code) const;
    Params at_duty(int duty_code) const;
};

// Chopped quadrature detector: dec for a strobe at a duty code, (dec XOR chop) = 1 asking for a
// higher code. The raw offset flips sign with chop and the residual does not.
bool duty_decision(const Params& p, int duty_code, bool chop, double raw_offset_ps);

// ---- one response sampled on the UI grid at a fixed offset
struct Kernel {
    int first = 0;
    std::vector<double> value, slope;
    int peak() const;
};

// Sums of a kernel over every byte of a 64-bit history window, newest bit at the top, so a
// sample costs one lookup for eight UIs of the response.
struct Lookup {
    int first = 0;
    int chunks = 0;
    std::vector<double> value, slope;
    static Lookup from(const Kernel& k);
    double sum(uint64_t window, double& slope_sum) const;
};

Kernel sample_pulse(const std::vector<double>& pulse, double t0, double dt, double tau, double ui);

// ---- Gaussian numbers from a fixed seed
class Noise {
public:
    explicit Noise(uint64_t seed);
    double gauss();
    uint64_t next();

private:
    uint64_t state_[4];
    const double* table_;
};

// ---- PRBS7, x^7 + x^6 + 1, first bit is the register's top bit
std::vector<uint8_t> prbs7(size_t count, unsigned seed = 0x7F);

// ---- streaming link for sixteen bits
struct Controls {
    std::array<int, SLICERS> trim{};
    std::array<int, LINES> tap{};
    bool cal = false, force = false;
    int sel = 0;
};

class Link {
public:
    Link(const Params& p, uint64_t seed);

    void push_tx(int bit, uint8_t byte);
    void set_delay(int coarse_code, int fine_code);
    void set_duty(int code);
    int duty() const { return duty_; }
    double detector_raw_ps() const { return detector_raw_; }
    void step_lines(double dt_ns);
    void settle_lines();
    // One 2 GHz RX cycle: eight decisions a bit (bit i = UI i) and two monitor decisions.
    void receive(uint64_t rx_cycle, std::array<uint8_t, BITS>& rx_d, std::array<uint8_t, BITS>& rx_m);
    uint64_t lag_cycles() const { return lag_; }
    const Params& params() const { return p_; }
    uint64_t tx_count() const { return tx_count_; }
    double delay_ps() const { return delay_; }
    double line_mv(int bit, int line) const { return line_[bit][line]; }
    int peak(int bit, int phase) const { return peak_[bit][phase]; }

    std::array<Controls, BITS> controls{};
    bool noisy = true;

private:
    static constexpr int RING = 4096;
    uint8_t tx_bit(int bit, int64_t n) const;
    double bus(int bit, int phase, int64_t u);
    void build_kernels();

    Params p_;
    Noise noise_;
    std::array<std::array<uint8_t, RING>, BITS> ring_{};
    std::array<std::array<uint64_t, RING / 64>, BITS> packed_{};
    uint64_t window(int bit, int64_t newest) const;
    std::array<int64_t, BITS> written_{};
    uint64_t tx_count_ = 0;
    uint64_t lag_ = 0;
    double delay_ = 0;
    int duty_ = DUTY_MID;
    double detector_raw_ = 0;
    std::array<double, PHASES> phase_at_mid_{};
    std::array<std::array<Kernel, PHASES>, BITS> victim_, xtalk_a_, xtalk_b_;
    std::array<std::array<int, PHASES>, BITS> peak_{};
    std::array<std::array<Lookup, PHASES>, BITS> lut_victim_, lut_a_, lut_b_;
    std::array<std::array<double, LINES>, BITS> line_{};
    std::array<uint8_t, BITS> decided_{};
};

// ---- offline evaluation of recorded streams
struct Sample {
    double bus;
    int phase;
    uint8_t bit, prev1, prev2;
    double slope = 0;  // mV/ps, for jitter added later
};

struct Streams {
    std::array<std::vector<uint8_t>, BITS> bits;
};

struct EvalOptions {
    bool noisy = false;
    bool outside_zero = false;
    uint64_t seed = 1;
    int64_t first = -1, last = -1;
    double time_offset = 0;  // ps added to every sampling instant
};

std::vector<Sample> evaluate(const Params& p, const Streams& s, int bit, int coarse_code, int fine_code,
                             const EvalOptions& options);

double trip_mv(const Params& p, int bit, int slicer, int trim, double level);

struct SearchResult {
    int lo = -1, hi = -1;
    double centre_mv = 0;
    bool found = false;
    bool past_string = false;
};

// candidate 0..3 = s11 s10 s01 s00; lo and hi are tap codes, below 0 or above 63 past the string
SearchResult search_threshold(const Params& p, const std::vector<Sample>& samples, int bit, int candidate,
                              const std::array<int, SLICERS>& trims);

// ---- adapted thresholds against the search, worst over bits and candidates
struct ThresholdErrors {
    double worst_mv = -1;
    int worst_bit = -1, closed = 0, past_string = 0;
};

ThresholdErrors threshold_errors(const Params& p, const Streams& sent, const std::array<Controls, BITS>& codes,
                                 int coarse_code, int fine_code, bool noisy, uint64_t seed, bool verbose = false);

// ---- the same with noise, over windows of the record that start stride UIs apart
struct WindowedErrors {
    double median_mv = -1, low_mv = -1, high_mv = -1;
    int median_bit = -1, closed = 0, past_string = 0;
    std::vector<double> worst_mv;
};

WindowedErrors threshold_errors_windowed(const Params& p, const Streams& sent,
                                         const std::array<Controls, BITS>& codes, int coarse_code, int fine_code,
                                         uint64_t seed, size_t length, int windows, int stride);

// ---- sampling point against the eye in time, every delay code tried without noise
struct Centring {
    double centre_ps = 0, low_ps = 0, high_ps = 0;
    bool found = false, inside = false, edges_visible = false;
};

Centring eye_in_time(const Params& p, const Streams& sent, const std::array<Controls, BITS>& codes, double trained,
                     size_t bits);

double eye_height_mv(const Params& p, const std::vector<Sample>& samples, const std::array<int, LINES>& taps);

} // namespace bedeye
