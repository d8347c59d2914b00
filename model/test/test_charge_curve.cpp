#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "charge_curve.hpp"
#include "check.hpp"
#include "parameters.hpp"

namespace {

constexpr double ps = 1e-12;
constexpr double fc = 1e-15;

// the tt curve's shape: DN leading passes about two thirds of its dc charge, UP leading about all of it
ChargeCurve measured_like()
{
    return ChargeCurve({{-100 * ps, -0.66 * fc}, {-30 * ps, -0.19 * fc}, {-1 * ps, -0.013 * fc}, {0, 0},
                        {1 * ps, 0.010 * fc}, {30 * ps, 0.37 * fc}, {100 * ps, 0.96 * fc}},
                       10e-6, 10.2e-6);
}

// the test parameter file, found from this source's own path as the build gives it
std::string cases_file()
{
    std::string path = __FILE__;
    const std::string tail = "model/test/test_charge_curve.cpp";
    if (path.size() < tail.size() || path.compare(path.size() - tail.size(), tail.size(), tail) != 0)
        throw std::runtime_error("cannot place tests/cases from " + path);
    return path.substr(0, path.size() - tail.size()) + "tests/cases/model.params";
}

// the test parameter file with one entry dropped or replaced, read back; returns the refusal's text
std::string refusal(const std::string& name, const std::string* value)
{
    std::ifstream source(cases_file());
    if (!source)
        throw std::runtime_error(cases_file() + " cannot be read");
    std::ostringstream edited;
    std::string line;
    bool found = false;
    while (std::getline(source, line)) {
        if (line.rfind(name + " =", 0) == 0) {
            found = true;
            if (value)
                edited << name << " = " << *value << "\n";
            continue;
        }
        edited << line << "\n";
    }
    if (!found)
        throw std::runtime_error(name + " is not in " + cases_file());
    char path[] = "/tmp/konringlock-curve-XXXXXX";
    const int handle = mkstemp(path);
    if (handle < 0)
        throw std::runtime_error("no temporary file");
    std::ofstream(path) << edited.str();
    std::string message;
    try {
        read_parameters(path);
    } catch (const InputError& error) {
        message = error.what();
    }
    std::remove(path);
    return message;
}

}

TEST(charge_curve_is_straight_between_its_points)
{
    const ChargeCurve curve = measured_like();
    CHECK_NEAR(curve.at(0), 0, 1e-30);
    CHECK_NEAR(curve.at(30 * ps), 0.37 * fc, 1e-30);
    CHECK_NEAR(curve.at(-65 * ps), (-0.66 - 0.19) / 2 * fc, 1e-30);
    CHECK_NEAR(curve.at(65 * ps), (0.37 + 0.96) / 2 * fc, 1e-30);
    CHECK_NEAR(curve.at(0.5 * ps), 0.005 * fc, 1e-30);
    CHECK_NEAR(curve.at(-30 * ps + 29 * ps / 4), -0.19 * fc + (0.19 - 0.013) / 4 * fc, 1e-30);
}

TEST(charge_curve_continues_beyond_its_points_at_the_leading_current)
{
    const ChargeCurve curve = measured_like();
    // UP leads beyond the latest point, DN before the earliest
    CHECK_NEAR(curve.at(150 * ps), 0.96 * fc + 10e-6 * 50 * ps, 1e-30);
    CHECK_NEAR(curve.at(-400 * ps), -0.66 * fc - 10.2e-6 * 300 * ps, 1e-30);
    CHECK_NEAR(curve.at(100 * ps + 1e-18), curve.at(100 * ps), 2e-23);
    CHECK_NEAR(curve.at(-100 * ps - 1e-18), curve.at(-100 * ps), 2e-23);
}

TEST(charge_curve_takes_unequal_values_in_both_orders)
{
    // a segment that falls between two that rise, and the same points given in the opposite order
    const std::vector<ChargePoint> points{{-20 * ps, -0.2 * fc}, {0, 0}, {10 * ps, 0.3 * fc}, {20 * ps, 0.1 * fc},
                                          {40 * ps, 0.5 * fc}};
    const ChargeCurve rising_first(points, 10e-6, 10e-6);
    const ChargeCurve falling_first({points.rbegin(), points.rend()}, 10e-6, 10e-6);
    for (const ChargeCurve* curve : {&rising_first, &falling_first}) {
        CHECK_NEAR(curve->at(5 * ps), 0.15 * fc, 1e-30);
        CHECK_NEAR(curve->at(15 * ps), 0.2 * fc, 1e-30);
        CHECK_NEAR(curve->at(30 * ps), 0.3 * fc, 1e-30);
        CHECK_NEAR(curve->at(-10 * ps), -0.1 * fc, 1e-30);
    }
}

TEST(charge_curve_refuses_points_it_cannot_follow)
{
    const auto refused = [](const std::vector<ChargePoint>& points, double up, double down) {
        try {
            ChargeCurve(points, up, down);
        } catch (const std::invalid_argument&) {
            return true;
        }
        return false;
    };
    CHECK(refused({}, 1e-5, 1e-5));
    CHECK(refused({{0, 0}, {0, 1e-16}}, 1e-5, 1e-5));
    CHECK(refused({{0, 0}, {1e-11, std::nan("")}}, 1e-5, 1e-5));
    CHECK(refused({{0, 0}}, 0, 1e-5));
    CHECK(refused({{0, 0}}, 1e-5, -1e-5));
}

TEST(parameter_file_names_a_bad_charge_curve_entry)
{
    CHECK(refusal("pump_error_charge_early_30ps_c", nullptr).find("pump_error_charge_early_30ps_c is missing") !=
          std::string::npos);
    for (const std::string value : {"nan", "inf", "0.3f"})
        CHECK(refusal("pump_error_charge_late_100ps_c", &value).find("pump_error_charge_late_100ps_c is not a number") !=
              std::string::npos);
    const std::string outside = "32";
    CHECK(refusal("pump_error_charge_code", &outside).find("pump_error_charge_code") != std::string::npos);
    const std::string fraction = "2.5";
    CHECK(refusal("pump_error_charge_code", &fraction).find("pump_error_charge_code") != std::string::npos);
}

TEST(parameter_file_curve_reads_back)
{
    const Parameters p = read_parameters(cases_file());
    CHECK(p.pump_error_charge_code == 3);
    CHECK_NEAR(p.pump_error_charge.up_a(), p.pump_up(3), 0);
    CHECK_NEAR(p.pump_error_charge.down_a(), p.pump_dn(3), 0);
    CHECK_NEAR(p.pump_error_charge.at(0), 0, 0);
}
