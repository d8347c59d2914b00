#pragma once

#include <complex>
#include <vector>

struct LinearLoop {
    double icp_a;
    double kvco_hz_per_v;
    int ratio;
    double r_ohm;
    double cz_f;
    double cp_f;
    double delay_s;

    std::complex<double> impedance(double frequency_hz) const;
    std::complex<double> gain(double frequency_hz) const;
    double gain_magnitude(double frequency_hz) const;
    // unwrapped, in degrees
    double gain_phase(double frequency_hz) const;
    double closed_loop_magnitude(double frequency_hz) const;
};

struct LoopFigures {
    double crossover_hz;
    double phase_margin_deg;
    double bandwidth_hz;
};

LoopFigures analyse(const LinearLoop& loop);

struct Worst {
    double bandwidth_min_hz;
    double bandwidth_max_hz;
    double phase_margin_min_deg;
};

Worst worst_over(const std::vector<LoopFigures>& figures);
