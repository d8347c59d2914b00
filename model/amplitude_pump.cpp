#include "amplitude_pump.hpp"

AmplitudePump::AmplitudePump(const Parameters& p) : p_(p)
{
}

void AmplitudePump::settle(double vtail)
{
    vtail_ = vtail;
    level_ = zone_of(vtail);
    decision_ = level_;
    mode_ = AmplitudeMode::trickle;
}

void AmplitudePump::rest(double vtail)
{
    settle(vtail);
    mode_ = AmplitudeMode::held;
}

Zone AmplitudePump::zone_of(double vtail) const
{
    const double offset = vtail - p_.vtail_v;
    if (offset < p_.amp_band_low_v)
        return Zone::below;
    if (offset > p_.amp_band_high_v)
        return Zone::above;
    return Zone::inside;
}

double AmplitudePump::slope() const
{
    switch (mode_) {
    case AmplitudeMode::start:
        return p_.amp_start_slew_v_per_s;
    case AmplitudeMode::landing:
        if (decision_ == Zone::below)
            return p_.amp_hold_slew_v_per_s;
        if (decision_ == Zone::above)
            return -p_.amp_hold_slew_v_per_s;
        return p_.vtail_droop_v_per_s;
    case AmplitudeMode::trickle:
        if (decision_ == Zone::below)
            return p_.amp_trickle_up_v_per_s;
        if (decision_ == Zone::above)
            return -p_.amp_trickle_down_v_per_s;
        return p_.vtail_droop_v_per_s;
    case AmplitudeMode::blanked:
    case AmplitudeMode::held:
        return p_.vtail_droop_v_per_s;
    }
    return p_.vtail_droop_v_per_s;
}

void AmplitudePump::advance(double t)
{
    vtail_ += slope() * t;
}

double AmplitudePump::time_to_crossing(double horizon) const
{
    const double rate = slope();
    double edge;
    if (rate > 0 && level_ == Zone::below)
        edge = p_.amp_band_low_v;
    else if (rate > 0 && level_ == Zone::inside)
        edge = p_.amp_band_high_v;
    else if (rate < 0 && level_ == Zone::inside)
        edge = p_.amp_band_low_v;
    else if (rate < 0 && level_ == Zone::above)
        edge = p_.amp_band_high_v;
    else
        return -1;

    const double t = (p_.vtail_v + edge - vtail_) / rate;
    if (t > horizon)
        return -1;
    return t < 0 ? 0 : t;
}

Zone AmplitudePump::cross()
{
    const bool rising = slope() > 0;
    if (level_ == Zone::inside)
        level_ = rising ? Zone::above : Zone::below;
    else
        level_ = Zone::inside;
    return level_;
}

void AmplitudePump::decide(Zone decision)
{
    decision_ = decision;
    if (mode_ == AmplitudeMode::start && decision == Zone::above)
        mode_ = AmplitudeMode::landing;
    else if (mode_ == AmplitudeMode::landing && decision == Zone::inside)
        mode_ = AmplitudeMode::trickle;
}

void AmplitudePump::arm()
{
    mode_ = AmplitudeMode::start;
}

void AmplitudePump::hold()
{
    mode_ = AmplitudeMode::held;
}

void AmplitudePump::wake()
{
    mode_ = AmplitudeMode::blanked;
}

void AmplitudePump::end_blanking()
{
    if (mode_ == AmplitudeMode::blanked)
        mode_ = AmplitudeMode::trickle;
}
