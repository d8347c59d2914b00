#pragma once

#include "parameters.hpp"
#include "pfd.hpp"

// Current per code from the table while an output conducts. The charge placed at each reset makes up the
// cycle's charge to the measured curve's at the pair's phase error.
class Pump {
public:
    explicit Pump(const Parameters& p);

    void set_code(int code);
    void set_enabled(bool enabled) { enabled_ = enabled; }

    double current(const Pfd& pfd) const;
    double cycle_charge(double error) const;
    double reset_charge(const Pfd& pfd) const;
    double up_a() const { return up_a_; }
    double down_a() const { return down_a_; }
    bool enabled() const { return enabled_; }
    int code() const { return code_; }

private:
    const Parameters& p_;
    int code_ = 0;
    double up_a_ = 0;
    double down_a_ = 0;
    bool enabled_ = false;
};
