#include "check.hpp"
#include "filter.hpp"

namespace {

constexpr double r = 8e3;
constexpr double cz = 14e-12;
constexpr double cp = 0.7e-12;

// current step I from rest: vctrl = I t / Ct + I R Cz^2 / Ct^2 (1 - exp(-t / (R Cz Cp / Ct))), Ct = Cz + Cp
double step_response(double current, double t)
{
    const double total = cz + cp;
    const double tau = r * cz * cp / total;
    return current * t / total + current * r * cz * cz / (total * total) * (1 - std::exp(-t / tau));
}

}

TEST(filter_follows_the_step_response_in_uneven_pieces)
{
    Filter filter(r, cz, cp);
    filter.set(0, 0);
    const double current = 20e-6;
    double t = 0;
    for (int k = 1; k <= 400; ++k) {
        const double piece = 1e-12 * (1 + (k * 37) % 23);
        filter.advance(current, piece);
        t += piece;
        const double expected = step_response(current, t);
        CHECK_NEAR(filter.vctrl(), expected, 1e-9 * std::abs(expected));
    }
}

TEST(filter_path_matches_the_step_response)
{
    Filter filter(r, cz, cp);
    filter.set(0, 0);
    const double current = -7e-6;
    const ControlPath path = filter.path(current);
    for (double t : {1e-12, 1e-10, 3.2e-9, 1e-7, 2e-6}) {
        const double expected = step_response(current, t);
        CHECK_NEAR(path.at(t), expected, 1e-9 * std::abs(expected));
    }
}

TEST(filter_pulse_is_two_steps)
{
    Filter filter(r, cz, cp);
    filter.set(0.35, 0.35);
    const double current = 10e-6;
    const double width = 150e-12;
    filter.advance(current, width);
    filter.advance(0, 2e-9);
    const double expected = 0.35 + step_response(current, width + 2e-9) - step_response(current, 2e-9);
    CHECK_NEAR(filter.vctrl(), expected, 1e-9 * std::abs(expected - 0.35));
}

TEST(filter_keeps_the_charge_and_settles_to_it)
{
    Filter filter(r, cz, cp);
    filter.set(0.3, 0.3);
    filter.inject(1e-15);
    CHECK_NEAR(filter.vctrl(), 0.3 + 1e-15 / cp, 1e-15);
    filter.advance(0, 1e-6);
    const double settled = 0.3 + 1e-15 / (cz + cp);
    CHECK_NEAR(filter.vctrl(), settled, 1e-12);
    CHECK_NEAR(filter.vzero(), settled, 1e-12);
}
