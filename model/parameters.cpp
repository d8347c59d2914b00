#include "parameters.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

class Entries {
public:
    Entries(std::map<std::string, std::string> entries, std::string path)
        : entries_(std::move(entries)), path_(std::move(path)) {}

    double number(const std::string& name)
    {
        const auto found = entries_.find(name);
        if (found == entries_.end())
            throw InputError(path_ + ": " + name + " is missing");
        used_.push_back(name);
        return parse_number(name, found->second);
    }

    double optional(const std::string& name, double fallback)
    {
        return entries_.count(name) ? number(name) : fallback;
    }

    void mark_used(const std::string& name) { used_.push_back(name); }

    void refuse_unused() const
    {
        for (const auto& [name, text] : entries_)
            if (std::find(used_.begin(), used_.end(), name) == used_.end())
                throw InputError(path_ + ": " + name + " is not a known entry");
    }

    const std::map<std::string, std::string>& all() const { return entries_; }
    const std::string& path() const { return path_; }

private:
    std::map<std::string, std::string> entries_;
    std::string path_;
    std::vector<std::string> used_;
};

bool all_digits(const std::string& text)
{
    return !text.empty() && text.size() <= 4 &&
           std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; });
}

// tuning_bB_vMMM_hz gives band B and vctrl MMM mV
bool tuning_entry(const std::string& name, std::string& band, std::string& millivolts)
{
    const std::string head = "tuning_b";
    const std::string tail = "_hz";
    if (name.size() <= head.size() + tail.size() || name.compare(0, head.size(), head) != 0 ||
        name.compare(name.size() - tail.size(), tail.size(), tail) != 0)
        return false;
    const std::string middle = name.substr(head.size(), name.size() - head.size() - tail.size());
    const auto split = middle.find("_v");
    if (split == std::string::npos)
        return false;
    band = middle.substr(0, split);
    millivolts = middle.substr(split + 2);
    return all_digits(band) && all_digits(millivolts);
}

void require(bool condition, const std::string& path, const std::string& name, const std::string& reason)
{
    if (!condition)
        throw InputError(path + ": " + name + " " + reason);
}

}

double parse_number(const std::string& name, const std::string& text)
{
    const char* start = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(name + " is not a number ('" + text + "')");
    return value;
}

std::map<std::string, std::string> read_entries(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot be read");

    std::map<std::string, std::string> entries;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        line = trim(line);
        if (line.empty())
            continue;

        const auto equals = line.find('=');
        if (equals == std::string::npos)
            throw InputError(path + ":" + std::to_string(number) + ": '" + line + "' is not a name = value line");
        const std::string name = trim(line.substr(0, equals));
        const std::string value = trim(line.substr(equals + 1));
        if (name.empty())
            throw InputError(path + ":" + std::to_string(number) + ": the line has no name");
        if (!entries.emplace(name, value).second)
            throw InputError(path + ": " + name + " is given twice");
    }
    return entries;
}

std::string error_charge_entry(const std::string& side, int picoseconds)
{
    return "pump_error_charge_" + side + "_" + std::to_string(picoseconds) + "ps_c";
}

double Parameters::pump_up(int code) const
{
    return pump_up_a.at(static_cast<std::size_t>(code));
}

double Parameters::pump_dn(int code) const
{
    return pump_dn_a.at(static_cast<std::size_t>(code));
}

