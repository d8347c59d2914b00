#pragma once

#include "filter.hpp"
#include "tuning.hpp"

// vtail(t) = level + slope t between events
struct TailPath {
    double level;
    double slope;
};

// f = tuning(vctrl) + kvtail (vtail - settled vtail)
class Oscillator {
public:
    Oscillator(const Quadratic& tuning, double kvtail_hz_per_v, double vtail_v);

    double frequency(const ControlPath& control, const TailPath& tail, double t) const;
    double cycles(const ControlPath& control, const TailPath& tail, double t) const;

    // time at which the ring has run the given cycles, or a negative value when it has not by the horizon
    double time_to(double cycles_left, const ControlPath& control, const TailPath& tail, double horizon,
                   double tolerance) const;

    void set_tuning(const Quadratic& tuning) { tuning_ = tuning; }
    // every frequency times (1 + error), for a steady frequency error that the loop does not see
    void set_error(double error) { scale_ = 1 + error; }
    const Quadratic& tuning() const { return tuning_; }

private:
    Quadratic tuning_;
    double kvtail_;
    double vtail_v_;
    double scale_ = 1;
};
