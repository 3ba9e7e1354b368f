// -----------------------------------------------------------------------------
// link.cpp   bit-by-bit analog link engine
// -----------------------------------------------------------------------------
#include "link.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

namespace bedeye {

// -----------------------------------------------------------------------------
// figures
// -----------------------------------------------------------------------------

static void require(bool ok, const std::string& what)
{
    if (!ok)
        throw FiguresError("figure out of range: " + what);
}

template <size_t N>
static void copy_to(std::array<double, N>& out, const std::vector<double>& in)
{
    std::copy(in.begin(), in.end(), out.begin());
}

Params Params::from(const Figures& f)
{
    Params p;
    p.corner = f.word("corner");
    p.gbps = f.number("gbps");
    require(p.gbps > 0, "gbps must be positive");
    p.ui = 1000.0 / p.gbps;
    p.vdd = f.number("vdd_mv");
    p.wire_scale = f.number("wire_scale");

    p.pulse_dt = f.number("pulse_dt_ps");
    require(p.pulse_dt > 0, "pulse_dt_ps must be positive");
    p.pulse_t0 = f.number("pulse_t0_ps");
    p.victim = f.list_at_least("pulse_victim_mv", 2);
    p.xtalk_a = f.list_at_least("pulse_xtalk_a_mv", 1);
    p.xtalk_b = f.list_at_least("pulse_xtalk_b_mv", 1);
    p.bus_zero = f.number("bus_zero_mv");

    p.clock_delay = f.number("clock_delay_ps") + f.number_or("clock_delay_extra_ps", 0.0);
    copy_to(p.phase_error, f.list("phase_error_ps", PHASES));

    p.coarse = f.list_at_least("dly_coarse_ps", 1);
    copy_to(p.fine, f.list("dly_fine_ps", FINES));
    for (size_t i = 1; i < p.coarse.size(); ++i)
        require(p.coarse[i] > p.coarse[i - 1], "dly_coarse_ps must rise");
    for (int i = 1; i < FINES; ++i)
        require(p.fine[i] >= p.fine[i - 1], "dly_fine_ps must not fall");
    // The fine units sit on stages that the coarse loads also slow, so each
    // coarse code may carry its own fine law (dly_fine_cN_ps).
    p.fine_at.assign(p.coarse.size(), p.fine);
    for (size_t c = 1; c < p.coarse.size(); ++c) {
        std::string name = "dly_fine_c" + std::to_string(c) + "_ps";
        if (!f.has(name))
            continue;
        copy_to(p.fine_at[c], f.list(name, FINES));
        for (int i = 1; i < FINES; ++i)
            require(p.fine_at[c][i] >= p.fine_at[c][i - 1], name + " must not fall");
    }

    // Per-bit offsets (slicer_offset_mv.N) override the shared row for bit N.
    auto shared = f.list("slicer_offset_mv", SLICERS);
    for (int b = 0; b < BITS; ++b) {
        std::string name = "slicer_offset_mv." + std::to_string(b);
        copy_to(p.offset[b], f.has(name) ? f.list(name, SLICERS) : shared);
    }

    copy_to(p.trim_levels, f.list("trim_levels_mv", 3));
    copy_to(p.trim_step, f.list("trim_step_mv", 3));
    auto span = f.list("trim_span_mv", 2);
    p.trim_lo = span[0];
    p.trim_hi = span[1];
    require(p.trim_levels[0] < p.trim_levels[1] && p.trim_levels[1] < p.trim_levels[2], "trim_levels_mv must rise");
    for (double s : p.trim_step)
        require(s > 0, "trim_step_mv must be positive");
    require(p.trim_lo < 0 && p.trim_hi > 0, "trim_span_mv must be negative then positive");

    p.clk_q = f.number("clk_q_ps");
    p.handoff = f.number("handoff_ps");
    copy_to(p.tap, f.list("tap_mv", TAPS));
    for (int i = 1; i < TAPS; ++i)
        require(p.tap[i] > p.tap[i - 1], "tap_mv must rise");

    p.noise = f.number("noise_mv_rms");
    p.rj = f.number("rj_ps_rms");
    require(p.noise >= 0 && p.rj >= 0, "noise and jitter must not be negative");
    p.supply_pp = f.number_or("supply_mv_pp", 0.0);

    // model-only figures with stated defaults
    if (f.has("leaf_skew_ps"))
        copy_to(p.skew, f.list("leaf_skew_ps", BITS));
    p.vref_tau_ns = f.number_or("vref_tau_ns", 12.0);
    p.vmon_tau_ns = f.number_or("vmon_tau_ns", 24.0);
    require(p.vref_tau_ns >= 0 && p.vmon_tau_ns >= 0, "line time constants must not be negative");

    p.duty_ps_per_code = f.number("duty_ps_per_code");
    p.duty_error = f.number("duty_error_ps");
    p.duty_offset = f.number("duty_detector_offset_ps");
    require(p.duty_ps_per_code > 0, "duty_ps_per_code must be positive");
    p.duty_sigma = f.number_or("duty_detector_sigma_ps", 2.0);
    require(p.duty_sigma >= 0, "duty_detector_sigma_ps must not be negative");
    p.duty_raw_given = f.has("duty_detector_raw_ps");
    p.duty_raw = f.number_or("duty_detector_raw_ps", 0.0);
    return p;
}

double Params::p0_to_p90(int duty_code) const
{
    return ui + duty_error + (duty_code - DUTY_MID) * duty_ps_per_code;
}

// ck8's high time sets p0 to p90 and p180 to p270, so p90 and p270 follow the code.
Params Params::at_duty(int duty_code) const
{
    Params q = *this;
    double shift = (duty_code - DUTY_MID) * duty_ps_per_code;
    q.phase_error[1] += shift;
    q.phase_error[3] += shift;
    return q;
}

bool duty_decision(const Params& p, int duty_code, bool chop, double raw_offset_ps)
{
    double first = p.p0_to_p90(duty_code);
    double second = 2 * p.ui - first;
    // Both offsets are stated as p0 to p90 less one UI at balance, which moves the
    // difference of the two spacings by twice as much.
    double offset = 2 * ((chop ? -raw_offset_ps : raw_offset_ps) + p.duty_offset);
    bool shorter = first < second + offset;
    return shorter != chop;
}

// Figures that only the timing margin reads, so training runs without them.
void Params::read_margin(const Figures& f)
{
    static const char* names[PHASES] = {"0", "90", "180", "270"};
    for (int k = 0; k < PHASES; ++k) {
        phase_sigma[k] = f.number(std::string("phase_sigma_p") + names[k] + "_ps");
        offset_residual[k] = f.number(std::string("offset_residual_p") + names[k] + "_mv");
        require(phase_sigma[k] >= 0, "phase sigmas must not be negative");
    }
    phase_loss = f.number("phase_loss_ps");
    aperture = f.number("aperture_ps");
    clock_jitter = f.number("clock_jitter_ps_rms");
    require(phase_loss >= 0 && aperture >= 0 && clock_jitter >= 0,
            "phase_loss_ps, aperture_ps and clock_jitter_ps_rms must not be negative");
    double lost = f.number("phase_lost_seeds");
    require(lost >= 0 && lost == std::floor(lost), "phase_lost_seeds must be a whole number, not negative");
    phase_lost = int(lost);
}

double Params::delay(int coarse_code, int fine_code) const
{
    int c = std::clamp(coarse_code, 0, int(coarse.size()) - 1);
    int f = std::clamp(fine_code, 0, FINES - 1);
    if (size_t(c) < fine_at.size())
        return coarse[c] + fine_at[c][f];
    return coarse[c] + fine[f];
}

// Trip-point shift of a trim code at an input level: the code law at 200 mV comes from the span
// and is scaled by the step at the level against the step at the middle level.
double Params::trim_shift(int code, double level) const
{
    code = std::clamp(code, 0, 63);
    double at_middle = code < 32 ? trim_lo * (32 - code) / 32.0 : trim_hi * (code - 32) / 31.0;
    double step;
    if (level <= trim_levels[0])
        step = trim_step[0];
    else if (level >= trim_levels[2])
        step = trim_step[2];
    else {
        int i = level < trim_levels[1] ? 0 : 1;
        double x = (level - trim_levels[i]) / (trim_levels[i + 1] - trim_levels[i]);
        step = trim_step[i] + x * (trim_step[i + 1] - trim_step[i]);
    }
    return at_middle * step / trim_step[1];
}

double trip_mv(const Params& p, int bit, int slicer, int trim, double level)
{
    return level + p.offset[bit][slicer] + p.trim_shift(trim, level);
}

// -----------------------------------------------------------------------------
// pulse kernels
// -----------------------------------------------------------------------------

static double interpolate(const std::vector<double>& v, double t0, double dt, double t)
{
    double x = (t - t0) / dt;
    if (x < 0 || x > double(v.size() - 1))
        return 0.0;
    size_t i = size_t(x);
    if (i + 1 >= v.size())
        return v.back();
    double a = x - double(i);
    return v[i] + a * (v[i + 1] - v[i]);
}

Kernel sample_pulse(const std::vector<double>& pulse, double t0, double dt, double tau, double ui)
{
    Kernel k;
    double end = t0 + dt * double(pulse.size() - 1);
    k.first = int(std::ceil((t0 - tau) / ui));
    int last = int(std::floor((end - tau) / ui));
    for (int i = k.first; i <= last; ++i) {
        double t = i * ui + tau;
        k.value.push_back(interpolate(pulse, t0, dt, t));
        k.slope.push_back((interpolate(pulse, t0, dt, t + dt) - interpolate(pulse, t0, dt, t - dt)) / (2 * dt));
    }

    // Entries under a microvolt at both ends are dropped; they cost time on every sample.
    auto negligible = [&](size_t j) { return std::fabs(k.value[j]) < 1e-3 && std::fabs(k.slope[j]) < 1e-4; };
    size_t head = 0, tail = k.value.size();
    while (head < tail && negligible(head))
        ++head;
    while (tail > head && negligible(tail - 1))
        --tail;
    if (head == tail)
        head = tail = 0;
    k.value = std::vector<double>(k.value.begin() + long(head), k.value.begin() + long(tail));
    k.slope = std::vector<double>(k.slope.begin() + long(head), k.slope.begin() + long(tail));
    k.first += int(head);
    return k;
}

Lookup Lookup::from(const Kernel& k)
{
    if (k.value.size() > 64)
        throw FiguresError("pulse response longer than 64 UI");
    Lookup l;
    l.first = k.first;
    l.chunks = int((k.value.size() + 7) / 8);
    l.value.assign(size_t(l.chunks) * 256, 0.0);
    l.slope.assign(size_t(l.chunks) * 256, 0.0);
    for (int c = 0; c < l.chunks; ++c) {
        double* value = &l.value[size_t(c * 256)];
        double* slope = &l.slope[size_t(c * 256)];
        for (int byte = 1; byte < 256; ++byte) {
            int bit = __builtin_ctz(unsigned(byte));
            size_t j = size_t(8 * c + 7 - bit);
            int rest = byte & (byte - 1);
            value[byte] = value[rest] + (j < k.value.size() ? k.value[j] : 0.0);
            slope[byte] = slope[rest] + (j < k.value.size() ? k.slope[j] : 0.0);
        }
    }
    return l;
}

double Lookup::sum(uint64_t window, double& slope_sum) const
{
    double v = 0;
    for (int c = 0; c < chunks; ++c) {
        size_t index = size_t(c * 256) + size_t((window >> (56 - 8 * c)) & 0xFF);
        v += value[index];
        slope_sum += slope[index];
    }
    return v;
}

int Kernel::peak() const
{
    if (value.empty())
        throw std::runtime_error("pulse response does not reach the sampling grid");
    return first + int(std::max_element(value.begin(), value.end()) - value.begin());
}

// -----------------------------------------------------------------------------
// noise
// -----------------------------------------------------------------------------

namespace {

constexpr int GAUSS_BITS = 16;

// Quantiles of the unit normal at the centres of 2^16 equal-probability bins, so one table
// lookup a draw replaces a transcendental function; the tails stop near 4.3 sigma.
struct GaussTable {
    std::vector<double> z;
    GaussTable() : z(size_t(1) << GAUSS_BITS)
    {
        const size_t n = z.size();
        for (size_t i = 0; i < n / 2; ++i) {
            double p = (double(i) + 0.5) / double(n);
            double lo = -10, hi = 0;
            for (int k = 0; k < 60; ++k) {
                double mid = 0.5 * (lo + hi);
                (0.5 * std::erfc(-mid / std::sqrt(2.0)) < p ? lo : hi) = mid;
            }
            z[i] = 0.5 * (lo + hi);
            z[n - 1 - i] = -z[i];
        }
    }
};

const GaussTable& gauss_table()
{
    static const GaussTable table;
    return table;
}

uint64_t splitmix(uint64_t& x)
{
    uint64_t z = (x += 0x9E3779B97F4A7C15ull);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
}

inline uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

} // namespace

Noise::Noise(uint64_t seed) : table_(gauss_table().z.data())
{
    for (auto& s : state_)
        s = splitmix(seed);
}

uint64_t Noise::next()
{
    uint64_t result = rotl(state_[1] * 5, 7) * 9;
    uint64_t t = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= t;
    state_[3] = rotl(state_[3], 45);
    return result;
}

double Noise::gauss()
{
    return table_[next() >> (64 - GAUSS_BITS)];
}

std::vector<uint8_t> prbs7(size_t count, unsigned seed)
{
    if (seed == 0 || seed > 127)
        throw std::invalid_argument("PRBS7 seed must be 1 to 127");
    std::vector<uint8_t> bits(count);
    unsigned state = seed;
    for (size_t n = 0; n < count; ++n) {
        unsigned fresh = ((state >> 6) ^ (state >> 5)) & 1;
        bits[n] = uint8_t((state >> 6) & 1);
        state = ((state << 1) | fresh) & 0x7F;
    }
    return bits;
}

// -----------------------------------------------------------------------------
// streaming link
// -----------------------------------------------------------------------------

Link::Link(const Params& p, uint64_t seed) : p_(p), noise_(seed), phase_at_mid_(p.phase_error)
{
    // The detector's raw offset is drawn once a die, apart from the noise of the traffic.
    Noise die(seed * 7919 + 101);
    detector_raw_ = p_.duty_raw_given ? p_.duty_raw : p_.duty_sigma * die.gauss();

    // Lag the RX cycles behind the TX cycles far enough that every bit a sample needs is sent,
    // with p90 and p270 anywhere in the duty code's range.
    double reach = DUTY_MID * p_.duty_ps_per_code;
    double late = p_.clock_delay + p_.delay(int(p_.coarse.size()) - 1, FINES - 1) + 8 * p_.rj + reach;
    double early = p_.clock_delay - 8 * p_.rj - reach;
    double skew_max = *std::max_element(p_.skew.begin(), p_.skew.end());
    double skew_min = *std::min_element(p_.skew.begin(), p_.skew.end());
    double e_max = *std::max_element(p_.phase_error.begin(), p_.phase_error.end());
    double e_min = *std::min_element(p_.phase_error.begin(), p_.phase_error.end());
    late += skew_max + e_max + PHASES * p_.ui;
    early += skew_min + e_min;
    int first = 0, last = 0;
    for (const auto* pulse : {&p_.victim, &p_.xtalk_a, &p_.xtalk_b}) {
        Kernel k = sample_pulse(*pulse, p_.pulse_t0, p_.pulse_dt, late, p_.ui);
        first = std::min(first, k.first);
        Kernel e = sample_pulse(*pulse, p_.pulse_t0, p_.pulse_dt, early, p_.ui);
        last = std::max(last, e.first + int(e.value.size()));
    }
    lag_ = uint64_t(std::max(0, (-first + 7) / 8)) + 1;
    if (int64_t(lag_) * 8 + 16 + last >= RING)
        throw FiguresError("pulse responses too long for the model's history");

    set_delay(0, 0);
    settle_lines();
}

void Link::push_tx(int bit, uint8_t byte)
{
    for (int i = 0; i < 8; ++i) {
        size_t n = size_t(written_[bit] + i) & (RING - 1);
        ring_[bit][n] = (byte >> i) & 1;
        uint64_t mask = uint64_t(1) << (n & 63);
        packed_[bit][n >> 6] = (byte >> i & 1) ? (packed_[bit][n >> 6] | mask) : (packed_[bit][n >> 6] & ~mask);
    }
    written_[bit] += 8;
    if (bit == BITS - 1)
        tx_count_ = uint64_t(written_[bit]);
}

uint8_t Link::tx_bit(int bit, int64_t n) const
{
    if (n < 0)
        return 0;
    if (n >= written_[bit] || n < written_[bit] - RING)
        throw std::logic_error("link history does not hold the bit a sample needs");
    return ring_[bit][size_t(n) & (RING - 1)];
}

void Link::set_delay(int coarse_code, int fine_code)
{
    double d = p_.delay(coarse_code, fine_code);
    if (d == delay_ && !victim_[0][0].value.empty())
        return;
    delay_ = d;
    build_kernels();
}

void Link::set_duty(int code)
{
    if (code == duty_)
        return;
    duty_ = code;
    double shift = (code - DUTY_MID) * p_.duty_ps_per_code;
    p_.phase_error = phase_at_mid_;
    p_.phase_error[1] += shift;
    p_.phase_error[3] += shift;
    build_kernels();
}

void Link::build_kernels()
{
    for (int b = 0; b < BITS; ++b)
        for (int k = 0; k < PHASES; ++k) {
            double tau = p_.clock_delay + delay_ + p_.phase_error[k] + p_.skew[b];
            victim_[b][k] = sample_pulse(p_.victim, p_.pulse_t0, p_.pulse_dt, tau, p_.ui);
            xtalk_a_[b][k] = sample_pulse(p_.xtalk_a, p_.pulse_t0, p_.pulse_dt, tau, p_.ui);
            xtalk_b_[b][k] = sample_pulse(p_.xtalk_b, p_.pulse_t0, p_.pulse_dt, tau, p_.ui);
            peak_[b][k] = victim_[b][k].peak();
            lut_victim_[b][k] = Lookup::from(victim_[b][k]);
            lut_a_[b][k] = Lookup::from(xtalk_a_[b][k]);
            lut_b_[b][k] = Lookup::from(xtalk_b_[b][k]);
        }
}

void Link::settle_lines()
{
    for (int b = 0; b < BITS; ++b)
        for (int l = 0; l < LINES; ++l)
            line_[b][l] = p_.tap[std::clamp(controls[b].tap[l], 0, TAPS - 1)];
}

void Link::step_lines(double dt_ns)
{
    double a_ref = p_.vref_tau_ns > 0 ? 1 - std::exp(-dt_ns / p_.vref_tau_ns) : 1.0;
    double a_mon = p_.vmon_tau_ns > 0 ? 1 - std::exp(-dt_ns / p_.vmon_tau_ns) : 1.0;
    for (int b = 0; b < BITS; ++b)
        for (int l = 0; l < LINES; ++l) {
            double target = p_.tap[std::clamp(controls[b].tap[l], 0, TAPS - 1)];
            line_[b][l] += (target - line_[b][l]) * (l == LINES - 1 ? a_mon : a_ref);
        }
}

// History bits newest - 63 to newest, the newest at bit 63; indices below zero read the ring's
// unwritten end, which holds zeros until the ring wraps.
uint64_t Link::window(int bit, int64_t newest) const
{
    if (newest >= written_[bit] || newest - 63 < written_[bit] - RING)
        throw std::logic_error("link history does not hold the bit a sample needs");
    size_t low = size_t(newest - 63) & (RING - 1);
    size_t word = low >> 6, shift = low & 63;
    uint64_t x = packed_[bit][word] >> shift;
    if (shift)
        x |= packed_[bit][(word + 1) & (RING / 64 - 1)] << (64 - shift);
    return x;
}

double Link::bus(int bit, int phase, int64_t u)
{
    double slope = 0;
    const Lookup& lv = lut_victim_[bit][phase];
    double v = p_.bus_zero + lv.sum(window(bit, u - lv.first), slope);
    if (bit > 0) {
        const Lookup& la = lut_a_[bit][phase];
        v += la.sum(window(bit - 1, u - la.first), slope);
    }
    if (bit < BITS - 1) {
        const Lookup& lb = lut_b_[bit][phase];
        v += lb.sum(window(bit + 1, u - lb.first), slope);
    }
    if (noisy && p_.rj > 0)
        v += slope * p_.rj * noise_.gauss();
    return v;
}

void Link::receive(uint64_t rx_cycle, std::array<uint8_t, BITS>& rx_d, std::array<uint8_t, BITS>& rx_m)
{
    for (int j = 0; j < 8; ++j) {
        int64_t u = int64_t(rx_cycle) * 8 + j;
        int k = j & 3;

        // supply bus noise from the ones being driven across the group
        double supply = 0;
        if (p_.supply_pp > 0) {
            int64_t n = u - peak_[0][k];
            int ones = 0;
            for (int b = 0; b < BITS; ++b)
                ones += tx_bit(b, n);
            supply = 0.5 * p_.supply_pp * (2.0 * ones / BITS - 1.0);
        }

        for (int b = 0; b < BITS; ++b) {
            const Controls& c = controls[b];
            if (j == 0) {
                rx_d[b] = 0;
                rx_m[b] = 0;
            }
            double v = c.cal ? line_[b][4] : bus(b, k, u) + supply;

            // Bit i of decided_ is the decision i + 1 UIs back. A hand-off slower than a UI leaves
            // the previous phase's mux on its last output, the decision of five UIs back.
            int dm1 = p_.handoff > p_.ui ? (decided_[b] >> 4 & 1) : (decided_[b] & 1);
            int dm2 = decided_[b] >> 1 & 1;
            int chosen = c.force ? c.sel : (dm1 << 1 | dm2);
            int candidate = 3 - chosen;
            int slicer = k * 4 + candidate;
            double ref = line_[b][candidate];
            double g = noisy ? p_.noise * noise_.gauss() : 0.0;
            uint8_t d = v + g > trip_mv(p_, b, slicer, c.trim[slicer], ref);
            decided_[b] = uint8_t(decided_[b] << 1 | d);
            rx_d[b] |= uint8_t(d << j);

            if (k == 0) {
                double ref_m = line_[b][4];
                double gm = noisy ? p_.noise * noise_.gauss() : 0.0;
                uint8_t m = v + gm > trip_mv(p_, b, MONITOR, c.trim[MONITOR], ref_m);
                rx_m[b] |= uint8_t(m << (j / 4));
            }
        }
    }
}

// -----------------------------------------------------------------------------
// offline evaluation, exhaustive search and eye
// -----------------------------------------------------------------------------

static uint8_t stream_bit(const std::vector<uint8_t>& s, int64_t n, bool outside_zero)
{
    if (n >= 0 && n < int64_t(s.size()))
        return s[size_t(n)];
    if (outside_zero || s.empty())
        return 0;
    throw std::logic_error("sample outside the recorded stream");
}

std::vector<Sample> evaluate(const Params& p, const Streams& s, int bit, int coarse_code, int fine_code,
                             const EvalOptions& o)
{
    const auto& victim = s.bits.at(size_t(bit));
    if (victim.size() < 8)
        throw std::invalid_argument("bit stream too short");
    Noise noise(o.seed);
    bool all = std::all_of(s.bits.begin(), s.bits.end(), [&](const auto& v) { return v.size() == victim.size(); });

    std::array<Kernel, PHASES> kv, ka, kb;
    std::array<int, PHASES> peak{};
    for (int k = 0; k < PHASES; ++k) {
        double tau = p.clock_delay + p.delay(coarse_code, fine_code) + p.phase_error[k] + p.skew[bit] +
                     o.time_offset;
        kv[k] = sample_pulse(p.victim, p.pulse_t0, p.pulse_dt, tau, p.ui);
        ka[k] = sample_pulse(p.xtalk_a, p.pulse_t0, p.pulse_dt, tau, p.ui);
        kb[k] = sample_pulse(p.xtalk_b, p.pulse_t0, p.pulse_dt, tau, p.ui);
        peak[k] = kv[k].peak();
    }

    // sampled UI range, as indices of the victim stream
    int64_t size = int64_t(victim.size());
    int64_t lo = 2, hi = size;
    if (!o.outside_zero) {
        for (int k = 0; k < PHASES; ++k)
            for (const Kernel* kk : {&kv[k], &ka[k], &kb[k]}) {
                int64_t span = int64_t(kk->value.size());
                lo = std::max(lo, kk->first + span - 1 - peak[k]);
                hi = std::min(hi, size - (peak[k] - kk->first));
            }
    }
    if (o.first >= 0)
        lo = std::max(lo, o.first);
    if (o.last >= 0)
        hi = std::min(hi, o.last);

    std::vector<Sample> out;
    out.reserve(size_t(std::max<int64_t>(0, hi - lo)));
    for (int64_t n = lo; n < hi; ++n) {
        int k = int(((n % PHASES) + PHASES) % PHASES);
        int64_t u = n + peak[k];
        double v = p.bus_zero, slope = 0;
        auto add = [&](const Kernel& kk, const std::vector<uint8_t>& st) {
            int64_t newest = u - kk.first;
            size_t count = kk.value.size();
            if (!o.outside_zero && st.size() == victim.size()) {
                // the sampled range keeps every index inside the stream
                const uint8_t* bits = st.data() + newest;
                for (size_t j = 0; j < count; ++j)
                    if (*(bits - j)) {
                        v += kk.value[j];
                        slope += kk.slope[j];
                    }
                return;
            }
            for (size_t j = 0; j < count; ++j)
                if (stream_bit(st, newest - int64_t(j), o.outside_zero)) {
                    v += kk.value[j];
                    slope += kk.slope[j];
                }
        };
        add(kv[k], victim);
        if (bit > 0)
            add(ka[k], s.bits[size_t(bit - 1)]);
        if (bit < BITS - 1)
            add(kb[k], s.bits[size_t(bit + 1)]);
        if (all && p.supply_pp > 0) {
            int ones = 0;
            for (const auto& st : s.bits)
                ones += st[size_t(n)];
            v += 0.5 * p.supply_pp * (2.0 * ones / BITS - 1.0);
        }
        if (o.noisy) {
            v += slope * p.rj * noise.gauss();
            v += p.noise * noise.gauss();
        }
        out.push_back({v, k, victim[size_t(n)], stream_bit(victim, n - 1, true), stream_bit(victim, n - 2, true),
                       slope});
    }
    return out;
}

SearchResult search_threshold(const Params& p, const std::vector<Sample>& samples, int bit, int candidate,
                              const std::array<int, SLICERS>& trims)
{
    const double inf = std::numeric_limits<double>::infinity();
    uint8_t d1 = candidate < 2, d2 = candidate % 2 == 0;
    std::array<double, PHASES> max_zero, min_one;
    max_zero.fill(-inf);
    min_one.fill(inf);
    for (const Sample& s : samples) {
        if (s.prev1 != d1 || s.prev2 != d2)
            continue;
        if (s.bit)
            min_one[s.phase] = std::min(min_one[s.phase], s.bus);
        else
            max_zero[s.phase] = std::max(max_zero[s.phase], s.bus);
    }

    // Virtual taps continue the string's step past both ends, because the zero level after 00 and
    // 01 lies below tap 0 and a range cut off at the string end would move its centre.
    const int below = 40, above = 40;
    double step = (p.tap[TAPS - 1] - p.tap[0]) / (TAPS - 1);
    auto level = [&](int t) {
        if (t < 0)
            return p.tap[0] + t * step;
        if (t >= TAPS)
            return p.tap[TAPS - 1] + (t - TAPS + 1) * step;
        return p.tap[size_t(t)];
    };

    SearchResult r;
    int run_start = 0;
    bool in_run = false;
    for (int t = -below; t <= TAPS + above; ++t) {
        bool clean = t < TAPS + above;
        for (int k = 0; k < PHASES && clean; ++k) {
            int slicer = k * 4 + candidate;
            double trip = trip_mv(p, bit, slicer, trims[slicer], level(t));
            clean = max_zero[k] <= trip && trip < min_one[k];
        }
        if (clean && !in_run) {
            run_start = t;
            in_run = true;
        }
        if (!clean && in_run) {
            if (!r.found || t - 1 - run_start > r.hi - r.lo) {
                r.lo = run_start;
                r.hi = t - 1;
                r.found = true;
            }
            in_run = false;
        }
    }
    if (r.found) {
        r.centre_mv = 0.5 * (level(r.lo) + level(r.hi));
        r.past_string = r.lo < 0 || r.hi >= TAPS;
    }
    return r;
}

// distance of a trained tap from the centre of its search
static double tap_error(const Params& p, const SearchResult& r, int tap)
{
    return std::fabs(p.tap[size_t(std::clamp(tap, 0, TAPS - 1))] - r.centre_mv);
}

ThresholdErrors threshold_errors(const Params& p, const Streams& sent, const std::array<Controls, BITS>& codes,
                                 int coarse_code, int fine_code, bool noisy, uint64_t seed, bool verbose)
{
    ThresholdErrors t;
    for (int b = 0; b < BITS; ++b) {
        EvalOptions eo;
        eo.noisy = noisy;
        eo.seed = seed * 977 + uint64_t(b);
        auto samples = evaluate(p, sent, b, coarse_code, fine_code, eo);
        for (int cand = 0; cand < 4; ++cand) {
            auto r = search_threshold(p, samples, b, cand, codes[b].trim);
            if (!r.found) {
                ++t.closed;
                continue;
            }
            t.past_string += r.past_string;
            double level = p.tap[size_t(std::clamp(codes[b].tap[cand], 0, TAPS - 1))];
            double error = tap_error(p, r, codes[b].tap[cand]);
            if (verbose)
                std::fprintf(stderr, "bit %2d s%d%d  tap %2d = %6.1f mV  clean taps %2d..%2d  centre %6.1f mV\n", b,
                             cand < 2, cand % 2 == 0, codes[b].tap[cand], level, r.lo, r.hi, r.centre_mv);
            if (error > t.worst_mv) {
                t.worst_mv = error;
                t.worst_bit = b;
            }
        }
    }
    return t;
}

// Each window draws the same noise sequence from its own start, so the windows differ only in how the
// noise falls on the traffic. The noise-free samples are worked out once for the whole record.
WindowedErrors threshold_errors_windowed(const Params& p, const Streams& sent,
                                         const std::array<Controls, BITS>& codes, int coarse_code, int fine_code,
                                         uint64_t seed, size_t length, int windows, int stride)
{
    if (windows < 1 || stride < 1 || length < 8)
        throw std::invalid_argument("windows need a count, a stride and a length");
    if (stride % PHASES)
        throw std::invalid_argument("window stride must keep the phases, a multiple of 4 UI");
    WindowedErrors t;
    t.worst_mv.assign(size_t(windows), -1.0);
    std::vector<int> worst_bit(size_t(windows), -1), closed(size_t(windows), 0), past(size_t(windows), 0);
    for (int b = 0; b < BITS; ++b) {
        EvalOptions eo;
        auto clean = evaluate(p, sent, b, coarse_code, fine_code, eo);
        if (clean.size() < length + size_t(windows - 1) * size_t(stride))
            throw std::invalid_argument("record too short for the search windows");
        std::vector<Sample> samples(length, clean[0]);
        for (int w = 0; w < windows; ++w) {
            Noise noise(seed * 977 + uint64_t(b));
            auto first = clean.begin() + long(w) * stride;
            for (size_t i = 0; i < length; ++i) {
                Sample x = first[long(i)];
                x.bus += x.slope * p.rj * noise.gauss();
                x.bus += p.noise * noise.gauss();
                samples[i] = x;
            }
            for (int cand = 0; cand < 4; ++cand) {
                auto r = search_threshold(p, samples, b, cand, codes[b].trim);
                if (!r.found) {
                    ++closed[size_t(w)];
                    continue;
                }
                past[size_t(w)] += r.past_string;
                double error = tap_error(p, r, codes[b].tap[cand]);
                if (error > t.worst_mv[size_t(w)]) {
                    t.worst_mv[size_t(w)] = error;
                    worst_bit[size_t(w)] = b;
                }
            }
        }
    }

    t.closed = *std::max_element(closed.begin(), closed.end());
    t.past_string = *std::max_element(past.begin(), past.end());
    std::vector<double> sorted = t.worst_mv;
    std::sort(sorted.begin(), sorted.end());
    t.low_mv = sorted.front();
    t.high_mv = sorted.back();
    t.median_mv = sorted[sorted.size() / 2];
    for (int w = 0; w < windows; ++w)
        if (t.worst_mv[size_t(w)] == t.median_mv) {
            t.median_bit = worst_bit[size_t(w)];
            break;
        }
    return t;
}

// Every delay code is tried with the trained thresholds and trims on a stretch of the recorded
// traffic, without noise; the longest run of error-free delays, in delay order, is the eye in time.
Centring eye_in_time(const Params& p, const Streams& sent, const std::array<Controls, BITS>& codes, double trained,
                     size_t bits)
{
    const size_t length = bits + 256;
    Streams part;
    for (int b = 0; b < BITS; ++b)
        part.bits[b].assign(sent.bits[b].begin(), sent.bits[b].begin() + std::min(length, sent.bits[b].size()));

    struct Point {
        double delay;
        bool clean;
    };
    std::vector<Point> points;
    for (int c = 0; c < int(p.coarse.size()); ++c)
        for (int f = 0; f < FINES; ++f) {
            bool clean = true;
            for (int b = 0; b < BITS && clean; ++b) {
                EvalOptions eo;
                for (const Sample& s : evaluate(p, part, b, c, f, eo)) {
                    int cand = 3 - (s.prev1 << 1 | s.prev2);
                    int slicer = s.phase * 4 + cand;
                    double trip = trip_mv(p, b, slicer, codes[b].trim[slicer], p.tap[codes[b].tap[cand]]);
                    if ((s.bus > trip) != bool(s.bit)) {
                        clean = false;
                        break;
                    }
                }
            }
            points.push_back({p.delay(c, f), clean});
        }
    std::stable_sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.delay < b.delay; });

    // runs of clean delays; the eye repeats every UI, so the run that holds the trained delay is
    // taken, or the nearest one when the trained delay has errors
    struct Run {
        size_t first, last;
    };
    std::vector<Run> runs;
    for (size_t i = 0; i < points.size(); ++i) {
        if (!points[i].clean)
            continue;
        if (!runs.empty() && runs.back().last + 1 == i)
            runs.back().last = i;
        else
            runs.push_back({i, i});
    }
    Centring r;
    double best = std::numeric_limits<double>::infinity();
    for (const Run& run : runs) {
        double low = points[run.first].delay, high = points[run.last].delay;
        double distance = trained < low ? low - trained : trained > high ? trained - high : 0.0;
        if (distance < best) {
            best = distance;
            r.found = true;
            r.low_ps = low;
            r.high_ps = high;
            r.centre_ps = 0.5 * (low + high);
            r.inside = distance == 0.0;
            r.edges_visible = run.first > 0 && run.last + 1 < points.size();
        }
    }
    return r;
}

double eye_height_mv(const Params& p, const std::vector<Sample>& samples, const std::array<int, LINES>& taps)
{
    const double inf = std::numeric_limits<double>::infinity();
    double min_one = inf, max_zero = -inf;
    for (const Sample& s : samples) {
        int candidate = 3 - (s.prev1 << 1 | s.prev2);
        double margin = s.bus - p.tap[std::clamp(taps[candidate], 0, TAPS - 1)];
        if (s.bit)
            min_one = std::min(min_one, margin);
        else
            max_zero = std::max(max_zero, margin);
    }
    if (min_one == inf || max_zero == -inf)
        throw std::invalid_argument("eye height needs both ones and zeros");
    return min_one - max_zero;
}

} // namespace bedeye
