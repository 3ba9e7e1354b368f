// -----------------------------------------------------------------------------
// main.cpp   link model driver: training, eye and benchmark
// -----------------------------------------------------------------------------
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include "figures.h"
#include "link.h"
#include "logic.h"
#include "logic_ports.h"
#if __has_include("stat_eye.h")
#include "stat_eye.h"
#define BEDEYE_STAT_EYE 1
#endif

using namespace bedeye;

namespace {

constexpr double CYCLE_NS       = 0.5;
constexpr int    RESET_CYCLES   = 64;
constexpr int    SEARCH_BITS    = 1 << 15;
constexpr int    SEARCH_WINDOWS = 127;
constexpr int    SEARCH_STRIDE  = 4;
constexpr double BER_TARGET     = 1e-12;
// The sweep's error-free run spans about three quarters of a UI at every corner
constexpr double HALF_RUN_UI    = 0.375;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double cpu_seconds()
{
    rusage u{};
    getrusage(RUSAGE_SELF, &u);
    return double(u.ru_utime.tv_sec) + double(u.ru_utime.tv_usec) * 1e-6 + double(u.ru_stime.tv_sec) +
           double(u.ru_stime.tv_usec) * 1e-6;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

// -----------------------------------------------------------------------------
// options
// -----------------------------------------------------------------------------

struct Options {
    std::string mode;
    std::vector<std::string> figures;
    uint64_t seed = 1;
    double max_us = 300;
    double bench_us = 20;
    int codes_bit = 0;
    std::string codes_out, codes_in, bits_in, trace_out, bathtub_out;
    bool search = true;
    bool no_data = false;
    bool noise = true;
    bool verbose = false;
    bool delay_config = true;
    bool margin = true;
    bool after_done = false;
    int64_t first = -1, last = -1;
    double eye_jitter_ps_pp = std::nan(""), eye_noise_mv_pp = 0;
    std::vector<std::pair<uint32_t, uint32_t>> writes;
    std::vector<uint32_t> reads;
    struct TimedWrite {
        double us;
        uint32_t address, data;
    };
    std::vector<TimedWrite> timed_writes;
};

uint32_t parse_uint(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    unsigned long long v = std::strtoull(text.c_str(), &end, 0);
    if (text.empty() || *end != '\0' || v > 0xFFFFFFFFull)
        throw UsageError(what + " is not an unsigned number: '" + text + "'");
    return uint32_t(v);
}

double parse_double(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(v))
        throw UsageError(what + " is not a number: '" + text + "'");
    return v;
}

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("usage: bedeye_model train|eye|bench --figures FILE [options]");
    Options o;
    o.mode = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw UsageError(a + " needs a value");
            return argv[++i];
        };
        if (a == "--figures")
            o.figures.push_back(value());
        else if (a == "--seed")
            o.seed = parse_uint(value(), a);
        else if (a == "--max-us")
            o.max_us = parse_double(value(), a);
        else if (a == "--us")
            o.bench_us = parse_double(value(), a);
        else if (a == "--codes-bit")
            o.codes_bit = int(parse_uint(value(), a));
        else if (a == "--codes-out")
            o.codes_out = value();
        else if (a == "--codes")
            o.codes_in = value();
        else if (a == "--bits")
            o.bits_in = value();
        else if (a == "--trace")
            o.trace_out = value();
        else if (a == "--bathtub")
            o.bathtub_out = value();
        else if (a == "--first")
            o.first = parse_uint(value(), a);
        else if (a == "--last")
            o.last = parse_uint(value(), a);
        else if (a == "--eye-jitter-ps-pp")
            o.eye_jitter_ps_pp = parse_double(value(), a);
        else if (a == "--eye-noise-mv-pp")
            o.eye_noise_mv_pp = parse_double(value(), a);
        else if (a == "--no-search")
            o.search = false;
        else if (a == "--no-data")
            o.no_data = true;
        else if (a == "--no-noise")
            o.noise = false;
        else if (a == "--noise")
            o.noise = true;
        else if (a == "--verbose")
            o.verbose = true;
        else if (a == "--after-done")
            o.after_done = true;
        else if (a == "--no-margin")
            o.margin = false;
        else if (a == "--no-delay-config")
            o.delay_config = false;
        else if (a == "--apb-write") {
            std::string w = value();
            auto eq = w.find('=');
            if (eq == std::string::npos)
                throw UsageError("--apb-write takes ADDRESS=VALUE");
            o.writes.emplace_back(parse_uint(w.substr(0, eq), a), parse_uint(w.substr(eq + 1), a));
        } else if (a == "--apb-write-at") {
            std::string w = value();
            auto colon = w.find(':');
            auto eq = w.find('=');
            if (colon == std::string::npos || eq == std::string::npos || eq < colon)
                throw UsageError("--apb-write-at takes US:ADDRESS=VALUE");
            o.timed_writes.push_back({parse_double(w.substr(0, colon), a),
                                      parse_uint(w.substr(colon + 1, eq - colon - 1), a),
                                      parse_uint(w.substr(eq + 1), a)});
        } else if (a == "--apb-read")
            o.reads.push_back(parse_uint(value(), a));
        else
            throw UsageError("unknown option " + a);
    }
    std::stable_sort(o.timed_writes.begin(), o.timed_writes.end(),
                     [](const Options::TimedWrite& x, const Options::TimedWrite& y) { return x.us < y.us; });
    if (o.figures.empty())
        throw UsageError("no --figures file given");
    if (o.codes_bit < 0 || o.codes_bit >= BITS)
        throw UsageError("--codes-bit must be 0 to 15");
    return o;
}

