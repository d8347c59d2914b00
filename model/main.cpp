#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "control_runs.hpp"
#include "loop.hpp"
#include "parameters.hpp"
#include "tuning.hpp"

namespace {

constexpr double default_edge_tolerance_s = 1e-16;
constexpr long default_warmup_cycles = 2048;

// figures are printed only once every one of them is known
std::vector<std::string> figures_out;

void print(const std::string& name, double value)
{
    char line[128];
    std::snprintf(line, sizeof line, "%s = %.6g", name.c_str(), value);
    figures_out.push_back(line);
}

void print(const std::string& name, int value)
{
    figures_out.push_back(name + " = " + std::to_string(value));
}

void flush_figures()
{
    for (const auto& line : figures_out)
        std::printf("%s\n", line.c_str());
    figures_out.clear();
}

int sweep(const Parameters& p, const PumpTable& table)
{
    std::vector<LoopFigures> figures;
    for (int ratio = ratio_min; ratio <= ratio_max; ++ratio) {
        const std::string prefix = "ratio" + std::to_string(ratio) + "_";
        const double target = ratio * p.reference_hz;

        // band search and lock point
        const int band = search_band(p, target);
        const Quadratic tuning = band_tuning(p, band, target);
        double vctrl;
        try {
            vctrl = tuning.solve(target, tuning.v0);
        } catch (const InputError& error) {
            throw InputError(prefix + "vctrl_v: band " + std::to_string(band) + ": " + error.what());
        }
        if (vctrl < vctrl_low_v || vctrl > vctrl_high_v)
            throw InputError(prefix + "vctrl_v: band " + std::to_string(band) + " locks at " + std::to_string(vctrl) +
                             " V, outside 0.25 to 0.45 V");
        const double kvco = tuning.gain(vctrl);

        // pump at the table's code
        const int code = table.at(ratio, band);
        const std::string suffix = "_a_c" + std::to_string(code);
        if (!(p.pump_up(code) > 0))
            throw InputError("pump_up" + suffix + " is not positive at a code in use (" + prefix + "code)");
        if (!(p.pump_dn(code) > 0))
            throw InputError("pump_dn" + suffix + " is not positive at a code in use (" + prefix + "code)");
        const double icp = (p.pump_up(code) + p.pump_dn(code)) / 2;

        const LinearLoop loop{icp, kvco, ratio, p.filter_r_ohm, p.filter_cz_f, p.filter_cp_f, 1 / (2 * p.reference_hz)};
        LoopFigures figure;
        try {
            figure = analyse(loop);
        } catch (const std::exception& error) {
            throw std::runtime_error(prefix + "bw_mhz: " + error.what());
        }
        figures.push_back(figure);

        print(prefix + "band", band);
        print(prefix + "vctrl_v", vctrl);
        print(prefix + "kvco_ghz_per_v", kvco / 1e9);
        print(prefix + "code", code);
        print(prefix + "icp_ua", icp * 1e6);
        print(prefix + "crossover_mhz", figure.crossover_hz / 1e6);
        print(prefix + "bw_mhz", figure.bandwidth_hz / 1e6);
        print(prefix + "pm_deg", figure.phase_margin_deg);
    }

    const Worst worst = worst_over(figures);
    print("bw_min_mhz", worst.bandwidth_min_hz / 1e6);
    print("bw_max_mhz", worst.bandwidth_max_hz / 1e6);
    print("pm_min_deg", worst.phase_margin_min_deg);
    flush_figures();
    return 0;
}

int step(const Parameters& p, const std::map<std::string, std::string>& options)
{
    const auto option = [&options](const std::string& name) -> std::string {
        const auto found = options.find(name);
        if (found == options.end())
            throw InputError(name + " is missing");
        return found->second;
    };
    const auto whole = [&option](const std::string& name) -> long {
        const double value = parse_number(name, option(name));
        if (value != static_cast<double>(static_cast<long>(value)))
            throw InputError(name + " is not a whole number ('" + option(name) + "')");
        return static_cast<long>(value);
    };

    StepSettings settings{};
    settings.ratio = static_cast<int>(whole("--ratio"));
    settings.band = static_cast<int>(whole("--band"));
    settings.code = static_cast<int>(whole("--code"));
    settings.vctrl_guess = parse_number("--vctrl", option("--vctrl"));
    settings.phase_step_s = parse_number("--phase-step", option("--phase-step"));
    settings.cycles_before = whole("--before");
    settings.warmup_cycles = options.count("--warmup") ? whole("--warmup") : default_warmup_cycles;
    settings.settle_s = parse_number("--settle", option("--settle"));
    settings.edge_tolerance_s = options.count("--edge-tolerance")
                                    ? parse_number("--edge-tolerance", option("--edge-tolerance"))
                                    : default_edge_tolerance_s;
    if (!(settings.edge_tolerance_s > 0))
        throw InputError("--edge-tolerance must be positive");
    const std::string out = option("--out");

    const StepResult result = run_step(p, settings);

    FILE* file = std::fopen(out.c_str(), "w");
    if (!file)
        throw InputError("--out " + out + " cannot be written");
    std::fprintf(file, "edge_s,error_s\n");
    for (const auto& error : result.errors)
        std::fprintf(file, "%.12e,%.9e\n", error.edge, error.error);
    if (std::fclose(file) != 0)
        throw InputError("--out " + out + " cannot be written");

    print("vctrl_v", result.vctrl);
    print("lock_err_ps", result.lock_error * 1e12);
    print("settled_err_ps", result.settled_error * 1e12);
    print("before_step_err_ps", result.before_step_error * 1e12);
    print("step_peak_ps", result.step_peak * 1e12);
    flush_figures();
    return 0;
}

constexpr double standby_s = 100e-6;

std::vector<int> ratios_of(const std::map<std::string, std::string>& options)
{
    if (!options.count("--ratio"))
        return {8, 12, 16};
    const double value = parse_number("--ratio", options.at("--ratio"));
    if (value != std::floor(value) || value < ratio_min || value > ratio_max)
        throw InputError("--ratio " + options.at("--ratio") + " is not a whole number from 8 to 16");
    return {static_cast<int>(value)};
}

double tolerance_of(const std::map<std::string, std::string>& options)
{
    const double tolerance = options.count("--edge-tolerance")
                                 ? parse_number("--edge-tolerance", options.at("--edge-tolerance"))
                                 : default_edge_tolerance_s;
    if (!(tolerance > 0))
        throw InputError("--edge-tolerance must be positive");
    return tolerance;
}

// A ratio that does not lock within the run prints the run's length as its time, a lower bound, and
// cold_locked_nN = 0.
int cold(const Parameters& p, const std::map<std::string, std::string>& options)
{
    require_control_entries(p);
    double worst = 0;
    for (int ratio : ratios_of(options)) {
        const std::string suffix = "_n" + std::to_string(ratio);
        const std::string trace = options.count("--trace") ? options.at("--trace") + suffix + ".csv" : "";
        const ColdResult result = run_cold(p, ratio, tolerance_of(options), trace);
        const double time = result.locked ? result.lock_time_s : lock_timeout_s;
        print("cold_lock" + suffix + "_ns", time * 1e9);
        print("cold_locked" + suffix, result.locked ? 1 : 0);
        print("cold_band" + suffix, result.band);
        worst = std::max(worst, time);
    }
    print("cold_lock_ns", worst * 1e9);
    flush_figures();
    return 0;
}

int relock(const Parameters& p, const std::map<std::string, std::string>& options)
{
    require_control_entries(p);
    double worst = 0;
    for (int ratio : ratios_of(options)) {
        const std::string suffix = "_n" + std::to_string(ratio);
        const std::string trace = options.count("--trace") ? options.at("--trace") + suffix + ".csv" : "";
        const RelockResult result = run_relock(p, ratio, standby_s, tolerance_of(options), trace);
        if (!result.cold.locked)
            throw std::runtime_error("relock at ratio " + std::to_string(ratio) + ": no cold lock to start from");
        const double time = result.relocked ? result.relock_time_s : lock_timeout_s;
        print("relock" + suffix + "_ns", time * 1e9);
        print("relocked" + suffix, result.relocked ? 1 : 0);
        worst = std::max(worst, time);
    }
    print("relock_ns", worst * 1e9);
    flush_figures();
    return 0;
}

// case_NAME = 0 for a case that passed and 1 for one that failed, whose reason goes to stderr
int logic(const Parameters& p, const PumpTable& table, const std::map<std::string, std::string>& options)
{
    require_control_entries(p);
    int failures = 0;
    for (const auto& result : run_logic_cases(p, table, tolerance_of(options))) {
        print("case_" + result.name, result.passed ? 0 : 1);
        if (!result.passed) {
            ++failures;
            std::fprintf(stderr, "konringlock-model: case %s failed: %s\n", result.name.c_str(), result.reason.c_str());
        }
    }
    print("failures", failures);
    flush_figures();
    return 0;
}

int usage()
{
    std::cerr << "usage: konringlock-model sweep PARAMS TABLE\n"
                 "       konringlock-model step PARAMS TABLE --ratio N --band B --code C --vctrl V\n"
                 "           --phase-step S --before K --settle T --out FILE.csv [--warmup W] [--edge-tolerance E]\n"
                 "       konringlock-model cold PARAMS TABLE [--ratio N] [--edge-tolerance E] [--trace PREFIX]\n"
                 "       konringlock-model relock PARAMS TABLE [--ratio N] [--edge-tolerance E] [--trace PREFIX]\n"
                 "       konringlock-model logic PARAMS TABLE [--edge-tolerance E]\n";
    return 2;
}

}

