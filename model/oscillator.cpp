#include "oscillator.hpp"

#include <cmath>
#include <stdexcept>

namespace {

// 1 - exp(-x) (1 + x), by its series where the difference cancels
double one_less_exp_times(double x)
{
    if (x < 0.05) {
        // x^2/2 - x^3/3 + x^4/8 - x^5/30 + x^6/144: coefficients (-1)^n (n - 1) / n!
        double power = x * x;
        double factorial = 2;
        double series = 0;
        for (int n = 2; n < 24; ++n) {
            series += (n % 2 == 0 ? 1 : -1) * (n - 1) * power / factorial;
            power *= x;
            factorial *= n + 1;
        }
        return series;
    }
    return -std::expm1(-x) - x * std::exp(-x);
}

}

Oscillator::Oscillator(const Quadratic& tuning, double kvtail_hz_per_v, double vtail_v)
    : tuning_(tuning), kvtail_(kvtail_hz_per_v), vtail_v_(vtail_v)
{
}

double Oscillator::frequency(const ControlPath& control, const TailPath& tail, double t) const
{
    return scale_ * (tuning_.frequency(control.at(t)) + kvtail_ * (tail.level + tail.slope * t - vtail_v_));
}

// The integral of the quadratic in x = vctrl - v0 = A + b t + sum of c_i exp(-t / tau_i) is closed-form.
double Oscillator::cycles(const ControlPath& control, const TailPath& tail, double t) const
{
    const double a = control.a - tuning_.v0;
    const double b = control.b;
    const int terms = control.d != 0 ? 2 : 1;
    const double amplitude[2] = {control.c, control.d};
    const double tau[2] = {control.tau, control.tau2};

    // integral of exp(-t / tau) and of t exp(-t / tau)
    const auto decay = [t](double time_constant) { return -time_constant * std::expm1(-t / time_constant); };
    const auto ramp_decay = [t](double time_constant) {
        return time_constant * time_constant * one_less_exp_times(t / time_constant);
    };

    double linear = a * t + b * t * t / 2;
    double square = a * a * t + a * b * t * t + b * b * t * t * t / 3;
    for (int i = 0; i < terms; ++i) {
        linear += amplitude[i] * decay(tau[i]);
        square += 2 * a * amplitude[i] * decay(tau[i]) + 2 * b * amplitude[i] * ramp_decay(tau[i]);
        for (int j = 0; j < terms; ++j)
            square += amplitude[i] * amplitude[j] * decay(tau[i] * tau[j] / (tau[i] + tau[j]));
    }
    const double tail_term = (tail.level - vtail_v_) * t + tail.slope * t * t / 2;

    return scale_ * (tuning_.f0 * t + tuning_.k1 * linear + tuning_.k2 * square + kvtail_ * tail_term);
}

double Oscillator::time_to(double cycles_left, const ControlPath& control, const TailPath& tail, double horizon,
                           double tolerance) const
{
    if (cycles(control, tail, horizon) < cycles_left)
        return -1;

    // Newton's method kept inside a shrinking bracket
    double low = 0;
    double high = horizon;
    double t = std::min(horizon, std::max(0.0, cycles_left / frequency(control, tail, 0)));
    for (int iteration = 0; iteration < 200; ++iteration) {
        const double error = cycles(control, tail, t) - cycles_left;
        if (error < 0)
            low = t;
        else
            high = t;
        const double rate = frequency(control, tail, t);
        if (!(rate > 0))
            throw std::runtime_error("the ring's frequency is not positive at vctrl = " +
                                     std::to_string(control.at(t)) + " V");
        double next = t - error / rate;
        if (!(next > low && next < high))
            next = (low + high) / 2;
        if (std::abs(next - t) < tolerance || high - low < tolerance)
            return next;
        t = next;
    }
    throw std::runtime_error("the ring's edge was not found within 200 iterations");
}
