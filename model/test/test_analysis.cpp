#include "analysis.hpp"
#include "check.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

// zero at fc / 4 and pole at 4 fc: R Cz = 4 / wc and Cz / Cp = 15, so |Z(j wc)| = 4 / (wc (Cz + Cp)) and
// |L(j wc)| = 1 needs Icp Kvco / N = wc^2 (Cz + Cp) / 4
LinearLoop quarter_loop(double crossover_hz, double delay_s)
{
    const double omega = 2 * pi * crossover_hz;
    const double r = 8e3;
    const double cz = 4 / (omega * r);
    const double cp = cz / 15;
    const int ratio = 16;
    const double kvco = 5e9;
    const double icp = omega * omega * (cz + cp) / 4 * ratio / kvco;
    return {icp, kvco, ratio, r, cz, cp, delay_s};
}

double degrees(double radians)
{
    return radians * 180 / pi;
}

// the planned filter with the pump current that puts |L| = 1 at the given crossover
LinearLoop planned_loop(double crossover_hz)
{
    LinearLoop loop{1e-6, 6e9, 16, 8e3, 14e-12, 0.7e-12, 1.6e-9};
    loop.icp_a /= loop.gain_magnitude(crossover_hz);
    return loop;
}

}

TEST(margin_with_zero_and_pole_four_times_either_side)
{
    const LoopFigures figures = analyse(quarter_loop(5e6, 0));
    CHECK_NEAR(figures.crossover_hz, 5e6, 1e-3);
    CHECK_NEAR(figures.phase_margin_deg, degrees(std::atan(4.0) - std::atan(0.25)), 1e-6);
    CHECK_NEAR(figures.phase_margin_deg, 61.9275, 1e-4);
}

TEST(margin_loses_the_delay_phase_at_crossover)
{
    const double delay = 1 / (2 * 312.5e6);
    const LoopFigures figures = analyse(quarter_loop(5e6, delay));
    CHECK_NEAR(figures.crossover_hz, 5e6, 1e-3);
    CHECK_NEAR(figures.phase_margin_deg, 61.9275 - 360 * 5e6 * delay, 1e-4);
    CHECK_NEAR(figures.phase_margin_deg, 59.0475, 1e-4);
}

// With Cp negligible the loop is L = wn^2 (1 + 2 zeta s / wn) / s^2, wn^2 = Icp Kvco / (N Cz), 2 zeta = wn R Cz.
// |H|^2 = (wn^4 + 4 zeta^2 wn^2 w^2) / ((wn^2 - w^2)^2 + 4 zeta^2 wn^2 w^2) = 1/2 gives
// w^4 - 2 (1 + 2 zeta^2) wn^2 w^2 - wn^4 = 0, so w3 = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).
// At zeta = 1/sqrt(2) that is wn sqrt(2 + sqrt(5)) = 2.058171 wn, and fn = 4 MHz gives 8.232685 MHz.
TEST(bandwidth_of_the_second_order_loop)
{
    const double omega_n = 2 * pi * 4e6;
    const double r = 8e3;
    const double cz = std::sqrt(2.0) / (omega_n * r);
    const double cp = cz * 1e-9;
    const int ratio = 10;
    const double kvco = 2e9;
    const double icp = omega_n * omega_n * cz * ratio / kvco;
    const LoopFigures figures = analyse({icp, kvco, ratio, r, cz, cp, 0});
    CHECK_NEAR(figures.bandwidth_hz, 4e6 * std::sqrt(2 + std::sqrt(5.0)), 1e-6 * 8.2e6);
    CHECK_NEAR(figures.bandwidth_hz, 8.232685e6, 1.0);
}

TEST(bandwidth_counts_the_peaking)
{
    // lightly damped, so |H| peaks above 1 before it falls
    const double omega_n = 2 * pi * 4e6;
    const double r = 8e3;
    const double zeta = 0.3;
    const double cz = 2 * zeta / (omega_n * r);
    const double icp = omega_n * omega_n * cz * 10 / 2e9;
    const LoopFigures figures = analyse({icp, 2e9, 10, r, cz, cz * 1e-9, 0});
    const double shape = 1 + 2 * zeta * zeta;
    CHECK_NEAR(figures.bandwidth_hz, 4e6 * std::sqrt(shape + std::sqrt(shape * shape + 1)), 1e-6 * 8e6);
}

TEST(planned_filter_bandwidths_with_the_half_period_delay)
{
    CHECK_NEAR(analyse(planned_loop(6.5e6)).bandwidth_hz / 1e6, 10.4, 0.05);
    CHECK_NEAR(analyse(planned_loop(5.4e6)).bandwidth_hz / 1e6, 8.4, 0.05);
}

TEST(worst_over_ratios_in_both_orders)
{
    const LoopFigures low{4e6, 64.0, 6e6};
    const LoopFigures high{6e6, 57.0, 11e6};
    const LoopFigures middle{5e6, 60.0, 8e6};
    for (const auto& order : {std::vector<LoopFigures>{low, middle, high}, std::vector<LoopFigures>{high, middle, low},
                              std::vector<LoopFigures>{middle, high, low}}) {
        const Worst worst = worst_over(order);
        CHECK_NEAR(worst.bandwidth_min_hz, 6e6, 0);
        CHECK_NEAR(worst.bandwidth_max_hz, 11e6, 0);
        CHECK_NEAR(worst.phase_margin_min_deg, 57.0, 0);
    }
}

TEST(worst_margin_need_not_sit_with_a_bandwidth_end)
{
    const Worst worst = worst_over({{5e6, 62.0, 6e6}, {5e6, 56.0, 8e6}, {5e6, 61.0, 10e6}});
    CHECK_NEAR(worst.phase_margin_min_deg, 56.0, 0);
    const Worst reversed = worst_over({{5e6, 61.0, 10e6}, {5e6, 56.0, 8e6}, {5e6, 62.0, 6e6}});
    CHECK_NEAR(reversed.phase_margin_min_deg, 56.0, 0);
}

TEST(no_ratio_has_no_worst)
{
    bool threw = false;
    try {
        worst_over({});
    } catch (const std::invalid_argument&) {
        threw = true;
    }
    CHECK(threw);
}