int main(int argc, char** argv)
{
    if (argc < 4)
        return usage();
    const std::string mode = argv[1];
    try {
        const Parameters parameters = read_parameters(argv[2]);
        const PumpTable table = read_pump_table(argv[3]);

        if (mode == "sweep" && argc == 4)
            return sweep(parameters, table);

        if (mode != "step" && mode != "cold" && mode != "relock" && mode != "logic")
            return usage();
        std::map<std::string, std::string> options;
        for (int k = 4; k < argc; k += 2) {
            const std::string name = argv[k];
            if (name.rfind("--", 0) != 0 || k + 1 >= argc)
                throw InputError("option " + name + " needs a value");
            if (!options.emplace(name, argv[k + 1]).second)
                throw InputError("option " + name + " is given twice");
        }
        const std::vector<std::string> known =
            mode == "step" ? std::vector<std::string>{"--ratio", "--band", "--code", "--vctrl", "--phase-step", "--before",
                                                      "--settle", "--out", "--warmup", "--edge-tolerance"}
            : mode == "logic" ? std::vector<std::string>{"--edge-tolerance"}
                              : std::vector<std::string>{"--ratio", "--edge-tolerance", "--trace"};
        for (const auto& [name, value] : options)
            if (std::find(known.begin(), known.end(), name) == known.end())
                throw InputError("option " + name + " is not known");
        if (mode == "step")
            return step(parameters, options);
        if (mode == "cold")
            return cold(parameters, options);
        if (mode == "relock")
            return relock(parameters, options);
        return logic(parameters, table, options);
    } catch (const std::exception& error) {
        std::cerr << "konringlock-model: " << error.what() << "\n";
        return 1;
    }
}
