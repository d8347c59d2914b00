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
    return tuning_.frequency(control.at(t)) + kvtail_ * (tail.level + tail.slope * t - vtail_v_);
}

// The integral of the quadratic in x = vctrl - v0 = A + b t + c exp(-t / tau) is closed-form.
double Oscillator::cycles(const ControlPath& control, const TailPath& tail, double t) const
{
    const double tau = control.tau;
    const double a = control.a - tuning_.v0;
    const double b = control.b;
    const double c = control.c;
    const double x = t / tau;

    const double decay = -tau * std::expm1(-x);
    const double ramp_decay = tau * tau * one_less_exp_times(x);
    const double double_decay = -tau / 2 * std::expm1(-2 * x);

    const double linear = a * t + b * t * t / 2 + c * decay;
    const double square = a * a * t + a * b * t * t + b * b * t * t * t / 3 + 2 * a * c * decay +
                          2 * b * c * ramp_decay + c * c * double_decay;
    const double tail_term = (tail.level - vtail_v_) * t + tail.slope * t * t / 2;

    return tuning_.f0 * t + tuning_.k1 * linear + tuning_.k2 * square + kvtail_ * tail_term;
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
