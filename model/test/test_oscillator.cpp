#include "check.hpp"
#include "oscillator.hpp"

namespace {

// composite Simpson's rule of the frequency, for comparison with the closed form
double simpson_cycles(const Oscillator& ring, const ControlPath& control, const TailPath& tail, double t)
{
    const int pieces = 20000;
    const double h = t / pieces;
    double sum = ring.frequency(control, tail, 0) + ring.frequency(control, tail, t);
    for (int k = 1; k < pieces; ++k)
        sum += (k % 2 ? 4 : 2) * ring.frequency(control, tail, k * h);
    return sum * h / 3;
}

const Quadratic tuning{0.35, 5.0e9, 7e9, -4e9};

}

TEST(ring_cycles_match_the_integral_of_its_frequency)
{
    const Oscillator ring(tuning, 2e9, 0.45);
    const TailPath tail{0.4505, -3e4};
    for (const ControlPath& control : {ControlPath{0.36, 2e5, -3e-3, 5.3e-9}, ControlPath{0.34, -1e6, 2e-2, 5.3e-9},
                                       ControlPath{0.35, 0, 0, 5.3e-9}}) {
        for (double t : {1e-12, 1e-10, 3.2e-9, 40e-9}) {
            const double expected = simpson_cycles(ring, control, tail, t);
            CHECK_NEAR(ring.cycles(control, tail, t), expected, 1e-11 * expected + 1e-12);
        }
    }
}

TEST(ring_edge_lands_on_the_requested_cycle)
{
    const Oscillator ring(tuning, 2e9, 0.45);
    const ControlPath control{0.352, 1e5, 4e-3, 5.3e-9};
    const TailPath tail{0.45, 0};
    const double t = ring.time_to(16, control, tail, 10e-9, 1e-18);
    CHECK(t > 3.0e-9 && t < 3.4e-9);
    CHECK_NEAR(ring.cycles(control, tail, t), 16, 1e-8);
    CHECK(ring.time_to(16, control, tail, 2e-9, 1e-18) < 0);
}

TEST(ring_speeds_up_with_vtail)
{
    const Oscillator ring(tuning, 2e9, 0.45);
    const ControlPath control{0.35, 0, 0, 5.3e-9};
    CHECK_NEAR(ring.frequency(control, {0.46, 0}, 0) - ring.frequency(control, {0.45, 0}, 0), 2e7, 1e-3);
    CHECK_NEAR(ring.cycles(control, {0.45, 1e6}, 1e-8) - ring.cycles(control, {0.45, 0}, 1e-8), 2e9 * 1e6 * 1e-16 / 2,
               1e-12);
}

TEST(quadratic_passes_through_its_points_and_solves)
{
    const Quadratic q = quadratic_through({0.25, 4.2e9}, {0.35, 5.0e9}, {0.45, 5.6e9});
    CHECK_NEAR(q.frequency(0.25), 4.2e9, 1e-3);
    CHECK_NEAR(q.frequency(0.35), 5.0e9, 1e-3);
    CHECK_NEAR(q.frequency(0.45), 5.6e9, 1e-3);
    CHECK_NEAR(q.gain(0.35), 7e9, 1e-3);
    const double vctrl = q.solve(4.8e9, 0.35);
    CHECK_NEAR(q.frequency(vctrl), 4.8e9, 1e-3);
    CHECK(vctrl > 0.25 && vctrl < 0.35);
}
