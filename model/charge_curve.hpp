#pragma once

#include <vector>

struct ChargePoint {
    double error;
    double charge;
};

// The charge a cycle that a phase error adds to the charge at zero error, straight between the measured
// points and continued beyond the outer ones at the dc current of the output that leads there.
class ChargeCurve {
public:
    ChargeCurve() = default;
    ChargeCurve(std::vector<ChargePoint> points, double up_a, double down_a);

    double at(double error) const;
    double up_a() const { return up_a_; }
    double down_a() const { return down_a_; }
    bool empty() const { return points_.empty(); }

private:
    std::vector<ChargePoint> points_;
    double up_a_ = 0;
    double down_a_ = 0;
};
