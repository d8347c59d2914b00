#include "charge_curve.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

ChargeCurve::ChargeCurve(std::vector<ChargePoint> points, double up_a, double down_a)
    : points_(std::move(points)), up_a_(up_a), down_a_(down_a)
{
    if (points_.empty())
        throw std::invalid_argument("a charge curve needs at least one point");
    if (!(up_a_ > 0 && down_a_ > 0))
        throw std::invalid_argument("a charge curve needs positive UP and DN currents");
    std::sort(points_.begin(), points_.end(),
              [](const ChargePoint& a, const ChargePoint& b) { return a.error < b.error; });
    for (std::size_t k = 1; k < points_.size(); ++k)
        if (!(points_[k].error > points_[k - 1].error))
            throw std::invalid_argument("a charge curve's points need distinct errors");
    for (const auto& point : points_)
        if (!(std::isfinite(point.error) && std::isfinite(point.charge)))
            throw std::invalid_argument("a charge curve's points must be finite numbers");
}

// dq(e) = dq(e_k) + (dq(e_k+1) - dq(e_k)) (e - e_k) / (e_k+1 - e_k) between two points,
// dq(e_first) + I_DN (e - e_first) before the first and dq(e_last) + I_UP (e - e_last) after the last
double ChargeCurve::at(double error) const
{
    if (points_.empty())
        throw std::logic_error("the charge curve has no points");
    const ChargePoint& first = points_.front();
    const ChargePoint& last = points_.back();
    if (error <= first.error)
        return first.charge + down_a_ * (error - first.error);
    if (error >= last.error)
        return last.charge + up_a_ * (error - last.error);
    const auto after = std::upper_bound(points_.begin(), points_.end(), error,
                                        [](double value, const ChargePoint& point) { return value < point.error; });
    const ChargePoint& right = *after;
    const ChargePoint& left = *(after - 1);
    return left.charge + (right.charge - left.charge) * (error - left.error) / (right.error - left.error);
}