Params load(const Options& o, Figures& f)
{
    for (const auto& path : o.figures)
        f.load(path);
    return Params::from(f);
}

// -----------------------------------------------------------------------------
// closed loop of link and logic
// -----------------------------------------------------------------------------

struct Run {
    Link link;
    Logic logic;
    const Options& options;
    uint64_t cycle = 0;
    int delay_jumps = 0, decode_errors = 0, beyond_table = 0;
    int coarse = -1, fine = -1;
    int duty = DUTY_MID, duty_jumps = 0, strobes = 0;
    bool dec = false, strobe_before = false;
    std::array<uint8_t, BITS> rx_d{}, rx_m{};
    Streams* record = nullptr;
    int step_code = -1;
    ApbOp* status_op = nullptr;

    Run(const Params& p, const Options& o) : link(p, o.seed), options(o)
    {
        link.noisy = o.noise;
    }

    void apply_delay()
    {
        if (!logic.update())
            return;
        int c = logic.coarse(), f = logic.fine();
        if (!logic.decode_ok())
            ++decode_errors;
        if (c >= int(link.params().coarse.size()))
            ++beyond_table;
        if (coarse >= 0 && (std::abs(c - coarse) > 1 || std::abs(f - fine) > 1)) {
            ++delay_jumps;
            if (options.verbose)
                std::fprintf(stderr, "delay jump at cycle %llu: %d,%d to %d,%d\n", (unsigned long long)cycle, coarse,
                             fine, c, f);
        }
        coarse = c;
        fine = f;
        link.set_delay(c, f);
    }

    // A duty code change of more than one step could shorten a ck8 pulse by more than a step.
    void apply_duty()
    {
        int code = logic.duty();
        if (std::abs(code - duty) > 1)
            ++duty_jumps;
        duty = code;
        link.set_duty(code);
    }

    void step()
    {
        for (int b = 0; b < BITS; ++b) {
            uint8_t byte = options.no_data ? 0 : logic.tx_byte(b);
            link.push_tx(b, byte);
            if (record)
                for (int j = 0; j < 8; ++j)
                    record->bits[b].push_back((byte >> j) & 1);
        }
        apply_duty();
        if (cycle >= link.lag_cycles()) {
            logic.read_controls(link.controls);
            apply_delay();
            link.receive(cycle - link.lag_cycles(), rx_d, rx_m);
        } else {
            rx_d.fill(0);
            rx_m.fill(0);
        }
        logic.set_rx(rx_d, rx_m);
        logic.set_dec(dec);
        logic.cycle();
        link.step_lines(CYCLE_NS);
        ++cycle;

        // the detector decides on each rising strobe and holds dec until the next
        bool strobe = logic.strobe();
        if (strobe && !strobe_before) {
            dec = duty_decision(link.params(), duty, logic.chop(), link.detector_raw_ps());
            ++strobes;
        }
        strobe_before = strobe;
    }

    // Poll the status register for the trace; a read takes a few word cycles.
    void poll_status()
    {
        if (status_op && !status_op->finished)
            return;
        if (status_op)
            step_code = int(field(status_op->read, "step"));
        if (cycle % 200 == 0)
            status_op = logic.apb(false, REG_STATUS);
    }

    uint32_t read_register(uint32_t address)
    {
        ApbOp* op = logic.apb(false, address);
        for (int i = 0; i < 1000 && !op->finished; ++i)
            step();
        if (!op->finished || op->error)
            throw std::runtime_error("APB read of register " + std::to_string(address) + " failed");
        return op->read;
    }

