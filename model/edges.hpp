#pragma once

#include <vector>

// reference rising edges, every edge from step_index on moved later by step_s
class Reference {
public:
    Reference(double period_s, long step_index, double step_s);

    double edge(long index) const;
    double fall(long index) const { return edge(index) + period_ / 2; }
    double step_time() const { return step_index_ * period_; }
    double period() const { return period_; }

private:
    double period_;
    long step_index_;
    double step_s_;
};

struct EdgeError {
    double edge;
    double error;
};

// each reference edge against its nearest feedback edge, feedback minus reference
std::vector<EdgeError> edge_errors(const std::vector<double>& reference, const std::vector<double>& feedback);

// over the last reference edges whose feedback edge lies within half a period
double lock_error(const std::vector<EdgeError>& errors, double period, int last);
double settled_error(const std::vector<EdgeError>& errors, double period, int last);
double peak_error_after(const std::vector<EdgeError>& errors, double from);
