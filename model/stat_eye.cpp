// -----------------------------------------------------------------------------
// stat_eye.cpp   statistical eye and timing margin at a target BER
// -----------------------------------------------------------------------------
#include "stat_eye.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace stat_eye {

namespace {

constexpr double kStepPs = 0.25;     // time grid of the bathtub
constexpr double kBinMv = 0.05;      // voltage grid of the ISI density
constexpr double kJitterSpan = 8.0;  // Gaussian jitter kept to +-8 sigma

// probability that a Gaussian of sigma lies below x
double below(double x, double sigma) {
    if (sigma <= 0.0) return x > 0.0 ? 1.0 : (x < 0.0 ? 0.0 : 0.5);
    return 0.5 * std::erfc(-x / (sigma * std::sqrt(2.0)));
}

// Density of a sum of independent terms, each 0 or its value with equal weight.
struct Density {
    double origin_mv = 0.0;
    std::vector<double> weight;

    explicit Density(const std::vector<double>& terms) {
        double low = 0.0, high = 0.0;
        for (double c : terms) (c < 0.0 ? low : high) += c;
        origin_mv = low;
        const auto bins = static_cast<size_t>(std::ceil((high - low) / kBinMv)) + 2;
        weight.assign(bins, 0.0);
        weight[static_cast<size_t>(std::lround(-low / kBinMv))] = 1.0;
        std::vector<double> next(bins);
        for (double c : terms) {
            const long shift = std::lround(c / kBinMv);
            if (shift == 0) continue;
            for (size_t i = 0; i < bins; ++i) {
                const long from = static_cast<long>(i) - shift;
                const double moved = (from >= 0 && from < static_cast<long>(bins)) ? weight[from] : 0.0;
                next[i] = 0.5 * weight[i] + 0.5 * moved;
            }
            weight.swap(next);
        }
    }

    double value(size_t i) const { return origin_mv + static_cast<double>(i) * kBinMv; }
};

double interpolate(const std::vector<double>& values, double first, double step, double t) {
    const double x = (t - first) / step;
    if (x <= 0.0) return values.front();
    const auto i = static_cast<size_t>(x);
    if (i + 1 >= values.size()) return values.back();
    const double f = x - static_cast<double>(i);
    return values[i] * (1.0 - f) + values[i + 1] * f;
}

// crossing of the target between two grid points, interpolated in log BER
double crossing(double t_inside, double ber_inside, double t_outside, double ber_outside, double target) {
    const double a = std::log10(std::max(ber_inside, 1e-300));
    const double b = std::log10(std::max(ber_outside, 1e-300));
    const double g = std::log10(target);
    if (b == a) return t_outside;
    const double f = std::clamp((g - a) / (b - a), 0.0, 1.0);
    return t_inside + f * (t_outside - t_inside);
}

}  // namespace

double level(const std::vector<double>& pulse_mv, const Channel& channel, double t_ps) {
    const double x = (t_ps - channel.t0_ps) / channel.dt_ps;
    if (x < 0.0 || pulse_mv.empty()) return 0.0;
    const auto i = static_cast<size_t>(x);
    if (i + 1 >= pulse_mv.size()) return i < pulse_mv.size() ? pulse_mv[i] : 0.0;
    const double f = x - static_cast<double>(i);
    return pulse_mv[i] * (1.0 - f) + pulse_mv[i + 1] * f;
}

double ber_at(const Channel& channel, const Thresholds& thresholds, const Assumptions& assumed, double t_ps) {
    const double ui = channel.ui_ps;
    const double span = channel.dt_ps * static_cast<double>(channel.victim_mv.size());
    const int first = static_cast<int>(std::floor((channel.t0_ps - t_ps) / ui)) - 1;
    const int last = static_cast<int>(std::ceil((channel.t0_ps + span - t_ps) / ui)) + 1;

    // cursors and the residual terms
    double cursor[3] = {0.0, 0.0, 0.0};
    std::vector<double> terms;
    for (int k = first; k <= last; ++k) {
        const double c = level(channel.victim_mv, channel, t_ps + k * ui);
        if (k >= 0 && k <= 2)
            cursor[k] = c;
        else
            terms.push_back(c);
    }
    for (const auto& aggressor : channel.aggressor_mv)
        for (int k = first; k <= last; ++k) terms.push_back(level(aggressor, channel, t_ps + k * ui));
    double shift = 0.0;
    if (assumed.supply_mv_pp > 0.0) {
        terms.push_back(assumed.supply_mv_pp);
        shift = -assumed.supply_mv_pp / 2.0;
    }
    const Density isi(terms);

    // every pattern of the bit and its two predecessors
    double total = 0.0;
    for (int d1 = 0; d1 < 2; ++d1) {
        for (int d2 = 0; d2 < 2; ++d2) {
            const double threshold = thresholds.v[d1][d2];
            const double known = d1 * cursor[1] + d2 * cursor[2] + shift;
            for (int bit = 0; bit < 2; ++bit) {
                double error = 0.0;
                for (size_t i = 0; i < isi.weight.size(); ++i) {
                    const double w = isi.weight[i];
                    if (w < 1e-30) continue;
                    const double signal = bit * cursor[0] + known + isi.value(i);
                    const double below_threshold = below(threshold - signal, assumed.noise_mv_rms);
                    error += w * (bit ? below_threshold : 1.0 - below_threshold);
                }
                total += error / 8.0;
            }
        }
    }
    return total;
}

