// -----------------------------------------------------------------------------
// test_engine.cpp   known answers for the link engine and figures reader
// -----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>

#include "figures.h"
#include "link.h"

using namespace bedeye;

static int failures = 0;
static int checks = 0;

static void check(bool ok, const std::string& what)
{
    ++checks;
    if (!ok) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

static void near(double got, double want, double tol, const std::string& what)
{
    check(std::fabs(got - want) <= tol, what + ": got " + std::to_string(got) + ", want " + std::to_string(want));
}

static bool throws(const std::function<void()>& f)
{
    try {
        f();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// -----------------------------------------------------------------------------
// a two-tap channel with cursors exactly on the sampling grid
// -----------------------------------------------------------------------------

// The victim is a triangle-free staircase: constant over each UI, so any phase inside the UI
// sees c0 = 200, h1 = 60, h2 = 20 mV, and the crosstalk is zero unless asked for.
static std::string channel_text(double c0 = 200, double h1 = 60, double h2 = 20, double xtalk = 0)
{
    std::ostringstream f;
    f << "corner tt\ngbps 16\nvdd_mv 700\nwire_scale 1\npulse_dt_ps 0.5\npulse_t0_ps 0\n";
    // samples 0.5 ps apart over 4 UI: UI 0 = c0, UI 1 = h1, UI 2 = h2, UI 3 = 0
    f << "pulse_victim_mv";
    for (int i = 0; i <= 500; ++i) {
        double t = i * 0.5;
        double v = t < 62.5 ? c0 : t < 125 ? h1 : t < 187.5 ? h2 : 0;
        f << " " << v;
    }
    f << "\npulse_xtalk_a_mv";
    for (int i = 0; i <= 500; ++i)
        f << " " << (i * 0.5 < 62.5 ? xtalk : 0.0);
    f << "\npulse_xtalk_b_mv 0 0\n";
    f << "bus_zero_mv 0\nclock_delay_ps 30\nphase_error_ps 0 0 0 0\n";
    f << "dly_coarse_ps 0 20 40\ndly_fine_ps";
    for (int i = 0; i < 32; ++i)
        f << " " << i * 1.0;
    f << "\nslicer_offset_mv";
    for (int i = 0; i < 17; ++i)
        f << " 0";
    f << "\ntrim_levels_mv 50 200 370\ntrim_step_mv 4 3 2\ntrim_span_mv -96 93\n";
    f << "clk_q_ps 30\nhandoff_ps 40\ntap_mv";
    for (int k = 0; k < 64; ++k)
        f << " " << 50 + 5 * k;
    f << "\nnoise_mv_rms 0\nrj_ps_rms 0\n";
    f << "duty_ps_per_code 1\nduty_error_ps 0\nduty_detector_offset_ps 0\n";
    return f.str();
}

static Params channel(const std::string& extra = "", double c0 = 200, double h1 = 60, double h2 = 20,
                      double xtalk = 0)
{
    Figures f;
    f.parse(channel_text(c0, h1, h2, xtalk) + extra, "test");
    return Params::from(f);
}

// -----------------------------------------------------------------------------
// tests
// -----------------------------------------------------------------------------

static void test_figures()
{
    Figures f;
    f.parse(channel_text(), "test");
    check(!throws([&] { Params::from(f); }), "complete figures load");

    Figures missing;
    std::string text = channel_text();
    auto at = text.find("clk_q_ps");
    missing.parse(text.substr(0, at) + text.substr(text.find('\n', at) + 1), "test");
    check(throws([&] { Params::from(missing); }), "missing clk_q_ps fails");

    Figures garbled;
    garbled.parse(channel_text() + "noise_mv_rms 1.0x\n", "test");
    check(throws([&] { Params::from(garbled); }), "garbled noise_mv_rms fails");

    Figures short_list;
    short_list.parse(channel_text() + "phase_error_ps 0 1 2\n", "test");
    check(throws([&] { Params::from(short_list); }), "three phase errors fail");

    Figures empty;
    check(throws([&] { empty.parse("gbps\n", "test"); }), "figure without a value fails");
    check(throws([&] { Figures g; g.load("/nonexistent/figures.fig"); }), "unreadable file fails");

    Figures nan;
    nan.parse(channel_text() + "rj_ps_rms nan\n", "test");
    check(throws([&] { Params::from(nan); }), "nan fails");

    Figures per_bit;
    per_bit.parse(channel_text() + "slicer_offset_mv.3 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17\n", "test");
    Params p = Params::from(per_bit);
    near(p.offset[3][16], 17, 0, "per-bit offset override");
    near(p.offset[4][16], 0, 0, "other bits keep the shared offsets");
}

// ---- channel text without one figure
static std::string without(const std::string& name)
{
    std::string text = channel_text();
    auto at = text.find("\n" + name + " ") + 1;
    return text.substr(0, at) + text.substr(text.find('\n', at) + 1);
}

static void test_duty()
{
    for (const char* name : {"duty_ps_per_code", "duty_error_ps", "duty_detector_offset_ps"}) {
        Figures f;
        f.parse(without(name), "test");
        check(throws([&] { Params::from(f); }), std::string("missing ") + name + " fails");
    }
    check(throws([] { channel("duty_ps_per_code 0\n"); }), "a zero duty step fails");
    check(throws([] { channel("duty_ps_per_code -1\n"); }), "a negative duty step fails");

    // p0 to p90 follows the code from the duty error at code 32
    Params p = channel("duty_ps_per_code 1.5\nduty_error_ps 3\n");
    near(p.p0_to_p90(32), 65.5, 1e-9, "p0 to p90 at code 32");
    near(p.p0_to_p90(30), 62.5, 1e-9, "p0 to p90 two codes down");
    Params q = p.at_duty(36);
    near(q.phase_error[0], 0, 0, "p0 stays at code 36");
    near(q.phase_error[1], 6, 1e-9, "p90 moves 4 steps");
    near(q.phase_error[2], 0, 0, "p180 stays");
    near(q.phase_error[3], 6, 1e-9, "p270 moves 4 steps");

    // (dec XOR chop) = 1 asks for a higher code
    auto up = [](const Params& q, int code, bool chop, double raw) { return duty_decision(q, code, chop, raw) != chop; };
    check(!up(p, 32, false, 0) && !up(p, 32, true, 0), "long p0 to p90 asks down under both chops");
    check(up(p, 29, false, 0) && up(p, 29, true, 0), "short p0 to p90 asks up under both chops");
    check(duty_decision(p, 29, false, 0) && !duty_decision(p, 29, true, 0), "chop inverts dec");

    // the raw offset flips with chop and the residual does not
    Params even = channel();
    check(up(even, 32, false, 2) && !up(even, 32, true, 2), "a raw offset asks up with chop 0, down with chop 1");
    check(!up(even, 32, false, -2) && up(even, 32, true, -2), "a negative raw offset asks the other ways");
    Params residual = channel("duty_detector_offset_ps 2\n");
    check(up(residual, 32, false, 0) && up(residual, 32, true, 0), "the residual asks up under both chops");
    Params balance = channel("duty_detector_offset_ps 2.5\n");
    check(up(balance, 34, false, 0) && !up(balance, 35, false, 0), "the residual is p0 to p90 less one UI at balance");

    // With a raw offset of 1.5 ps the flips lie at 33.5 and 30.5, either side of 32.
    check(up(even, 33, false, 1.5) && !up(even, 34, false, 1.5), "chop 0 flips between 33 and 34");
    check(up(even, 30, true, 1.5) && !up(even, 31, true, 1.5), "chop 1 flips between 30 and 31");

    // the die's raw offset: given, or drawn from the sigma with the seed
    near(Link(channel("duty_detector_raw_ps 1.25\n"), 1).detector_raw_ps(), 1.25, 0, "given raw offset");
    near(Link(channel("duty_detector_sigma_ps 0\n"), 1).detector_raw_ps(), 0, 0, "no sigma, no offset");
    double a = Link(channel(), 1).detector_raw_ps(), b = Link(channel(), 1).detector_raw_ps();
    double c = Link(channel(), 2).detector_raw_ps();
    check(a != 0 && a == b && a != c, "the drawn offset follows the seed");
    check(std::fabs(a) < 8 && std::fabs(c) < 8, "the drawn offset is of the stated sigma");
}

static void test_delay_table()
{
    Params p = channel();
    near(p.delay(2, 10), 50.0, 1e-9, "coarse 2 with the shared fine law");

    // coarse 1 carries its own fine law at 0.5 ps a code; coarse 2 keeps the shared one
    std::ostringstream own;
    own << "dly_fine_c1_ps";
    for (int i = 0; i < 32; ++i)
        own << " " << i * 0.5;
    own << "\n";
    Params q = channel(own.str());
    near(q.delay(1, 10), 25.0, 1e-9, "coarse 1 with its own fine law");
    near(q.delay(0, 10), 10.0, 1e-9, "coarse 0 keeps dly_fine_ps");
    near(q.delay(2, 31), 71.0, 1e-9, "coarse 2 keeps dly_fine_ps");

    std::ostringstream falling;
    falling << "dly_fine_c2_ps";
    for (int i = 0; i < 32; ++i)
        falling << " " << (i == 20 ? 0.0 : i * 1.0);
    falling << "\n";
    check(throws([&] { channel(falling.str()); }), "a falling fine law at coarse 2 fails");

    std::string short_law = "dly_fine_c1_ps 0 1 2\n";
    check(throws([&] { channel(short_law); }), "a fine law of three codes fails");
}

static void test_trim_law()
{
    Params p = channel();
    near(p.trim_shift(32, 200), 0, 1e-12, "code 32 is no correction");
    near(p.trim_shift(0, 200), -96, 1e-9, "code 0 at 200 mV");
    near(p.trim_shift(63, 200), 93, 1e-9, "code 63 at 200 mV");
    near(p.trim_shift(63, 370), 93 * 2.0 / 3.0, 1e-9, "code 63 scales with the step at 370 mV");
    near(p.trim_shift(63, 50), 93 * 4.0 / 3.0, 1e-9, "code 63 scales with the step at 50 mV");
    check(p.trim_shift(40, 200) > p.trim_shift(39, 200), "trip point rises with the code");
}

static void test_prbs_and_noise()
{
    auto bits = prbs7(300);
    bool ok = true;
    for (int n = 7; n < 300; ++n)
        ok = ok && bits[size_t(n)] == (bits[size_t(n - 6)] ^ bits[size_t(n - 7)]);
    check(ok, "PRBS7 recurrence");
    int ones = 0;
    for (int n = 0; n < 127; ++n)
        ones += bits[size_t(n)];
    check(ones == 64, "PRBS7 weight 64 of 127");
    check(bits[0] == 1 && bits[7] == 0, "PRBS7 first bits as the lane's generator");

    Noise g(5);
    double sum = 0, sq = 0;
    const int n = 200000;
    for (int i = 0; i < n; ++i) {
        double x = g.gauss();
        sum += x;
        sq += x * x;
    }
    near(sum / n, 0, 0.01, "Gaussian mean");
    near(std::sqrt(sq / n), 1, 0.01, "Gaussian sigma");
}

static Streams prbs_streams(size_t count)
{
    Streams s;
    for (int b = 0; b < BITS; ++b) {
        auto all = prbs7(count + 8 * size_t(b));
        s.bits[size_t(b)].assign(all.begin() + 8 * b, all.end());
    }
    return s;
}

static void test_bus_and_eye()
{
    Params p = channel();
    Streams s;
    s.bits[0] = {0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0};
    EvalOptions o;
    o.outside_zero = true;
    auto samples = evaluate(p, s, 0, 0, 0, o);
    double at_one = 0, after_one = 0, two_after = 0;
    for (const auto& x : samples) {
        if (x.bit)
            at_one = x.bus;
        else if (x.prev1 && !x.prev2)
            after_one = x.bus;
        else if (x.prev2 && !x.prev1)
            two_after = x.bus;
    }
    near(at_one, 200, 1e-9, "isolated one gives c0");
    near(after_one, 60, 1e-9, "next UI gives h1");
    near(two_after, 20, 1e-9, "second UI gives h2");

    // ideal thresholds 100, 120, 160, 180 mV are taps 10, 14, 22, 26
    Streams prbs = prbs_streams(2000);
    auto eye_samples = evaluate(p, prbs, 0, 0, 0, o);
    near(eye_height_mv(p, eye_samples, {26, 22, 14, 10, 0}), 200, 1e-9, "two-tap eye at ideal thresholds");
    // v10 and v01 swapped closes the eye by 2 (h1 - h2) = 80 mV
    near(eye_height_mv(p, eye_samples, {26, 14, 22, 10, 0}), 120, 1e-9, "swapped thresholds cost 80 mV");

    Streams ones;
    ones.bits[0].assign(100, 1);
    check(throws([&] { eye_height_mv(p, evaluate(p, ones, 0, 0, 0, o), {26, 22, 14, 10, 0}); }),
          "eye without zeros fails");

    // a neighbour's crosstalk adds at the victim's bus
    Params px = channel("", 200, 60, 20, 10);
    Streams pair;
    pair.bits[0].assign(12, 0);
    pair.bits[1].assign(12, 0);
    pair.bits[0][5] = 1;
    auto xs = evaluate(px, pair, 1, 0, 0, o);
    double seen = 0;
    for (const auto& x : xs)
        seen = std::max(seen, x.bus);
    near(seen, 10, 1e-9, "neighbour a couples its pulse");

    // a time offset moves every sampling instant: on a triangle of 200 mV peaking at 31.25 ps and
    // sampled at 30 ps, 20 ps later reads 140 mV and 20 ps earlier 132 mV
    std::string text = channel_text();
    auto from = text.find("pulse_victim_mv");
    auto to = text.find('\n', from);
    std::ostringstream tri;
    tri << "pulse_victim_mv";
    for (int i = 0; i <= 500; ++i)
        tri << " " << 200.0 * std::max(0.0, 1.0 - std::fabs(i * 0.5 - 31.25) / 62.5);
    Figures ft;
    ft.parse(text.substr(0, from) + tri.str() + text.substr(to), "test");
    Params pt = Params::from(ft);
    EvalOptions shifted = o;
    for (auto [offset, want] : {std::pair{0.0, 196.0}, std::pair{20.0, 140.0}, std::pair{-20.0, 132.0}}) {
        shifted.time_offset = offset;
        double at = 0;
        for (const auto& x : evaluate(pt, s, 0, 0, 0, shifted))
            if (x.bit)
                at = x.bus;
        near(at, want, 1e-6, "triangle sampled " + std::to_string(offset) + " ps off");
    }
}

static void test_search()
{
    Params p = channel();
    EvalOptions o;
    auto samples = evaluate(p, prbs_streams(4096), 0, 0, 0, o);
    std::array<int, SLICERS> trims;
    trims.fill(32);

    // s11: zeros at 80 mV, ones at 280 mV, so taps 80 to 275 mV are clean
    auto r11 = search_threshold(p, samples, 0, 0, trims);
    check(r11.found && r11.lo == 6 && r11.hi == 45, "s11 range taps 6 to 45");
    near(r11.centre_mv, 177.5, 1e-9, "s11 centre");
    // s00: zeros at 0 mV, ones at 200 mV, so the clean range runs past the string's bottom to 0 mV
    auto r00 = search_threshold(p, samples, 0, 3, trims);
    check(r00.lo == -10 && r00.hi == 29 && r00.past_string, "s00 range from 0 mV, past tap 0: " + std::to_string(r00.lo) + " " + std::to_string(r00.hi));
    near(r00.centre_mv, 97.5, 1e-9, "s00 centre");
    check(!r11.past_string, "s11 range inside the string");
    // s10 against s01 tells h1 from h2
    near(search_threshold(p, samples, 0, 1, trims).centre_mv, 157.5, 1e-9, "s10 centre");
    near(search_threshold(p, samples, 0, 2, trims).centre_mv, 117.5, 1e-9, "s01 centre");

    // +10 mV offset on one phase's s00 moves the shared clean range down by 10 mV
    Params q = channel("slicer_offset_mv.0 0 0 0 0 0 0 0 10 0 0 0 0 0 0 0 0 0\n");
    near(search_threshold(q, samples, 0, 3, trims).centre_mv, 92.5, 1e-9, "offset on s00p90 lowers the centre");
    // s11 with -10 mV on p0 and +20 mV on p90: the first bounds the bottom, the second the top
    Params q2 = channel("slicer_offset_mv.0 -10 0 0 0 20 0 0 0 0 0 0 0 0 0 0 0 0\n");
    auto r = search_threshold(q2, samples, 0, 0, trims);
    check(r.lo == 8 && r.hi == 41, "offsets on two phases bound both ends");
    near(r.centre_mv, 172.5, 1e-9, "centre between the two bounds");
    Params q3 = channel("slicer_offset_mv.0 20 0 0 0 -10 0 0 0 0 0 0 0 0 0 0 0 0\n");
    auto r3 = search_threshold(q3, samples, 0, 0, trims);
    check(r3.lo == 8 && r3.hi == 41, "same bounds with the phases swapped");
}

static void test_threshold_errors()
{
    Params p = channel();
    Streams s = prbs_streams(4096);
    std::array<Controls, BITS> codes;
    for (auto& c : codes) {
        c.trim.fill(32);
        c.tap = {26, 22, 17, 9, 20};     // centres 177.5, 157.5, 117.5 and 97.5 mV; s01 17.5 mV high
    }
    codes[2].tap[0] = 28;                // s11 of bit 2 12.5 mV high
    auto t = threshold_errors(p, s, codes, 0, 0, false, 1);
    near(t.worst_mv, 17.5, 1e-9, "worst is the s01 candidate, 17.5 mV");
    check(t.closed == 0, "no closed candidate");

    for (auto& c : codes)
        c.tap[2] = 14;
    t = threshold_errors(p, s, codes, 0, 0, false, 1);
    near(t.worst_mv, 12.5, 1e-9, "worst bit 2 at 12.5 mV");
    check(t.worst_bit == 2, "worst bit is 2");
    codes[2].tap[0] = 26;
    codes[9].tap[1] = 25;
    t = threshold_errors(p, s, codes, 0, 0, false, 1);
    near(t.worst_mv, 17.5, 1e-9, "worst bit 9 at 17.5 mV");
    check(t.worst_bit == 9, "worst bit is 9");
    check(t.past_string == 2 * BITS, "s01 and s00 of every bit run past tap 0");

    // a threshold below its centre counts by its distance, whichever bit holds it
    for (auto& c : codes)
        c.tap = {25, 21, 13, 9, 20};     // 2.5 mV below every centre
    codes[5].tap[1] = 19;                // s10 of bit 5 12.5 mV low
    codes[11].tap[1] = 23;               // s10 of bit 11 7.5 mV high
    t = threshold_errors(p, s, codes, 0, 0, false, 1);
    near(t.worst_mv, 12.5, 1e-9, "worst bit 5 at 12.5 mV below");
    check(t.worst_bit == 5, "worst bit is 5, below its centre");
    codes[5].tap[1] = 23;
    codes[11].tap[1] = 19;
    t = threshold_errors(p, s, codes, 0, 0, false, 1);
    near(t.worst_mv, 12.5, 1e-9, "worst bit 11 at 12.5 mV below");
    check(t.worst_bit == 11, "worst bit is 11, below its centre");
}

static void test_windowed_threshold_errors()
{
    const size_t length = 2048;
    Params p = channel();
    std::array<Controls, BITS> codes;
    for (auto& c : codes) {
        c.trim.fill(32);
        c.tap = {26, 22, 14, 9, 20};
    }
    codes[9].tap[1] = 25;                // s10 of bit 9 17.5 mV high

    // without noise every window is the whole-record search
    Streams s = prbs_streams(length + 1024);
    auto t = threshold_errors_windowed(p, s, codes, 0, 0, 1, length, 127, 4);
    near(t.median_mv, 17.5, 1e-9, "noise-free median is the search's worst");
    near(t.high_mv - t.low_mv, 0, 1e-12, "noise-free windows agree");
    check(t.median_bit == 9 && t.closed == 0, "median window's worst bit is 9");
    check(t.worst_mv.size() == 127, "one figure a window");
    codes[9].tap[1] = 22;
    codes[4].tap[0] = 23;                // s11 of bit 4 12.5 mV low
    t = threshold_errors_windowed(p, s, codes, 0, 0, 1, length, 127, 4);
    near(t.median_mv, 12.5, 1e-9, "a threshold below its centre counts by its distance");
    check(t.median_bit == 4, "median window's worst bit is 4");
    codes[4].tap[0] = 26;
    codes[9].tap[1] = 25;

    // With noise the figure of one window moves with where the record starts; the median over
    // windows four UI apart across the 127 UI of the pattern must not.
    Params q = channel("noise_mv_rms 3\n");
    auto first = threshold_errors_windowed(q, s, codes, 0, 0, 1, length, 127, 4);
    check(first.high_mv > first.low_mv, "noisy windows differ");
    bool steady = true, moved = false;
    for (int shift = 8; shift <= 64; shift += 8) {
        Streams later;
        for (int b = 0; b < BITS; ++b)
            later.bits[size_t(b)].assign(s.bits[size_t(b)].begin() + shift, s.bits[size_t(b)].end());
        auto w = threshold_errors_windowed(q, later, codes, 0, 0, 1, length, 127, 4);
        steady = steady && w.median_mv == first.median_mv && w.low_mv == first.low_mv && w.high_mv == first.high_mv;
        moved = moved || w.worst_mv[0] != first.worst_mv[0];
        auto single = threshold_errors_windowed(q, later, codes, 0, 0, 1, length, 1, 4);
        moved = moved || single.median_mv != first.worst_mv[0];
    }
    check(steady, "median and spread do not move with the record's start");
    check(moved, "a single window does move with the record's start");

    // bad windows and a short record fail
    check(throws([&] { threshold_errors_windowed(p, s, codes, 0, 0, 1, length, 127, 6); }), "stride off the phases fails");
    check(throws([&] { threshold_errors_windowed(p, s, codes, 0, 0, 1, length, 0, 4); }), "no window fails");
    check(throws([&] { threshold_errors_windowed(p, s, codes, 0, 0, 1, length + 1024, 127, 4); }),
          "record shorter than the windows fails");
}

static void test_stream()
{
    Params p = channel();
    Link link(p, 3);
    link.noisy = false;
    for (auto& c : link.controls) {
        c.trim.fill(32);
        c.tap = {26, 22, 14, 10, 30};
    }
    link.settle_lines();
    auto bits = prbs7(4096);
    std::vector<uint8_t> got;
    std::array<uint8_t, BITS> rx_d, rx_m;
    for (uint64_t c = 0; c < 400; ++c) {
        for (int b = 0; b < BITS; ++b) {
            uint8_t byte = 0;
            for (int i = 0; i < 8; ++i)
                byte |= uint8_t(bits[c * 8 + size_t(i)] << i);
            link.push_tx(b, byte);
        }
        if (c < link.lag_cycles())
            continue;
        link.receive(c - link.lag_cycles(), rx_d, rx_m);
        for (int i = 0; i < 8; ++i)
            got.push_back((rx_d[0] >> i) & 1);
    }
    // clock delay 30 ps lies inside UI 0 of the staircase, so decision u is bit u
    int errors = 0;
    for (size_t u = 16; u < got.size(); ++u)
        errors += got[u] != bits[u];
    check(errors == 0, "streamed decisions match the sent PRBS7, errors " + std::to_string(errors));

    // With h1 = 120 mV, more than half of c0, a stale dm1 makes errors; a settled one makes none.
    for (double handoff : {40.0, 70.0}) {
        Params q = channel("handoff_ps " + std::to_string(handoff) + "\n", 200, 120, 20);
        Link dfe(q, 3);
        dfe.noisy = false;
        for (auto& c : dfe.controls) {
            c.trim.fill(32);
            c.tap = {38, 34, 14, 10, 30};
        }
        dfe.settle_lines();
        std::vector<uint8_t> seen;
        for (uint64_t c = 0; c < 400; ++c) {
            for (int b = 0; b < BITS; ++b) {
                uint8_t byte = 0;
                for (int i = 0; i < 8; ++i)
                    byte |= uint8_t(bits[c * 8 + size_t(i)] << i);
                dfe.push_tx(b, byte);
            }
            if (c < dfe.lag_cycles())
                continue;
            dfe.receive(c - dfe.lag_cycles(), rx_d, rx_m);
            for (int i = 0; i < 8; ++i)
                seen.push_back((rx_d[0] >> i) & 1);
        }
        int wrong = 0;
        for (size_t u = 16; u < seen.size(); ++u)
            wrong += seen[u] != bits[u];
        if (handoff < 62.5)
            check(wrong == 0, "settled hand-off with a large h1 makes no errors, " + std::to_string(wrong));
        else
            check(wrong > 100, "late hand-off makes errors, " + std::to_string(wrong));
    }

    // calibration: bus on vmon, +5 mV offset reads 0 at code 32 and 1 at code 0
    Params q = channel("slicer_offset_mv.2 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5\n");
    Link cal(q, 3);
    cal.noisy = false;
    for (auto& c : cal.controls) {
        c.trim.fill(32);
        c.tap = {20, 20, 20, 20, 20};
        c.cal = true;
        c.force = true;
        c.sel = 3;
    }
    cal.settle_lines();
    for (int b = 0; b < BITS; ++b)
        cal.push_tx(b, 0xFF);
    cal.receive(0, rx_d, rx_m);
    check(rx_d[2] == 0 && rx_m[2] == 0, "positive offset reads zero at code 32");
    cal.controls[2].trim.fill(0);
    cal.receive(0, rx_d, rx_m);
    check(rx_d[2] == 0xFF && rx_m[2] == 3, "code 0 lowers the trip point below vmon");

    // a monitor tap jump settles with the stated time constant
    cal.controls[2].tap[4] = 36;
    for (int i = 0; i < 48; ++i)
        cal.step_lines(0.5);
    near(cal.line_mv(2, 4), 230 - 80 * std::exp(-1.0), 0.01, "vmon settles with 24 ns");
}

// A triangle of 200 mV over 80 ps, peaking 62.5 ps after launch: with every threshold at 100 mV
// a UI is decided right within 20 ps of a peak, so the clean delays are 43 to 82 ps and 0 to 19 ps.
static void test_eye_in_time()
{
    std::ostringstream f;
    f << "corner tt\ngbps 16\nvdd_mv 700\nwire_scale 1\npulse_dt_ps 0.5\npulse_t0_ps 0\npulse_victim_mv";
    for (int i = 0; i <= 300; ++i) {
        double t = i * 0.5;
        f << " " << std::max(0.0, 200.0 * (1 - std::fabs(t - 62.5) / 40.0));
    }
    f << "\npulse_xtalk_a_mv 0 0\npulse_xtalk_b_mv 0 0\nbus_zero_mv 0\nclock_delay_ps 0\nphase_error_ps 0 0 0 0\n";
    f << "dly_coarse_ps 0 30 60\ndly_fine_ps";
    for (int i = 0; i < 32; ++i)
        f << " " << i;
    f << "\nslicer_offset_mv";
    for (int i = 0; i < 17; ++i)
        f << " 0";
    f << "\ntrim_levels_mv 50 200 370\ntrim_step_mv 3 3 3\ntrim_span_mv -96 93\nclk_q_ps 30\nhandoff_ps 40\ntap_mv";
    for (int k = 0; k < 64; ++k)
        f << " " << 50 + 5 * k;
    f << "\nnoise_mv_rms 0\nrj_ps_rms 0\nduty_ps_per_code 1\nduty_error_ps 0\nduty_detector_offset_ps 0\n";
    Figures figures;
    figures.parse(f.str(), "test");
    Params p = Params::from(figures);

    std::array<Controls, BITS> codes;
    for (auto& c : codes) {
        c.trim.fill(32);
        c.tap = {10, 10, 10, 10, 10};
    }
    Streams s = prbs_streams(1600);

    auto at_62 = eye_in_time(p, s, codes, 62.0, 1024);
    check(at_62.found && at_62.inside && at_62.edges_visible, "trained delay 62 ps lies inside a whole eye");
    near(at_62.low_ps, 43, 1e-9, "eye opens at 43 ps");
    near(at_62.high_ps, 82, 1e-9, "eye closes at 82 ps");
    near(at_62.centre_ps, 62.5, 1e-9, "eye centre");

    auto at_10 = eye_in_time(p, s, codes, 10.0, 1024);
    check(at_10.inside && !at_10.edges_visible && at_10.high_ps == 19, "eye cut by the table's start");

    auto at_30 = eye_in_time(p, s, codes, 30.0, 1024);
    check(!at_30.inside && at_30.high_ps == 19, "delay with errors takes the nearer eye below");
    auto at_33 = eye_in_time(p, s, codes, 33.0, 1024);
    check(!at_33.inside && at_33.low_ps == 43, "delay with errors takes the nearer eye above");

    // thresholds 20 mV high shrink the eye from the top of the ones: 200 (1 - d / 40) > 120
    for (auto& c : codes)
        c.tap = {14, 14, 14, 14, 14};
    auto high = eye_in_time(p, s, codes, 62.0, 1024);
    near(high.low_ps, 47, 1e-9, "higher threshold opens later");
    near(high.high_ps, 78, 1e-9, "higher threshold closes earlier");
}

int main()
{
    test_figures();
    test_delay_table();
    test_duty();
    test_trim_law();
    test_prbs_and_noise();
    test_bus_and_eye();
    test_search();
    test_stream();
    test_eye_in_time();
    test_threshold_errors();
    test_windowed_threshold_errors();
    std::printf("checks = %d\nfailures = %d\n", checks, failures);
    return failures ? 1 : 0;
}
