#include <stdexcept>

#include "check.hpp"
#include "edges.hpp"

namespace {

constexpr double period = 3.2e-9;

std::vector<EdgeError> errors_of(const std::vector<double>& values)
{
    std::vector<EdgeError> errors;
    for (std::size_t k = 0; k < values.size(); ++k)
        errors.push_back({k * period, values[k]});
    return errors;
}

}

TEST(reference_moves_every_edge_from_the_step)
{
    const Reference reference(period, 3, 100e-12);
    CHECK_NEAR(reference.edge(2), 2 * period, 0);
    CHECK_NEAR(reference.edge(3), 3 * period + 100e-12, 1e-24);
    CHECK_NEAR(reference.step_time(), 3 * period, 0);
}

TEST(edge_errors_take_the_nearest_feedback_edge)
{
    const std::vector<EdgeError> errors = edge_errors({0, period, 2 * period}, {-5e-12, period + 7e-12, 2 * period - 9e-12});
    CHECK_NEAR(errors[0].error, -5e-12, 1e-24);
    CHECK_NEAR(errors[1].error, 7e-12, 1e-24);
    CHECK_NEAR(errors[2].error, -9e-12, 1e-24);
}

TEST(lock_error_is_the_largest_magnitude_in_both_orders)
{
    CHECK_NEAR(lock_error(errors_of({1e-12, -6e-12, 4e-12}), period, 3), 6e-12, 0);
    CHECK_NEAR(lock_error(errors_of({4e-12, -6e-12, 1e-12}), period, 3), 6e-12, 0);
    CHECK_NEAR(lock_error(errors_of({-6e-12, 5e-12, 4e-12}), period, 2), 5e-12, 0);
}

TEST(settled_error_is_the_signed_mean_of_the_last_edges)
{
    CHECK_NEAR(settled_error(errors_of({9e-12, -2e-12, -4e-12}), period, 2), -3e-12, 1e-24);
    CHECK_NEAR(settled_error(errors_of({-4e-12, -2e-12, 9e-12}), period, 2), 3.5e-12, 1e-24);
}

TEST(peak_after_the_step_in_both_orders)
{
    CHECK_NEAR(peak_error_after(errors_of({-50e-12, -100e-12, 20e-12}), period), 100e-12, 0);
    CHECK_NEAR(peak_error_after(errors_of({-50e-12, 20e-12, -100e-12}), period), 100e-12, 0);
    CHECK_NEAR(peak_error_after(errors_of({-500e-12, 20e-12, -100e-12}), period), 100e-12, 0);
}

TEST(too_few_matched_edges_fail)
{
    bool threw = false;
    try {
        lock_error(errors_of({1e-12, 2e-9}), period, 2);
    } catch (const std::runtime_error&) {
        threw = true;
    }
    CHECK(threw);

    threw = false;
    try {
        edge_errors({0}, {});
    } catch (const std::runtime_error&) {
        threw = true;
    }
    CHECK(threw);
}
