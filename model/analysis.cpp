#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double grid_low_hz = 1e3;
constexpr double grid_high_hz = 1e11;
constexpr int points_per_decade = 400;

template <typename Predicate>
double bisect(double low, double high, Predicate holds_at)
{
    for (int iteration = 0; iteration < 200 && high - low > 1e-12 * high; ++iteration) {
        const double middle = std::sqrt(low * high);
        (holds_at(middle) ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

}

// Z(s) = (1 + s R Cz) / (s (Cz + Cp) (1 + s R Cz Cp / (Cz + Cp)))
std::complex<double> LinearLoop::impedance(double frequency_hz) const
{
    const std::complex<double> s(0, 2 * pi * frequency_hz);
    const double series = cz_f * cp_f / (cz_f + cp_f);
    return (1.0 + s * r_ohm * cz_f) / (s * (cz_f + cp_f) * (1.0 + s * r_ohm * series));
}

// L(s) = Icp Kvco Z(s) / (N s) exp(-s T / 2), with Kvco in Hz/V
std::complex<double> LinearLoop::gain(double frequency_hz) const
{
    const std::complex<double> s(0, 2 * pi * frequency_hz);
    return icp_a * kvco_hz_per_v * impedance(frequency_hz) / (static_cast<double>(ratio) * s) * std::exp(-s * delay_s);
}

double LinearLoop::gain_magnitude(double frequency_hz) const
{
    return std::abs(gain(frequency_hz));
}

double LinearLoop::gain_phase(double frequency_hz) const
{
    const double omega = 2 * pi * frequency_hz;
    const double series = cz_f * cp_f / (cz_f + cp_f);
    const double radians = -pi + std::atan(omega * r_ohm * cz_f) - std::atan(omega * r_ohm * series) - omega * delay_s;
    return radians * 180 / pi;
}

double LinearLoop::closed_loop_magnitude(double frequency_hz) const
{
    const std::complex<double> open = gain(frequency_hz);
    return std::abs(open / (1.0 + open));
}

LoopFigures analyse(const LinearLoop& loop)
{
    if (!(loop.icp_a > 0 && loop.kvco_hz_per_v > 0 && loop.ratio > 0))
        throw std::invalid_argument("the loop needs a positive pump current, gain and ratio");

    // |L| falls with frequency through the crossover
    if (!(loop.gain_magnitude(grid_low_hz) > 1 && loop.gain_magnitude(grid_high_hz) < 1))
        throw std::runtime_error("the loop gain does not cross 1 between 1 kHz and 100 GHz");
    const double crossover =
        bisect(grid_low_hz, grid_high_hz, [&loop](double f) { return loop.gain_magnitude(f) > 1; });

    // highest grid point still at -3 dB or above, then bisection to the next point up
    const double threshold = 1 / std::sqrt(2.0);
    const int points = static_cast<int>(std::log10(grid_high_hz / grid_low_hz) * points_per_decade);
    const double ratio = std::pow(10.0, 1.0 / points_per_decade);
    double bandwidth = 0;
    for (int k = points; k >= 0; --k) {
        const double f = grid_low_hz * std::pow(ratio, k);
        if (loop.closed_loop_magnitude(f) >= threshold) {
            if (k == points)
                throw std::runtime_error("the closed loop is still above -3 dB at 100 GHz");
            bandwidth = bisect(f, f * ratio, [&loop, threshold](double g) {
                return loop.closed_loop_magnitude(g) >= threshold;
            });
            break;
        }
    }
    if (bandwidth == 0)
        throw std::runtime_error("the closed loop is below -3 dB from 1 kHz");

    return {crossover, 180 + loop.gain_phase(crossover), bandwidth};
}

Worst worst_over(const std::vector<LoopFigures>& figures)
{
    if (figures.empty())
        throw std::invalid_argument("no ratio to take the worst over");
    Worst worst{figures[0].bandwidth_hz, figures[0].bandwidth_hz, figures[0].phase_margin_deg};
    for (const auto& figure : figures) {
        worst.bandwidth_min_hz = std::min(worst.bandwidth_min_hz, figure.bandwidth_hz);
        worst.bandwidth_max_hz = std::max(worst.bandwidth_max_hz, figure.bandwidth_hz);
        worst.phase_margin_min_deg = std::min(worst.phase_margin_min_deg, figure.phase_margin_deg);
    }
    return worst;
}
