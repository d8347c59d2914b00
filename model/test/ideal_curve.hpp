#pragma once

#include "parameters.hpp"

// the curve of a pump whose charge a cycle beyond its zero-error charge is its dc current times the error,
// measured at code
inline void set_ideal_curve(Parameters& p, int code)
{
    std::vector<ChargePoint> points{{0, 0}};
    for (int picoseconds : charge_errors_ps) {
        points.push_back({picoseconds * 1e-12, p.pump_up(code) * picoseconds * 1e-12});
        points.push_back({-picoseconds * 1e-12, -p.pump_dn(code) * picoseconds * 1e-12});
    }
    p.pump_error_charge_code = code;
    p.pump_error_charge = ChargeCurve(points, p.pump_up(code), p.pump_dn(code));
}