    static uint32_t field(uint32_t word, const std::string& name)
    {
        for (const Field& f : STATUS_FIELDS)
            if (name == f.name)
                return (word >> f.lsb) & ((1u << f.width) - 1);
        throw std::logic_error("no status field " + name);
    }

    // Clocks run with reset released first: Verilator starts every flop at zero, so the reset
    // synchronisers must rise before asserting reset gives the asynchronous resets an edge.
    void reset()
    {
        logic.set_reset(false);
        for (int i = 0; i < RESET_CYCLES; ++i)
            step();
        logic.set_reset(true);
        for (int i = 0; i < RESET_CYCLES; ++i)
            step();
        logic.set_reset(false);

        // The delay line and the duty corrector start from the codes the logic holds in reset.
        coarse = logic.coarse();
        fine = logic.fine();
        link.set_delay(coarse, fine);
        duty = logic.duty();
        duty_jumps = 0;
        link.set_duty(duty);
    }
};

// ---- training trace of one bit
class Trace {
public:
    Trace(const std::string& path, int bit) : bit_(bit)
    {
        if (path.empty())
            return;
        out_.open(path);
        if (!out_)
            throw std::runtime_error("cannot write trace " + path);
        out_ << "time_us,step,coarse,fine,tap_c11,tap_c10,tap_c01,tap_c00,tap_cm,"
                "v11_mv,v10_mv,v01_mv,v00_mv,vmon_mv,cal,force";
        for (int k = 0; k < SLICERS; ++k)
            out_ << ",trim" << k;
        out_ << "\n";
    }

    void sample(const Run& run, double time_us, bool last = false)
    {
        if (!out_.is_open())
            return;
        const Controls& c = run.link.controls[bit_];
        std::vector<int> key = {run.step_code, run.coarse, run.fine, c.cal, c.force};
        key.insert(key.end(), c.tap.begin(), c.tap.end());
        key.insert(key.end(), c.trim.begin(), c.trim.end());
        if (key == last_ && !last)
            return;
        last_ = key;
        out_ << time_us << "," << run.step_code << "," << run.coarse << "," << run.fine;
        for (int t : c.tap)
            out_ << "," << t;
        for (int l = 0; l < LINES; ++l)
            out_ << "," << run.link.line_mv(bit_, l);
        out_ << "," << c.cal << "," << c.force;
        for (int t : c.trim)
            out_ << "," << t;
        out_ << "\n";
    }

private:
    std::ofstream out_;
    int bit_;
    std::vector<int> last_;
};

void write_codes(const std::string& path, int bit, int coarse, int fine, int duty, const Controls& c)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write codes " + path);
    out << "# trained codes of one bit: delay, duty, 17 trims, 5 taps (c11 c10 c01 c00 cm)\n";
    out << "bit     " << bit << "\n";
    out << "coarse  " << coarse << "\n";
    out << "fine    " << fine << "\n";
    out << "duty    " << duty << "\n";
    out << "trim   ";
    for (int t : c.trim)
        out << " " << t;
    out << "\ntap    ";
    for (int t : c.tap)
        out << " " << t;
    out << "\n";
    if (!out)
        throw std::runtime_error("cannot write codes " + path);
}

// ---- delay table as the logic reads it
struct DelayConfig {
    int coarse_max = 0, half_width = 0;
    std::array<int, DELAY_STEP_REGS * DELAY_STEPS_PER_REG> steps{};
};

// Each coarse step is counted in half codes of the fine law at the code below it, where the sweep
// stands when it moves up. The half-width is HALF_RUN_UI of a UI in fine codes of coarse code 0.
DelayConfig delay_config(const Params& p)
{
    DelayConfig d;
    d.coarse_max = std::min<int>(int(p.coarse.size()) - 1, int(DELAY_COARSE_MAX_MASK));
    auto fine_step = [&](int c) { return (p.fine_at[size_t(c)][FINES - 1] - p.fine_at[size_t(c)][0]) / (FINES - 1); };
    if (fine_step(0) <= 0)
        throw FiguresError("figure out of range: the fine law of coarse code 0 must rise");
    d.steps.fill(24);
    for (int c = 0; c < d.coarse_max; ++c) {
        double step = fine_step(c);
        if (step <= 0)
            throw FiguresError("figure out of range: the fine law of coarse code " + std::to_string(c) + " must rise");
        d.steps[size_t(c)] = std::clamp(int(std::lround(2 * (p.delay(c + 1, 0) - p.delay(c, 0)) / step)), 2, 63);
    }
    d.half_width = std::clamp(int(std::lround(HALF_RUN_UI * p.ui / fine_step(0))), 1, 63);
    return d;
}

