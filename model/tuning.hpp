#pragma once

#include "parameters.hpp"

// f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2
struct Quadratic {
    double v0;
    double f0;
    double k1;
    double k2;

    double frequency(double vctrl) const;
    double gain(double vctrl) const;
    double solve(double frequency, double guess) const;
};

Quadratic quadratic_through(const TuningPoint& a, const TuningPoint& b, const TuningPoint& c);
Quadratic band_tuning(const Parameters& p, int band, double target_hz);
int search_band(const Parameters& p, double target_hz);
double vmid_frequency(const Parameters& p, int band);
