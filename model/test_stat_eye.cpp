// -----------------------------------------------------------------------------
// test_stat_eye.cpp   known answers of the statistical eye
// -----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

#include "stat_eye.h"

namespace {

int failures = 0;
int checks = 0;

void expect_near(const char* what, double got, double want, double tolerance) {
    ++checks;
    const bool ok = std::fabs(got - want) <= tolerance;
    std::printf("%-44s %10.4f  want %10.4f  %s\n", what, got, want, ok ? "ok" : "FAIL");
    if (!ok) ++failures;
}

void expect_true(const char* what, bool condition) {
    ++checks;
    std::printf("%-44s %s\n", what, condition ? "ok" : "FAIL");
    if (!condition) ++failures;
}

// A rectangular pulse of one UI: the eye is open from 0 to UI, closed only by jitter.
stat_eye::Channel square(double height_mv, double post_mv = 0.0) {
    stat_eye::Channel channel;
    channel.ui_ps = 62.5;
    channel.dt_ps = 0.125;
    channel.t0_ps = -10.0;
    const double ui = channel.ui_ps;
    for (double t = channel.t0_ps; t < 4 * ui; t += channel.dt_ps) {
        double v = 0.0;
        if (t >= 0.0 && t < ui) v = height_mv;
        if (t >= ui && t < 2 * ui) v = post_mv;
        channel.victim_mv.push_back(v);
    }
    return channel;
}

stat_eye::Thresholds flat(double v) {
    stat_eye::Thresholds th;
    for (auto& row : th.v)
        for (double& x : row) x = v;
    return th;
}

}  // namespace

