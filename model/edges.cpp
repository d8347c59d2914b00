#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

Reference::Reference(double period_s, long step_index, double step_s)
    : period_(period_s), step_index_(step_index), step_s_(step_s)
{
}

double Reference::edge(long index) const
{
    return index * period_ + (index >= step_index_ ? step_s_ : 0);
}

std::vector<EdgeError> edge_errors(const std::vector<double>& reference, const std::vector<double>& feedback)
{
    if (feedback.empty())
        throw std::runtime_error("no feedback edge was recorded");
    std::vector<EdgeError> errors;
    errors.reserve(reference.size());
    for (double edge : reference) {
        const auto after = std::lower_bound(feedback.begin(), feedback.end(), edge);
        double nearest = after == feedback.end() ? feedback.back() : *after;
        if (after != feedback.begin() && std::abs(*(after - 1) - edge) < std::abs(nearest - edge))
            nearest = *(after - 1);
        errors.push_back({edge, nearest - edge});
    }
    return errors;
}

namespace {

std::vector<double> last_matched(const std::vector<EdgeError>& errors, double period, int last)
{
    std::vector<double> matched;
    for (const auto& error : errors)
        if (std::abs(error.error) <= period / 2)
            matched.push_back(error.error);
    if (static_cast<int>(matched.size()) < last)
        throw std::runtime_error(std::to_string(matched.size()) +
                                 " reference edges have a feedback edge within half a period, " +
                                 std::to_string(last) + " are needed");
    return {matched.end() - last, matched.end()};
}

}

double lock_error(const std::vector<EdgeError>& errors, double period, int last)
{
    double worst = 0;
    for (double error : last_matched(errors, period, last))
        worst = std::max(worst, std::abs(error));
    return worst;
}

double settled_error(const std::vector<EdgeError>& errors, double period, int last)
{
    double sum = 0;
    for (double error : last_matched(errors, period, last))
        sum += error;
    return sum / last;
}

double peak_error_after(const std::vector<EdgeError>& errors, double from)
{
    double peak = -1;
    for (const auto& error : errors)
        if (error.edge >= from)
            peak = std::max(peak, std::abs(error.error));
    if (peak < 0)
        throw std::runtime_error("no reference edge after the step");
    return peak;
}
