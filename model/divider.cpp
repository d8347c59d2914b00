#include "divider.hpp"

#include "parameters.hpp"

Divider::Divider(double delay_s) : delay_s_(delay_s)
{
}

void Divider::set_ratio(int ratio)
{
    if (ratio < ratio_min || ratio > ratio_max)
        throw InputError("ratio " + std::to_string(ratio) + " lies outside 8 to 16");
    ratio_ = ratio;
}

void Divider::release(double counted)
{
    running_ = true;
    counted_ = counted;
}

void Divider::hold()
{
    running_ = false;
    counted_ = 0;
}