Parameters read_parameters(const std::string& path)
{
    Entries entries(read_entries(path), path);
    Parameters p{};

    p.reference_hz = entries.number("reference_hz");
    p.filter_r_ohm = entries.number("filter_r_ohm");
    p.filter_cz_f = entries.number("filter_cz_f");
    p.filter_cp_f = entries.number("filter_cp_f");

    for (int code = 0; code < code_count; ++code) {
        p.pump_up_a[code] = entries.number("pump_up_a_c" + std::to_string(code));
        p.pump_dn_a[code] = entries.number("pump_dn_a_c" + std::to_string(code));
    }
    p.pump_charge_c = entries.number("pump_charge_c");
    p.pump_leak_a = entries.number("pump_leak_a");

    // charge curve, straight through zero at zero error
    const double curve_code = entries.number("pump_error_charge_code");
    require(curve_code == std::floor(curve_code) && curve_code >= 0 && curve_code < code_count, path,
            "pump_error_charge_code", "is not a code from 0 to 31");
    p.pump_error_charge_code = static_cast<int>(curve_code);
    std::vector<ChargePoint> points{{0, 0}};
    for (int picoseconds : charge_errors_ps) {
        points.push_back({picoseconds * 1e-12, entries.number(error_charge_entry("late", picoseconds))});
        points.push_back({-picoseconds * 1e-12, entries.number(error_charge_entry("early", picoseconds))});
    }
    const std::string code_suffix = "_a_c" + std::to_string(p.pump_error_charge_code);
    require(p.pump_up(p.pump_error_charge_code) > 0, path, "pump_up" + code_suffix,
            "must be positive at pump_error_charge_code");
    require(p.pump_dn(p.pump_error_charge_code) > 0, path, "pump_dn" + code_suffix,
            "must be positive at pump_error_charge_code");
    p.pump_error_charge =
        ChargeCurve(points, p.pump_up(p.pump_error_charge_code), p.pump_dn(p.pump_error_charge_code));

    p.pfd_reset_s = entries.number("pfd_reset_s");
    p.pfd_skew_window_s = entries.number("pfd_skew_window_s");
    p.pfd_dead_zone_s = entries.number("pfd_dead_zone_s");
    p.divider_delay_s = entries.number("divider_delay_s");

    p.vtail_v = entries.number("vtail_v");
    p.kvtail_hz_per_v = entries.number("kvtail_hz_per_v");
    p.amp_band_low_v = entries.number("amp_band_low_v");
    p.amp_band_high_v = entries.number("amp_band_high_v");
    p.amp_trickle_up_v_per_s = entries.number("amp_trickle_up_v_per_s");
    p.amp_trickle_down_v_per_s = entries.number("amp_trickle_down_v_per_s");
    p.amp_hold_slew_v_per_s = entries.number("amp_hold_slew_v_per_s");
    p.amp_start_slew_v_per_s = entries.number("amp_start_slew_v_per_s");
    p.amp_loop_delay_s = entries.number("amp_loop_delay_s");
    p.amp_blanking_s = entries.number("amp_blanking_s");
    p.vtail_droop_v_per_s = entries.number("vtail_droop_v_per_s");
    p.path = path;
    p.preset_r_ohm = entries.optional("preset_r_ohm", p.preset_r_ohm);
    p.preset_v = entries.optional("preset_v", p.preset_v);
    p.monitor_high_v = entries.optional("monitor_high_v", p.monitor_high_v);
    p.monitor_low_v = entries.optional("monitor_low_v", p.monitor_low_v);
    // the calibration run's settled ring, from which the loop benches start their decks; the model
    // checks that they are numbers and does not use them
    for (const char* name : {"ring_lift_v", "ring_cm_v", "ring_outputs_v"})
        entries.optional(name, 0.0);

    // tuning points
    for (const auto& [name, text] : entries.all()) {
        std::string band_text;
        std::string millivolts;
        if (!tuning_entry(name, band_text, millivolts))
            continue;
        const int band = std::stoi(band_text);
        require(band < band_count && band_text == std::to_string(band), path, name, "names no band from 0 to 15");
        const double vctrl = std::stoi(millivolts) * 1e-3;
        const double frequency = entries.number(name);
        require(frequency > 0, path, name, "must be positive");
        p.tuning[band].push_back({vctrl, frequency});
    }
    entries.refuse_unused();

    for (int band = 0; band < band_count; ++band) {
        auto& points = p.tuning[band];
        const std::string prefix = "tuning_b" + std::to_string(band);
        std::sort(points.begin(), points.end(),
                  [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl < b.vctrl; });
        const bool has_vmid = std::any_of(points.begin(), points.end(),
                                          [](const TuningPoint& point) { return std::abs(point.vctrl - vmid_v) < 1e-9; });
        if (!has_vmid)
            throw InputError(path + ": " + prefix + "_v350_hz is missing");
        for (std::size_t k = 1; k < points.size(); ++k)
            if (!(points[k].frequency > points[k - 1].frequency))
                throw InputError(path + ": " + prefix + ": band " + std::to_string(band) +
                                 "'s tuning does not rise with vctrl at " +
                                 std::to_string(static_cast<int>(std::lround(points[k].vctrl * 1e3))) + " mV");
    }

    // ranges
    require(p.reference_hz > 0, path, "reference_hz", "must be positive");
    require(p.filter_r_ohm > 0, path, "filter_r_ohm", "must be positive");
    require(p.filter_cz_f > 0, path, "filter_cz_f", "must be positive");
    require(p.filter_cp_f > 0, path, "filter_cp_f", "must be positive");
    require(p.pfd_reset_s >= 0, path, "pfd_reset_s", "must not be negative");
    require(p.pfd_skew_window_s >= 0, path, "pfd_skew_window_s", "must not be negative");
    require(p.pfd_dead_zone_s >= 0, path, "pfd_dead_zone_s", "must not be negative");
    require(p.divider_delay_s >= 0, path, "divider_delay_s", "must not be negative");
    require(p.divider_delay_s < p.reference_period(), path, "divider_delay_s", "must be shorter than a reference period");
    require(p.vtail_v > 0, path, "vtail_v", "must be positive");
    require(p.amp_band_low_v < 0, path, "amp_band_low_v", "must be negative");
    require(p.amp_band_high_v > 0, path, "amp_band_high_v", "must be positive");
    require(p.amp_trickle_up_v_per_s > 0, path, "amp_trickle_up_v_per_s", "must be positive");
    require(p.amp_trickle_down_v_per_s > 0, path, "amp_trickle_down_v_per_s", "must be positive");
    require(p.amp_hold_slew_v_per_s > 0, path, "amp_hold_slew_v_per_s", "must be positive");
    require(p.amp_start_slew_v_per_s > 0, path, "amp_start_slew_v_per_s", "must be positive");
    require(p.amp_loop_delay_s >= 0, path, "amp_loop_delay_s", "must not be negative");
    require(p.amp_blanking_s >= 0, path, "amp_blanking_s", "must not be negative");
    require(!(p.preset_r_ohm <= 0), path, "preset_r_ohm", "must be positive");
    require(p.monitor_low_v < p.monitor_high_v, path, "monitor_low_v", "must lie below monitor_high_v");
    return p;
}

void require_control_entries(const Parameters& p)
{
    for (const auto& [name, value] : {std::pair<const char*, double>{"preset_r_ohm", p.preset_r_ohm},
                                      std::pair<const char*, double>{"preset_v", p.preset_v}})
        if (std::isnan(value))
            throw InputError(p.path + ": " + name + " is missing, and the control's vctrl preset needs it");
}

int PumpTable::at(int ratio, int band) const
{
    return code.at(static_cast<std::size_t>(ratio - ratio_min)).at(static_cast<std::size_t>(band));
}

PumpTable read_pump_table(const std::string& path)
{
    Entries entries(read_entries(path), path);
    PumpTable table{};
    for (int ratio = ratio_min; ratio <= ratio_max; ++ratio)
        for (int band = 0; band < band_count; ++band) {
            const std::string name = "code_n" + std::to_string(ratio) + "_b" + std::to_string(band);
            const double value = entries.number(name);
            require(value == std::floor(value), path, name, "is not a whole number");
            require(value >= 0 && value < code_count, path, name, "lies outside 0 to 31");
            table.code[ratio - ratio_min][band] = static_cast<int>(value);
        }
    entries.refuse_unused();
    return table;
}
