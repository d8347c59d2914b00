#include "filter.hpp"

#include <cmath>
#include <stdexcept>

double ControlPath::at(double t) const
{
    return a + b * t + c * std::exp(-t / tau) + (d != 0 ? d * std::exp(-t / tau2) : 0);
}

namespace {

// With the preset's conductance G to Vp on vctrl both nodes decay towards Vp + I / G with the two
// eigenvalues of the network: x(t) = settled + first exp(l1 t) + second exp(l2 t) for each node.
struct PresetDecay {
    double settled;
    double rate_fast;
    double rate_slow;
    double vctrl_fast;
    double vctrl_slow;
    double vzero_fast;
    double vzero_slow;
};

PresetDecay preset_decay(double r, double cz, double cp, double g, double vp, double current, double vctrl,
                         double vzero)
{
    const double a11 = -(g + 1 / r) / cp;
    const double a12 = 1 / (r * cp);
    const double a21 = 1 / (r * cz);
    const double a22 = -1 / (r * cz);
    const double trace = a11 + a22;
    const double determinant = a11 * a22 - a12 * a21;
    const double root = std::sqrt(trace * trace / 4 - determinant);
    const double fast = trace / 2 - root;
    const double slow = trace / 2 + root;

    const double settled = vp + current / g;
    const double dv = vctrl - settled;
    const double dz = vzero - settled;
    const double vctrl_rate = a11 * dv + a12 * dz;
    const double vzero_rate = a21 * dv + a22 * dz;
    const double vctrl_fast = (vctrl_rate - slow * dv) / (fast - slow);
    const double vzero_fast = (vzero_rate - slow * dz) / (fast - slow);
    return {settled, fast, slow, vctrl_fast, dv - vctrl_fast, vzero_fast, dz - vzero_fast};
}

}

Filter::Filter(double r_ohm, double cz_f, double cp_f)
    : r_(r_ohm), cz_(cz_f), cp_(cp_f), total_(cz_f + cp_f), tau_(r_ohm * cz_f * cp_f / (cz_f + cp_f))
{
    if (!(r_ > 0 && cz_ > 0 && cp_ > 0))
        throw std::invalid_argument("the filter needs positive R, Cz and Cp");
}

void Filter::set(double vctrl, double vzero)
{
    vctrl_ = vctrl;
    vzero_ = vzero;
}

void Filter::set_preset(double conductance_s, double voltage)
{
    if (!(conductance_s >= 0))
        throw std::invalid_argument("the preset's conductance must not be negative");
    preset_g_ = conductance_s;
    preset_v_ = voltage;
}

// The stored charge Q = Cp vctrl + Cz vzero grows as I t, and the difference u = vctrl - vzero relaxes
// with tau = R Cz Cp / (Cz + Cp) towards I R Cz / (Cz + Cp).
ControlPath Filter::path(double current_a) const
{
    if (presetting()) {
        const PresetDecay decay = preset_decay(r_, cz_, cp_, preset_g_, preset_v_, current_a, vctrl_, vzero_);
        return {decay.settled, 0, decay.vctrl_fast, -1 / decay.rate_fast, decay.vctrl_slow, -1 / decay.rate_slow};
    }
    const double charge = cp_ * vctrl_ + cz_ * vzero_;
    const double difference = vctrl_ - vzero_;
    const double settled = current_a * r_ * cz_ / total_;
    return {(charge + cz_ * settled) / total_, current_a / total_, cz_ * (difference - settled) / total_, tau_};
}

void Filter::advance(double current_a, double t)
{
    if (presetting()) {
        const PresetDecay decay = preset_decay(r_, cz_, cp_, preset_g_, preset_v_, current_a, vctrl_, vzero_);
        const double fast = std::exp(decay.rate_fast * t);
        const double slow = std::exp(decay.rate_slow * t);
        vctrl_ = decay.settled + decay.vctrl_fast * fast + decay.vctrl_slow * slow;
        vzero_ = decay.settled + decay.vzero_fast * fast + decay.vzero_slow * slow;
        return;
    }
    const double charge = cp_ * vctrl_ + cz_ * vzero_ + current_a * t;
    const double settled = current_a * r_ * cz_ / total_;
    const double difference = settled + (vctrl_ - vzero_ - settled) * std::exp(-t / tau_);
    vctrl_ = (charge + cz_ * difference) / total_;
    vzero_ = (charge - cp_ * difference) / total_;
}

void Filter::inject(double charge_c)
{
    vctrl_ += charge_c / cp_;
}