#ifdef BEDEYE_STAT_EYE
// Terms of the worst bit and phase.
struct Margin {
    double ui = std::numeric_limits<double>::infinity();
    int bit = -1, phase = -1;
    double left_ps = 0, right_ps = 0;    // room before each 1e-12 edge from the phase's sampling point
    double centre_ps = 0;                // sampling point less the 1e-12 eye's centre
    double phase_error_ps = 0, mismatch_ps = 0, skew_ps = 0, aperture_ps = 0, clock_jitter_ps = 0;
    double offset_mv = 0;
};

// Worst timing margin over the sixteen bits and four phases from the statistical eye. Each phase
// is scored on its own: its thresholds as its slicers see them (tap less the zero level, the
// slicer's own offset and trim, and the phase's residual offset), its static error against ideal
// quadrature, and its share of the clock path's mismatch after the sweep's centring. The phase of
// largest sigma takes the die's 3-sigma loss whole and the others in proportion to their sigma.
Margin timing_margin(const Params& p, const Figures& f, int coarse, int fine,
                     const std::array<Controls, BITS>& codes, const std::string& bathtub_out, bool verbose)
{
    stat_eye::Channel ch;
    ch.ui_ps = p.ui;
    ch.dt_ps = p.pulse_dt;
    ch.t0_ps = p.pulse_t0;
    ch.victim_mv = p.victim;
    ch.aggressor_mv = {p.xtalk_a, p.xtalk_b};

    stat_eye::Assumptions a;
    a.noise_mv_rms = p.noise;
    a.rj_ps_rms = p.rj;
    a.clock_jitter_ps_rms = p.clock_jitter;
    a.aperture_ps = p.aperture;
    a.dj_ui_pp = f.number_or("dj_ui_pp", 0.05);
    a.supply_mv_pp = p.supply_pp;
    a.ber = BER_TARGET;

    double skew_spread = *std::max_element(p.skew.begin(), p.skew.end()) -
                         *std::min_element(p.skew.begin(), p.skew.end());
    double widest = *std::max_element(p.phase_sigma.begin(), p.phase_sigma.end());
    Margin worst;
    for (int b = 0; b < BITS; ++b) {
        double tau = p.clock_delay + p.delay(coarse, fine) + p.skew[b];
        Kernel k = sample_pulse(p.victim, p.pulse_t0, p.pulse_dt, tau, p.ui);
        double sample_ps = tau + k.peak() * p.ui;
        double bit_worst = std::numeric_limits<double>::infinity();
        for (int ph = 0; ph < PHASES; ++ph) {
            stat_eye::Thresholds th;
            for (int cand = 0; cand < 4; ++cand) {
                int d1 = cand < 2, d2 = cand % 2 == 0;
                int s = ph * 4 + cand;
                double level = p.tap[codes[b].tap[cand]];
                th.v[d1][d2] = level - p.bus_zero + p.offset[b][s] + p.trim_shift(codes[b].trim[s], level) +
                               p.offset_residual[ph];
            }
            double mismatch = widest > 0 ? p.phase_loss * p.phase_sigma[ph] / widest : 0.0;
            double error = p.phase_error[ph];
            auto r = stat_eye::margin(ch, th, a, sample_ps, {error}, mismatch + skew_spread);
            double point = sample_ps + error;
            if (verbose)
                std::fprintf(stderr, "bit %2d phase %3d margin %.6f UI\n", b, ph * 90, r.margin_ui);
            bit_worst = std::min(bit_worst, r.margin_ui);
            if (r.margin_ui >= worst.ui)
                continue;
            worst.ui = r.margin_ui;
            worst.bit = b;
            worst.phase = ph;
            worst.left_ps = point - r.left_ps;
            worst.right_ps = r.right_ps - point;
            worst.centre_ps = point - (r.left_ps + r.right_ps) / 2.0;
            worst.phase_error_ps = error;
            worst.mismatch_ps = mismatch;
            worst.skew_ps = skew_spread;
            worst.aperture_ps = p.aperture / 2.0;
            worst.clock_jitter_ps = stat_eye::kClockCrest * p.clock_jitter;
            worst.offset_mv = p.offset_residual[ph];
            if (!bathtub_out.empty()) {
                std::ofstream out(bathtub_out);
                out << "time_ps,ber\n";
                for (const auto& [t, ber] : r.bathtub)
                    out << t << "," << ber << "\n";
                out << "# bit " << b << ", phase " << ph * 90 << ", edges " << r.left_ps - sample_ps << " and "
                    << r.right_ps - sample_ps << " ps, one-sided "
                    << mismatch + skew_spread + p.aperture / 2.0 + stat_eye::kClockCrest * p.clock_jitter << " ps\n";
                if (!out)
                    throw std::runtime_error("cannot write bathtub " + bathtub_out);
            }
        }
        if (verbose)
            std::fprintf(stderr, "bit %2d margin %.6f UI\n", b, bit_worst);
    }
    return worst;
}
#endif