int main() {
    // Q(7.034) = 1e-12, so each edge lies 7.034 sigma of random jitter inside the UI.
    const double q = 7.034;
    stat_eye::Assumptions quiet;
    quiet.noise_mv_rms = 0.5;
    quiet.rj_ps_rms = 1.0;
    quiet.dj_ui_pp = 0.0;
    quiet.ber = 1e-12;

    const auto channel = square(100.0);
    const double centre = channel.ui_ps / 2.0;
    auto r = stat_eye::margin(channel, flat(50.0), quiet, centre, {0.0}, 0.0);
    expect_near("random jitter alone, left edge (ps)", r.left_ps, q, 0.3);
    expect_near("random jitter alone, right edge (ps)", r.right_ps, 62.5 - q, 0.3);
    expect_near("random jitter alone, margin (UI)", r.margin_ui, (31.25 - q) / 62.5, 0.3 / 62.5);

    auto dj = quiet;
    dj.dj_ui_pp = 0.1;
    r = stat_eye::margin(channel, flat(50.0), dj, centre, {0.0}, 0.0);
    expect_near("dual Dirac 0.1 UI, margin (ps)", r.margin_ps, 31.25 - q - 3.125, 0.3);

    // off-centre sampling: the worse side is the one it moved towards
    r = stat_eye::margin(channel, flat(50.0), quiet, centre + 5.0, {0.0}, 0.0);
    expect_near("sampling 5 ps late, margin (ps)", r.margin_ps, 31.25 - q - 5.0, 0.3);
    r = stat_eye::margin(channel, flat(50.0), quiet, centre - 5.0, {0.0}, 0.0);
    expect_near("sampling 5 ps early, margin (ps)", r.margin_ps, 31.25 - q - 5.0, 0.3);

    // phase errors in both orders, and the one-sided terms
    r = stat_eye::margin(channel, flat(50.0), quiet, centre, {0.0, 2.0, -3.0}, 1.5);
    expect_near("phases 0/+2/-3, one-sided 1.5 (ps)", r.margin_ps, 31.25 - q - 3.0 - 1.5, 0.3);
    r = stat_eye::margin(channel, flat(50.0), quiet, centre, {-3.0, 2.0, 0.0}, 1.5);
    expect_near("phases -3/+2/0, one-sided 1.5 (ps)", r.margin_ps, 31.25 - q - 3.0 - 1.5, 0.3);

    // clock-path jitter is bounded at three times its rms, off each side, and leaves the edges alone
    auto supply = quiet;
    supply.clock_jitter_ps_rms = 0.8;
    r = stat_eye::margin(channel, flat(50.0), supply, centre, {0.0}, 0.0);
    expect_near("clock jitter 0.8 ps rms, margin (ps)", r.margin_ps, 31.25 - q - 2.4, 0.3);
    expect_near("clock jitter leaves the edges alone (ps)", r.right_ps, 62.5 - q, 0.3);
    supply.clock_jitter_ps_rms = 2.0;
    r = stat_eye::margin(channel, flat(50.0), supply, centre + 5.0, {0.0}, 0.0);
    expect_near("clock jitter 2 ps rms, 5 ps late (ps)", r.margin_ps, 31.25 - q - 5.0 - 6.0, 0.3);

    // the aperture is bounded, half of it off each side
    auto aperture = quiet;
    aperture.aperture_ps = 4.0;
    r = stat_eye::margin(channel, flat(50.0), aperture, centre, {0.0}, 1.5);
    expect_near("aperture 4 ps, one-sided 1.5 (ps)", r.margin_ps, 31.25 - q - 2.0 - 1.5, 0.3);
    expect_near("aperture leaves the edges alone (ps)", r.left_ps, q, 0.3);

    // a post-cursor the DFE cancels, against thresholds that ignore it or cancel it with the wrong sign
    const auto isi = square(100.0, 30.0);
    stat_eye::Thresholds dfe = flat(50.0);
    dfe.v[1][0] = dfe.v[1][1] = 80.0;
    const auto with_dfe = stat_eye::margin(isi, dfe, quiet, centre, {0.0}, 0.0);
    expect_near("post-cursor cancelled, margin (ps)", with_dfe.margin_ps, 31.25 - q, 0.3);
    const double plain = stat_eye::ber_at(isi, flat(50.0), quiet, centre);
    stat_eye::Thresholds wrong = flat(50.0);
    wrong.v[1][0] = wrong.v[1][1] = 20.0;
    const double inverted = stat_eye::ber_at(isi, wrong, quiet, centre);
    const double right = stat_eye::ber_at(isi, dfe, quiet, centre);
    expect_true("cancelled ISI beats ignored ISI at the centre", right <= plain);
    expect_true("wrong-sign DFE is worse than no DFE", inverted > plain);

    // noise that closes the eye: half eye 50 mV is 5 sigma of 10 mV
    auto noisy = quiet;
    noisy.noise_mv_rms = 10.0;
    r = stat_eye::margin(channel, flat(50.0), noisy, centre, {0.0}, 0.0);
    expect_true("5 sigma of noise closes the 1e-12 eye", !r.open && r.margin_ui < 0.0);
    expect_near("BER at the centre, 5 sigma (log10)", std::log10(stat_eye::ber_at(channel, flat(50.0), noisy, centre)),
                std::log10(2.87e-7), 0.05);

    // garbled input
    bool threw = false;
    try {
        stat_eye::Channel empty;
        stat_eye::margin(empty, flat(50.0), quiet, 0.0, {0.0}, 0.0);
    } catch (const std::invalid_argument&) {
        threw = true;
    }
    expect_true("an empty pulse response is refused", threw);

    for (double bad : {-1.0, std::nan("")}) {
        auto garbled = quiet;
        garbled.aperture_ps = bad;
        threw = false;
        try {
            stat_eye::margin(channel, flat(50.0), garbled, centre, {0.0}, 0.0);
        } catch (const std::invalid_argument&) {
            threw = true;
        }
        expect_true("a negative or garbled aperture is refused", threw);
        garbled = quiet;
        garbled.clock_jitter_ps_rms = bad;
        threw = false;
        try {
            stat_eye::margin(channel, flat(50.0), garbled, centre, {0.0}, 0.0);
        } catch (const std::invalid_argument&) {
            threw = true;
        }
        expect_true("a negative or garbled clock jitter is refused", threw);
    }

    std::printf("%d passed, %d failed\n", checks - failures, failures);
    return failures == 0 ? EXIT_SUCCESS : EXIT_FAILURE;
}
