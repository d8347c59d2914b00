#include "pump.hpp"

Pump::Pump(const Parameters& p) : p_(p)
{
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

double Pump::reset_charge() const
{
    if (!enabled_)
        return 0;
    return p_.pump_charge_c - (up_a_ - down_a_) * p_.pfd_reset_s;
}