// -----------------------------------------------------------------------------
// modes
// -----------------------------------------------------------------------------

int train(const Options& o)
{
    Figures f;
    Params p = load(o, f);
    Run run(p, o);
    Trace trace(o.trace_out, o.codes_bit);

    run.reset();
    uint64_t start = run.cycle;
    // Program the delay table as firmware would from the delay line's characterisation: the coarse
    // range, each coarse step in half fine codes of its own code, and the half-width of the sweep's
    // error-free run. The reset values suit the first lane's line.
    std::vector<ApbOp*> written;
    if (o.delay_config) {
        DelayConfig d = delay_config(p);
        uint32_t config = run.read_register(REG_DELAY_CFG);
        config = (config & ~(DELAY_COARSE_MAX_MASK | DELAY_HALF_WIDTH_MASK)) | uint32_t(d.coarse_max) |
                 (uint32_t(d.half_width) << DELAY_HALF_WIDTH_LSB);
        written.push_back(run.logic.apb(true, REG_DELAY_CFG, config));
        for (int r = 0; r < DELAY_STEP_REGS; ++r) {
            uint32_t word = 0;
            for (int i = 0; i < DELAY_STEPS_PER_REG; ++i)
                word |= uint32_t(d.steps[size_t(r * DELAY_STEPS_PER_REG + i)]) << (i * DELAY_STEP_BITS);
            written.push_back(run.logic.apb(true, REG_DELAY_STEP0 + 4 * uint32_t(r), word));
        }
        print("coarse_max_set", d.coarse_max);
        print("half_width_set", d.half_width);
        for (int c = 0; c < d.coarse_max; ++c)
            print("coarse_step_set." + std::to_string(c), d.steps[size_t(c)]);
    }
    if (!o.after_done)
        for (const auto& w : o.writes)
            written.push_back(run.logic.apb(true, w.first, w.second));

    uint64_t limit = start + uint64_t(o.max_us * 1000 / CYCLE_NS);
    size_t timed = 0;
    auto run_until_done = [&](uint64_t from) {
        while (run.cycle < limit) {
            // ---- writes at a set time after reset, such as a start during training
            for (; timed < o.timed_writes.size() &&
                   run.cycle >= start + uint64_t(o.timed_writes[timed].us * 1000 / CYCLE_NS);
                 ++timed)
                written.push_back(
                    run.logic.apb(true, o.timed_writes[timed].address, o.timed_writes[timed].data));
            run.step();
            run.poll_status();
            trace.sample(run, double(run.cycle - start) * CYCLE_NS / 1000);
            if (run.logic.done() && run.cycle > from + 200)
                return true;
        }
        return false;
    };
    bool done = run_until_done(start);
    double training_us = double(run.cycle - start) * CYCLE_NS / 1000;

    // ---- registers written after a first training, which must then start again
    std::array<Controls, BITS> trained = run.link.controls;
    if (o.after_done && done) {
        print("first_training_us", training_us);
        for (const auto& w : o.writes)
            written.push_back(run.logic.apb(true, w.first, w.second));
        uint64_t restart = run.cycle;
        bool dropped = false;
        for (int i = 0; i < 4000 && !dropped; ++i) {
            run.step();
            dropped = !run.logic.done();
        }
        print("restarted", dropped);
        if (dropped) {
            done = run_until_done(restart);
            training_us = double(run.cycle - restart) * CYCLE_NS / 1000;
        }
    }
    trace.sample(run, double(run.cycle - start) * CYCLE_NS / 1000, true);

    if (timed < o.timed_writes.size())
        throw std::runtime_error("training ended before the write at " +
                                 std::to_string(o.timed_writes[timed].us) + " us");
    print("training_done", done);
    if (done)
        print("training_us", training_us);
    for (ApbOp* w : written)
        if (!w->finished || w->error)
            throw std::runtime_error("APB write to register " + std::to_string(w->address) + " failed");

    // ---- status registers, decoded
    uint32_t status = run.read_register(REG_STATUS);
    uint32_t bit_flags = run.read_register(REG_BIT_FLAGS);
    uint32_t adapt_flags = run.read_register(REG_ADAPT_FLAGS);
    std::printf("status_word = %u\n", status);
    for (const Field& fld : STATUS_FIELDS)
        print("status_" + std::string(fld.name), Run::field(status, fld.name));
    static const char* steps[] = {"offset", "sweep", "adapt", "resweep", "readapt", "retrim"};
    for (int s = 0; s < 6; ++s) {
        print(std::string("fail_") + steps[s], (Run::field(status, "step_fail") >> s) & 1);
        print(std::string("timeout_") + steps[s], (Run::field(status, "step_timeout") >> s) & 1);
        print(std::string("done_") + steps[s], (Run::field(status, "step_done") >> s) & 1);
    }
    print("train_fail", run.logic.failed());
    print("offset_flags_word", bit_flags & 0xFFFF);
    print("offset_flag_bits", __builtin_popcount(bit_flags & 0xFFFF));
    print("level_flags_word", bit_flags >> 16);
    print("level_flag_bits", __builtin_popcount(bit_flags >> 16));
    print("unconverged_bits", __builtin_popcount(adapt_flags & 0xFFFF));
    print("adapt_fault_bits", __builtin_popcount(adapt_flags >> 16));
    for (uint32_t address : o.reads) {
        char name[32];
        std::snprintf(name, sizeof name, "register_0x%03x", address);
        std::printf("%s = %u\n", name, run.read_register(address));
    }
    print("delay_coarse", run.coarse);
    print("delay_fine", run.fine);
    print("delay_jumps", run.delay_jumps);
    print("delay_decode_errors", run.decode_errors);
    print("delay_beyond_table", run.beyond_table);
    uint32_t delay_state = run.read_register(REG_DELAY);
    print("sweep_one_edge", (delay_state >> DELAY_ONE_EDGE_BIT) & 1);

    // ---- duty step, against the code that puts p0 to p90 at one UI
    uint32_t duty_state = run.read_register(REG_DUTY);
    int duty = int(duty_state & DUTY_CODE_MASK);
    if (duty != run.duty)
        throw std::runtime_error("the duty register reads a code other than the duty port's");
    double ideal = DUTY_MID - p.duty_error / p.duty_ps_per_code;
    print("duty_code", duty);
    print("duty_code_ideal", ideal);
    print("duty_code_error", std::fabs(duty - ideal));
    print("duty_residual_ps", p.p0_to_p90(duty) - p.ui);
    print("duty_detector_raw_ps", run.link.detector_raw_ps());
    print("duty_done", (duty_state >> DUTY_DONE_BIT) & 1);
    print("duty_range_end", (duty_state >> DUTY_RANGE_BIT) & 1);
    print("duty_timeout", (duty_state >> DUTY_TIMEOUT_BIT) & 1);
    print("duty_jumps", run.duty_jumps);
    print("duty_strobes", run.strobes);

    // ---- traffic after training, logic still in the loop
    std::array<Controls, BITS> codes = run.link.controls;
    int record_cycles = (SEARCH_BITS + (SEARCH_WINDOWS - 1) * SEARCH_STRIDE) / 8 + 64;
    Streams sent;
    std::array<std::vector<uint8_t>, BITS> decided;
    uint64_t first_tx = run.link.tx_count();
    uint64_t first_rx = (run.cycle - run.link.lag_cycles()) * 8;
    run.record = &sent;
    for (int i = 0; i < record_cycles; ++i) {
        run.step();
        for (int b = 0; b < BITS; ++b)
            for (int j = 0; j < 8; ++j)
                decided[b].push_back((run.rx_d[b] >> j) & 1);
    }
    run.record = nullptr;

    // ---- decisions against the bits sent, ideal alignment from the sampling grid
    long errors = 0, checked = 0;
    for (int b = 0; b < BITS; ++b)
        for (size_t i = 64; i < decided[b].size(); ++i) {
            int64_t u = int64_t(first_rx + i);
            int64_t n = u - run.link.peak(b, int(u & 3));
            int64_t index = n - int64_t(first_tx);
            if (index < 0 || index >= int64_t(sent.bits[b].size()))
                continue;
            errors += decided[b][i] != sent.bits[b][size_t(index)];
            ++checked;
        }
    print("post_training_errors", double(errors));
    print("post_training_bits", double(checked));

    // ---- exhaustive threshold search at the trained delay
    // With noise, one 2^15-bit window moves its centres by a tap when the record starts a cycle later, as
    // after one more register read. The traffic repeats every 127 UI on each of the four phases, so 127
    // windows four UI apart hold every alignment of the noise on the pattern, and their median does not
    // depend on where the record starts.
    const Params at_duty = p.at_duty(duty);
    if (o.search && !o.no_data) {
        double search_start = cpu_seconds();
        Params q = at_duty;
        if (!o.noise)
            q.noise = q.rj = 0;
        WindowedErrors t = threshold_errors_windowed(q, sent, codes, run.coarse, run.fine, o.seed, SEARCH_BITS,
                                                     SEARCH_WINDOWS, SEARCH_STRIDE);
        if (o.verbose) {
            threshold_errors(at_duty, sent, codes, run.coarse, run.fine, o.noise, o.seed, true);
            for (size_t w = 0; w < t.worst_mv.size(); ++w)
                std::fprintf(stderr, "window %3zu worst %6.2f mV\n", w, t.worst_mv[w]);
        }
        int closed = t.closed;
        double worst = t.median_mv;
        int worst_bit = t.median_bit;
        int past_string = t.past_string;
        print("search_closed", closed);
        print("search_past_string", past_string);
        if (closed == 0 && worst >= 0) {
            print("threshold_error_mv", worst);
            print("threshold_error_bit", worst_bit);
            print("threshold_error_spread_mv", t.high_mv - t.low_mv);
        }
        print("cpu_search_s", cpu_seconds() - search_start);
#ifdef BEDEYE_STAT_EYE
        double margin_start = cpu_seconds();
        if (closed == 0 && o.margin) {
            Params q = at_duty;
            q.read_margin(f);
            Margin w = timing_margin(q, f, run.coarse, run.fine, codes, o.bathtub_out, o.verbose);
            // A seed whose clock path passes no clock stands for dies with no eye at
            // all, so the margin over dies is the closed eye's; the survivors' is kept.
            print("timing_margin_ui", q.phase_lost > 0 ? -0.5 : w.ui);
            print("timing_margin_survivors_ui", w.ui);
            print("timing_margin_lost_seeds", q.phase_lost);
            print("timing_margin_bit", w.bit);
            print("timing_margin_phase", w.phase * 90);
            print("timing_margin_left_ps", w.left_ps);
            print("timing_margin_right_ps", w.right_ps);
            print("timing_margin_centre_ps", w.centre_ps);
            print("timing_margin_phase_error_ps", w.phase_error_ps);
            print("timing_margin_mismatch_ps", w.mismatch_ps);
            print("timing_margin_skew_ps", w.skew_ps);
            print("timing_margin_aperture_ps", w.aperture_ps);
            print("timing_margin_clock_jitter_ps", w.clock_jitter_ps);
            print("timing_margin_offset_mv", w.offset_mv);
        }
        print("ber_target", BER_TARGET);
        print("dj_ui_pp", f.number_or("dj_ui_pp", 0.05));
        print("cpu_margin_s", cpu_seconds() - margin_start);
#endif
    }

    // ---- sampling point against the eye in time
    if (!o.no_data) {
        Centring c = eye_in_time(at_duty, sent, codes, p.delay(run.coarse, run.fine), 1024);
        print("eye_found_in_time", c.found);
        print("sampling_inside_eye", c.inside);
        print("eye_edges_visible", c.edges_visible);
        if (c.found) {
            print("eye_width_ps", c.high_ps - c.low_ps);
            print("centring_error_ui", std::fabs(p.delay(run.coarse, run.fine) - c.centre_ps) / p.ui);
        }
    }

    // The vmon line rests on the vmid tap once training has finished.
    int taps_spread = 0, off_vmid = 0, moved = 0;
    for (int b = 0; b < BITS; ++b) {
        auto t = codes[b].tap;
        taps_spread = std::max(taps_spread, *std::max_element(t.begin(), t.begin() + 4) -
                                                *std::min_element(t.begin(), t.begin() + 4));
        for (int l = 0; l < 4; ++l) {
            off_vmid = std::max(off_vmid, std::abs(t[l] - t[4]));
            moved += t[l] != trained[b].tap[l];
        }
    }
    print("threshold_taps_spread", taps_spread);
    print("thresholds_off_vmid", off_vmid);
    if (o.after_done)
        print("thresholds_moved_after_done", moved);
    print("handoff_ps", p.handoff);
    print("bits_switching", BITS);
    print("rj_ps_rms", p.rj);
    print("noise_mv_rms", p.noise);
    if (!o.codes_out.empty())
        write_codes(o.codes_out, o.codes_bit, run.coarse, run.fine, duty, codes[o.codes_bit]);
    print("cpu_s", cpu_seconds());
    return 0;
}

