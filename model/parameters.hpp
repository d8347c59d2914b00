#pragma once

#include <array>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "charge_curve.hpp"

constexpr int band_count = 16;
constexpr int code_count = 32;
constexpr int ratio_min = 8;
constexpr int ratio_max = 16;
constexpr double vctrl_low_v = 0.25;
constexpr double vctrl_high_v = 0.45;
constexpr double vmid_v = 0.35;
// phase errors either way of zero at which the pump's charge a cycle is measured
constexpr std::array<int, 3> charge_errors_ps{1, 30, 100};

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct TuningPoint {
    double vctrl;
    double frequency;
};

struct Parameters {
    double reference_hz;
    double filter_r_ohm;
    double filter_cz_f;
    double filter_cp_f;

    std::array<double, code_count> pump_up_a;
    std::array<double, code_count> pump_dn_a;
    double pump_charge_c;
    // what the phase error adds to pump_charge_c, measured at pump_error_charge_code
    int pump_error_charge_code;
    ChargeCurve pump_error_charge;
    double pump_leak_a;

    double pfd_reset_s;
    double pfd_skew_window_s;
    double pfd_dead_zone_s;
    double divider_delay_s;

    // points sorted by vctrl
    std::array<std::vector<TuningPoint>, band_count> tuning;
    double vtail_v;
    double kvtail_hz_per_v;

    double amp_band_low_v;
    double amp_band_high_v;
    double amp_trickle_up_v_per_s;
    double amp_trickle_down_v_per_s;
    double amp_hold_slew_v_per_s;
    double amp_start_slew_v_per_s;
    double amp_loop_delay_s;
    double amp_blanking_s;
    double vtail_droop_v_per_s;

    // entries that only the control's runs need; a run that needs a missing one names it
    std::string path;
    double preset_r_ohm = std::numeric_limits<double>::quiet_NaN();
    double preset_v = std::numeric_limits<double>::quiet_NaN();
    double monitor_high_v = 0.43;
    double monitor_low_v = 0.27;

    double reference_period() const { return 1.0 / reference_hz; }
    double pump_up(int code) const;
    double pump_dn(int code) const;
};

struct PumpTable {
    // code[ratio - ratio_min][band]
    std::array<std::array<int, band_count>, ratio_max - ratio_min + 1> code;

    int at(int ratio, int band) const;
};

std::map<std::string, std::string> read_entries(const std::string& path);
Parameters read_parameters(const std::string& path);
void require_control_entries(const Parameters& p);
PumpTable read_pump_table(const std::string& path);
// pump_error_charge_late_1ps_c and the like
std::string error_charge_entry(const std::string& side, int picoseconds);
double parse_number(const std::string& name, const std::string& text);