Result margin(const Channel& channel, const Thresholds& thresholds, const Assumptions& assumed,
              double sample_ps, const std::vector<double>& phase_offsets_ps, double one_sided_ps) {
    if (channel.ui_ps <= 0.0 || channel.dt_ps <= 0.0 || channel.victim_mv.size() < 2)
        throw std::invalid_argument("stat_eye: empty or malformed pulse response");
    if (assumed.ber <= 0.0 || assumed.ber >= 0.5)
        throw std::invalid_argument("stat_eye: target BER out of range");
    if (!(assumed.rj_ps_rms >= 0.0) || !(assumed.clock_jitter_ps_rms >= 0.0) || !(assumed.aperture_ps >= 0.0))
        throw std::invalid_argument("stat_eye: jitter or aperture negative or not a number");
    const double ui = channel.ui_ps;
    const double rj = assumed.rj_ps_rms;
    double widest = 0.0;
    for (double e : phase_offsets_ps) widest = std::max(widest, std::fabs(e));

    // BER against time without jitter, on a grid wide enough for the jitter
    const double dj_half = assumed.dj_ui_pp * ui / 2.0;
    const double jitter = kJitterSpan * rj + dj_half;
    const double reach = ui + widest;
    const double first = sample_ps - reach - jitter;
    const auto points = static_cast<size_t>(std::ceil(2.0 * (reach + jitter) / kStepPs)) + 1;
    std::vector<double> plain(points);
    for (size_t i = 0; i < points; ++i)
        plain[i] = ber_at(channel, thresholds, assumed, first + static_cast<double>(i) * kStepPs);

    // jitter: dual Dirac convolved with a Gaussian
    std::vector<double> offsets, weights;
    if (rj > 0.0) {
        double sum = 0.0;
        for (double j = -kJitterSpan * rj; j <= kJitterSpan * rj + 1e-9; j += kStepPs) {
            const double w = std::exp(-0.5 * j * j / (rj * rj));
            offsets.push_back(j);
            weights.push_back(w);
            sum += w;
        }
        for (double& w : weights) w /= sum;
    } else {
        offsets.push_back(0.0);
        weights.push_back(1.0);
    }
    const double inner_first = sample_ps - reach;
    const auto inner = static_cast<size_t>(std::ceil(2.0 * reach / kStepPs)) + 1;
    std::vector<double> jittered(inner, 0.0);
    for (size_t i = 0; i < inner; ++i) {
        const double t = inner_first + static_cast<double>(i) * kStepPs;
        for (double side : {-dj_half, dj_half})
            for (size_t m = 0; m < offsets.size(); ++m)
                jittered[i] += 0.5 * weights[m] * interpolate(plain, first, kStepPs, t + side + offsets[m]);
    }

    Result result;
    for (size_t i = 0; i < inner; ++i)
        result.bathtub.emplace_back(inner_first + static_cast<double>(i) * kStepPs - sample_ps, jittered[i]);

    // edges of the open region around the sampling point
    const auto centre = static_cast<size_t>(std::lround((sample_ps - inner_first) / kStepPs));
    if (jittered[centre] > assumed.ber) {
        result.left_ps = result.right_ps = sample_ps;
        result.margin_ps = -ui / 2.0;
        result.margin_ui = -0.5;
        return result;
    }
    result.open = true;
    size_t left = centre, right = centre;
    while (left > 0 && jittered[left - 1] <= assumed.ber) --left;
    while (right + 1 < inner && jittered[right + 1] <= assumed.ber) ++right;
    auto at = [&](size_t i) { return inner_first + static_cast<double>(i) * kStepPs; };
    result.left_ps = left > 0 ? crossing(at(left), jittered[left], at(left - 1), jittered[left - 1], assumed.ber)
                              : at(0);
    result.right_ps = right + 1 < inner
                          ? crossing(at(right), jittered[right], at(right + 1), jittered[right + 1], assumed.ber)
                          : at(inner - 1);

    // worse side over every phase
    double worst = ui;
    const std::vector<double> phases = phase_offsets_ps.empty() ? std::vector<double>{0.0} : phase_offsets_ps;
    for (double e : phases) {
        const double point = sample_ps + e;
        worst = std::min({worst, point - result.left_ps, result.right_ps - point});
    }
    result.margin_ps = worst - one_sided_ps - assumed.aperture_ps / 2.0 - kClockCrest * assumed.clock_jitter_ps_rms;
    result.margin_ui = result.margin_ps / ui;
    return result;
}

}  // namespace stat_eye
