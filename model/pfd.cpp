#include "pfd.hpp"

#include <cmath>

Pfd::Pfd(double reset_s, double skew_window_s, double dead_zone_s)
    : reset_s_(reset_s), skew_window_s_(skew_window_s), dead_zone_s_(dead_zone_s)
{
}

bool Pfd::reference_edge(double t)
{
    return edge(Side::up, t);
}

bool Pfd::feedback_edge(double t)
{
    return edge(Side::down, t);
}

bool Pfd::edge(Side side, double t)
{
    bool& output = side == Side::up ? up_ : down_;
    bool& conducts = side == Side::up ? up_conducts_ : down_conducts_;
    if (output)
        return false;
    output = true;

    // first edge of the pair
    if (!(up_ && down_)) {
        leading_ = side;
        first_edge_ = t;
        conducts = dead_zone_s_ == 0;
        ++generation_;
        return false;
    }

    // Both outputs conduct through the overlap. A lead shorter than the dead zone gives no charge.
    difference_ = t - first_edge_;
    lead_conducted_ = leading_ == Side::up ? up_conducts_ : down_conducts_;
    up_conducts_ = true;
    down_conducts_ = true;
    return true;
}

bool Pfd::dead_zone_ends(int generation)
{
    if (generation != generation_ || (up_ && down_) || !(up_ || down_))
        return false;
    (leading_ == Side::up ? up_conducts_ : down_conducts_) = true;
    return true;
}

void Pfd::reset()
{
    skew_ = std::abs(difference_) > skew_window_s_;
    clear();
}

void Pfd::clear()
{
    up_ = down_ = false;
    up_conducts_ = down_conducts_ = false;
    ++generation_;
}
