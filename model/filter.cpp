#include "filter.hpp"

#include <cmath>
#include <stdexcept>

double ControlPath::at(double t) const
{
    return a + b * t + c * std::exp(-t / tau);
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

// The stored charge Q = Cp vctrl + Cz vzero grows as I t, and the difference u = vctrl - vzero relaxes
// with tau = R Cz Cp / (Cz + Cp) towards I R Cz / (Cz + Cp).
ControlPath Filter::path(double current_a) const
{
    const double charge = cp_ * vctrl_ + cz_ * vzero_;
    const double difference = vctrl_ - vzero_;
    const double settled = current_a * r_ * cz_ / total_;
    return {(charge + cz_ * settled) / total_, current_a / total_, cz_ * (difference - settled) / total_, tau_};
}

void Filter::advance(double current_a, double t)
{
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
