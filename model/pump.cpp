#include "pump.hpp"

Pump::Pump(const Parameters& p) : p_(p)
{
    if (p_.pump_error_charge.empty())
        throw InputError("the pump's charge curve (pump_error_charge_*) is missing");
}

void Pump::set_code(int code)
{
    if (code < 0 || code >= code_count)
        throw InputError("pump code " + std::to_string(code) + " lies outside 0 to 31");
    const std::string suffix = "_a_c" + std::to_string(code);
    if (!(p_.pump_up(code) > 0))
        throw InputError("pump_up" + suffix + " is not positive at a code in use");
    if (!(p_.pump_dn(code) > 0))
        throw InputError("pump_dn" + suffix + " is not positive at a code in use");
    code_ = code;
    up_a_ = p_.pump_up(code);
    down_a_ = p_.pump_dn(code);
}

double Pump::current(const Pfd& pfd) const
{
    if (!enabled_)
        return p_.pump_leak_a;
    return (pfd.up_conducts() ? up_a_ : 0) - (pfd.down_conducts() ? down_a_ : 0);
}

// q(e) = q_cycle + (I_lead / I_lead,m) dq_m(e), the curve measured at code m scaled to the leading output's
// current at the code in use
double Pump::cycle_charge(double error) const
{
    const ChargeCurve& curve = p_.pump_error_charge;
    const double share = error >= 0 ? up_a_ / curve.up_a() : down_a_ / curve.down_a();
    return p_.pump_charge_c + share * curve.at(error);
}

// The pulses carried I_lead e through the lead and (I_UP - I_DN) t_reset through the overlap, so the reset
// places the rest of q(e). A lead that the dead zone dropped carries no charge and adds none.
double Pump::reset_charge(const Pfd& pfd) const
{
    if (!enabled_)
        return 0;
    const double overlap = (up_a_ - down_a_) * p_.pfd_reset_s;
    if (!pfd.lead_conducted())
        return p_.pump_charge_c - overlap;
    const double error = pfd.error();
    const double lead = (error >= 0 ? up_a_ : down_a_) * error;
    return cycle_charge(error) - lead - overlap;
}
