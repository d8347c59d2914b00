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

// A band's tuning over any vctrl, for runs that leave the lock point: the quadratic between its outer
// points, straight lines with the end gains from there to the window's ends, and flat beyond them, where
// nothing is measured and the varactor's step has flattened. A band measured at vmid alone takes the
// shape of the nearest band with three points, scaled to its own vmid frequency.
struct BandCurve {
    Quadratic inner;
    double low;
    double high;
    double scale;

    // the piece that holds vctrl, scaled
    Quadratic piece(double vctrl) const;
    double frequency(double vctrl) const { return piece(vctrl).frequency(vctrl); }
};

BandCurve band_curve(const Parameters& p, int band, double target_hz);