int eye(const Options& o)
{
    Figures f;
    Params p = load(o, f);
    if (o.codes_in.empty() || o.bits_in.empty())
        throw UsageError("eye needs --codes and --bits");
    Figures codes, bits;
    codes.load(o.codes_in);
    bits.load(o.bits_in);

    int bit = int(codes.number("bit"));
    if (bit < 0 || bit >= BITS)
        throw FiguresError("codes: bit must be 0 to 15");
    int coarse = int(codes.number("coarse")), fine = int(codes.number("fine"));
    double duty = codes.number("duty");
    if (duty < 0 || duty > 63 || duty != std::floor(duty))
        throw FiguresError("codes: duty must be a whole number 0 to 63");
    p = p.at_duty(int(duty));
    auto trims = codes.list("trim", SLICERS);
    auto taps = codes.list("tap", LINES);
    std::array<int, LINES> tap{};
    for (int l = 0; l < LINES; ++l) {
        if (taps[l] < 0 || taps[l] > 63 || taps[l] != std::floor(taps[l]))
            throw FiguresError("codes: taps must be whole numbers 0 to 63");
        tap[l] = int(taps[l]);
    }
    for (double t : trims)
        if (t < 0 || t > 63 || t != std::floor(t))
            throw FiguresError("codes: trims must be whole numbers 0 to 63");

    // The victim sits inside the group so that both neighbours can be given.
    int inner = std::clamp(bit, 1, BITS - 2);
    Streams s;
    auto to_bits = [&](const std::string& name) {
        std::vector<uint8_t> out;
        for (double v : bits.list_at_least(name, 1)) {
            if (v != 0 && v != 1)
                throw FiguresError("bits: " + name + " holds a value other than 0 or 1");
            out.push_back(uint8_t(v));
        }
        return out;
    };
    s.bits[inner] = to_bits("victim");
    if (bits.has("neighbour_a"))
        s.bits[inner - 1] = to_bits("neighbour_a");
    if (bits.has("neighbour_b"))
        s.bits[inner + 1] = to_bits("neighbour_b");

    // The deterministic jitter enters as a dual Dirac: every bit is sampled at both of its ends, and
    // the eye is the worse of the two. A measured span (the lane's own edge spread) replaces the
    // stated one, and a measured noise span closes the eye by its whole width.
    bool measured = !std::isnan(o.eye_jitter_ps_pp);
    if (measured && !(o.eye_jitter_ps_pp >= 0 && o.eye_jitter_ps_pp < p.ui))
        throw UsageError("--eye-jitter-ps-pp must lie from 0 to one UI");
    if (!(o.eye_noise_mv_pp >= 0 && o.eye_noise_mv_pp < 1000))
        throw UsageError("--eye-noise-mv-pp must lie from 0 to 1000");
    double dj_ps = measured ? o.eye_jitter_ps_pp : f.number_or("dj_ui_pp", 0.05) * p.ui;
    EvalOptions eo;
    eo.noisy = false;
    eo.outside_zero = true;
    eo.first = o.first;
    eo.last = o.last;
    std::vector<Sample> samples;
    for (double offset : {-dj_ps / 2, dj_ps / 2}) {
        eo.time_offset = offset;
        auto part = evaluate(p, s, inner, coarse, fine, eo);
        samples.insert(samples.end(), part.begin(), part.end());
    }
    print("eye_height_mv", eye_height_mv(p, samples, tap) - o.eye_noise_mv_pp);
    print("eye_samples", double(samples.size() / 2));
    print("eye_dj_ps_pp", dj_ps);
    print("eye_noise_mv_pp", o.eye_noise_mv_pp);
    return 0;
}

int bench(const Options& o)
{
    Figures f;
    Params p = load(o, f);
    Run run(p, o);
    run.reset();
    double t0 = cpu_seconds();
    uint64_t cycles = uint64_t(o.bench_us * 1000 / CYCLE_NS);
    for (uint64_t i = 0; i < cycles; ++i)
        run.step();
    double cpu = cpu_seconds() - t0;
    double bits = double(cycles) * 8 * BITS;
    print("simulated_us", o.bench_us);
    print("bits_simulated", bits);
    print("cpu_s", cpu);
    print("mbit_per_s", bits / cpu / 1e6);
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        Options o = parse(argc, argv);
        if (o.mode == "train")
            return train(o);
        if (o.mode == "eye")
            return eye(o);
        if (o.mode == "bench")
            return bench(o);
        throw UsageError("unknown mode " + o.mode + " (train, eye or bench)");
    } catch (const UsageError& e) {
        std::fprintf(stderr, "bedeye_model: %s\n", e.what());
        return 2;
    } catch (const FiguresError& e) {
        std::fprintf(stderr, "bedeye_model: %s\n", e.what());
        return 3;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "bedeye_model: failed: %s\n", e.what());
        return 4;
    }
}
