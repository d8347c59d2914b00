#include "tuning.hpp"

#include <algorithm>
#include <cmath>

double Quadratic::frequency(double vctrl) const
{
    const double x = vctrl - v0;
    return f0 + k1 * x + k2 * x * x;
}

double Quadratic::gain(double vctrl) const
{
    return k1 + 2 * k2 * (vctrl - v0);
}

double Quadratic::solve(double target, double guess) const
{
    double vctrl = guess;
    for (int iteration = 0; iteration < 100; ++iteration) {
        const double slope = gain(vctrl);
        if (!(slope > 0))
            throw InputError("the tuning does not rise at " + std::to_string(vctrl) + " V");
        const double correction = (frequency(vctrl) - target) / slope;
        vctrl -= correction;
        if (std::abs(correction) < 1e-15)
            return vctrl;
    }
    throw InputError("no vctrl gives " + std::to_string(target) + " Hz");
}

Quadratic quadratic_through(const TuningPoint& a, const TuningPoint& b, const TuningPoint& c)
{
    const double slope_low = (b.frequency - a.frequency) / (b.vctrl - a.vctrl);
    const double slope_high = (c.frequency - b.frequency) / (c.vctrl - b.vctrl);
    const double curvature = (slope_high - slope_low) / (c.vctrl - a.vctrl);

    // expanded about the middle point
    const double gain_at_middle = slope_low + curvature * (b.vctrl - a.vctrl);
    return {b.vctrl, b.frequency, gain_at_middle, curvature};
}

Quadratic band_tuning(const Parameters& p, int band, double target_hz)
{
    std::vector<TuningPoint> points = p.tuning.at(static_cast<std::size_t>(band));
    const std::string name = "tuning_b" + std::to_string(band);
    if (points.size() < 3)
        throw InputError(name + ": band " + std::to_string(band) + " has " + std::to_string(points.size()) +
                         " tuning points, 3 are needed where a ratio locks");

    std::stable_sort(points.begin(), points.end(), [target_hz](const TuningPoint& a, const TuningPoint& b) {
        return std::abs(a.frequency - target_hz) < std::abs(b.frequency - target_hz);
    });
    points.resize(3);
    std::sort(points.begin(), points.end(),
              [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl < b.vctrl; });
    return quadratic_through(points[0], points[1], points[2]);
}

double vmid_frequency(const Parameters& p, int band)
{
    for (const auto& point : p.tuning.at(static_cast<std::size_t>(band)))
        if (std::abs(point.vctrl - vmid_v) < 1e-9)
            return point.frequency;
    throw InputError("tuning_b" + std::to_string(band) + "_v350_hz is missing");
}

int search_band(const Parameters& p, double target_hz)
{
    std::vector<int> bands(band_count);
    for (int band = 0; band < band_count; ++band)
        bands[band] = band;
    std::stable_sort(bands.begin(), bands.end(),
                     [&p](int a, int b) { return vmid_frequency(p, a) < vmid_frequency(p, b); });

    if (target_hz <= vmid_frequency(p, bands.front()))
        return bands.front();
    if (target_hz >= vmid_frequency(p, bands.back()))
        return bands.back();

    // nearer of the two bands that bracket the target
    for (std::size_t k = 1; k < bands.size(); ++k) {
        const double below = vmid_frequency(p, bands[k - 1]);
        const double above = vmid_frequency(p, bands[k]);
        if (below <= target_hz && target_hz < above)
            return target_hz - below <= above - target_hz ? bands[k - 1] : bands[k];
    }
    return bands.back();
}

Quadratic BandCurve::piece(double vctrl) const
{
    if (vctrl < vctrl_low_v || vctrl > vctrl_high_v) {
        const double edge = vctrl < vctrl_low_v ? vctrl_low_v : vctrl_high_v;
        return {edge, piece(edge).frequency(edge), 0, 0};
    }
    if (vctrl < low || vctrl > high) {
        const double edge = vctrl < low ? low : high;
        return {edge, scale * inner.frequency(edge), scale * inner.gain(edge), 0};
    }
    return {inner.v0, scale * inner.f0, scale * inner.k1, scale * inner.k2};
}

BandCurve band_curve(const Parameters& p, int band, double target_hz)
{
    int shape = band;
    if (p.tuning.at(static_cast<std::size_t>(band)).size() < 3) {
        shape = -1;
        for (int distance = 1; distance < band_count && shape < 0; ++distance)
            for (int candidate : {band - distance, band + distance})
                if (shape < 0 && candidate >= 0 && candidate < band_count &&
                    p.tuning[static_cast<std::size_t>(candidate)].size() >= 3)
                    shape = candidate;
        if (shape < 0)
            throw InputError("tuning: no band has 3 points to shape band " + std::to_string(band) + "'s tuning");
    }
    const double scale = vmid_frequency(p, band) / vmid_frequency(p, shape);
    const Quadratic inner = band_tuning(p, shape, target_hz / scale);

    // the span of the three points that the quadratic passes through
    std::vector<TuningPoint> points = p.tuning[static_cast<std::size_t>(shape)];
    const double reach = target_hz / scale;
    std::stable_sort(points.begin(), points.end(), [reach](const TuningPoint& a, const TuningPoint& b) {
        return std::abs(a.frequency - reach) < std::abs(b.frequency - reach);
    });
    points.resize(3);
    const auto [lowest, highest] = std::minmax_element(
        points.begin(), points.end(), [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl < b.vctrl; });
    return {inner, lowest->vctrl, highest->vctrl, scale};
}
