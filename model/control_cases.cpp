#include <cmath>
#include <functional>
#include <sstream>

#include "control_runs.hpp"
#include "tuning.hpp"

namespace {

constexpr double sequence_timeout_s = 10e-6;
constexpr double cannot_lock_timeout_s = 40e-6;
constexpr double settle_s = 1e-6;
constexpr double lock_frequency_error = 1e-3;
constexpr double lock_phase_error_s = 50e-12;
constexpr long loss_cycles = 300;

struct Check {
    bool passed = true;
    std::ostringstream reason;

    void require(bool condition, const std::string& what)
    {
        if (!condition && passed) {
            passed = false;
            reason << what;
        }
    }
};

bool wait_lock(ControlRun& run, double timeout = sequence_timeout_s)
{
    return run.run_until([&run] { return run.control().locked(); }, timeout);
}

// locked in fact: the ring on its target and the edges together, a settling time after the detector said so
void require_lock(ControlRun& run, Check& check, int ratio, const std::string& when)
{
    check.require(wait_lock(run), "no lock " + when);
    if (!check.passed)
        return;
    run.run_for(settle_s);
    std::ostringstream text;
    text << "after lock " << when << " the ring is " << run.frequency_error(ratio) * 100 << "% off and the edges "
         << run.recent_phase_error(16) * 1e12 << " ps apart";
    check.require(std::abs(run.frequency_error(ratio)) < lock_frequency_error &&
                      run.recent_phase_error(16) < lock_phase_error_s,
                  text.str());
    check.require(!run.status_seen(registers::cal_fail, run.start_time()), "cal_fail set " + when);
}

Check cold(const Parameters& p, const PumpTable& table, int ratio, double tolerance)
{
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio);
    require_lock(run, check, ratio, "from reset");
    if (check.passed) {
        const ControlOutputs& outputs = run.control().outputs();
        check.require(outputs.pump_code == table.at(ratio, outputs.band), "pump code " +
                                                                              std::to_string(outputs.pump_code) +
                                                                              " is not the table's");
        check.require(run.control().status() & registers::cal_done, "cal_done clear in lock");
    }
    return check;
}

// the target a share of the band step above band's vmid frequency, reached by moving the reference
Check between_bands(const Parameters& base, int band, double share, int ratio, double tolerance)
{
    Parameters p = base;
    const double low = vmid_frequency(p, band);
    const double high = vmid_frequency(p, band + 1);
    p.reference_hz = (low + share * (high - low)) / ratio;
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio);
    require_lock(run, check, ratio, "from reset");
    return check;
}

Check cannot_lock(const Parameters& base, double tolerance)
{
    Parameters p = base;
    p.reference_hz = 1.3 * vmid_frequency(p, band_count - 1) / ratio_max;
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio_max);
    const bool failed = run.run_until([&run] { return run.control().status() & registers::cal_fail; },
                                      cannot_lock_timeout_s);
    check.require(failed, "cal_fail not set");
    check.require(!run.status_seen(registers::locked, run.start_time()), "locked set on a band that cannot lock");
    if (failed) {
        const int band = run.control().outputs().band;
        run.run_for(settle_s);
        check.require(!run.control().outputs().pump_enable && run.control().outputs().band == band &&
                          !run.control().locked(),
                      "the sequencer did not stop after cal_fail");
    }
    return check;
}

Check locked_then(const Parameters& p, int ratio, double tolerance, const std::function<void(ControlRun&, Check&)>& body)
{
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio);
    require_lock(run, check, ratio, "from reset");
    if (check.passed)
        body(run, check);
    return check;
}

// the pfd's inputs moved against the control's, so the feedback that the control counts crosses the
// reference edge while the loop stays in lock
Check feedback_sweep(const Parameters& p, double tolerance)
{
    return locked_then(p, ratio_max, tolerance, [](ControlRun& run, Check& check) {
        // raised-cosine legs, so the loop follows without a step in frequency: 0 to -swing in 6 us, then
        // to +swing in 12 us
        const double from = run.time();
        const double swing = 0.45 * run.period();
        std::vector<std::pair<double, double>> points;
        constexpr int steps = 60;
        for (int k = 0; k <= steps; ++k)
            points.push_back({from + 6e-6 * k / steps, -swing * (1 - std::cos(M_PI * k / steps)) / 2});
        for (int k = 1; k <= 2 * steps; ++k)
            points.push_back({from + 6e-6 + 12e-6 * k / (2 * steps), -swing * std::cos(M_PI * k / (2 * steps))});
        run.loop().set_feedback_offset(points);
        run.run_for(18.5e-6);
        check.require(run.locked_between(from, run.time()), "locked fell while the feedback crossed the edge");
        check.require(!run.status_seen(registers::lol, from), "lol set while the feedback crossed the edge");
    });
}

bool wait_loss(ControlRun& run)
{
    return run.run_until([&run] { return (run.control().status() & registers::lol) || !run.control().locked(); },
                         loss_cycles * run.period());
}

Check two_count_slip(const Parameters& p, double tolerance)
{
    return locked_then(p, ratio_max, tolerance, [](ControlRun& run, Check& check) {
        const double from = run.time();
        run.loop().skip_feedback(2);
        check.require(wait_loss(run) && run.status_seen(registers::lol, from), "no lol after a two-count slip");
        check.require(wait_lock(run), "no relock after lol");
        check.require(run.preset_seen(from), "the rerun after lol did not preset vctrl");
    });
}

Check frequency_error(const Parameters& p, double tolerance)
{
    return locked_then(p, ratio_max, tolerance, [](ControlRun& run, Check& check) {
        const double from = run.time();
        run.loop().open_loop(0.005);
        check.require(wait_loss(run) && run.status_seen(registers::lol, from), "no lol with a 0.5% frequency error");
    });
}

Check ratio_write(const Parameters& p, double tolerance)
{
    return locked_then(p, ratio_min, tolerance, [](ControlRun& run, Check& check) {
        const double from = run.time();
        run.control().write(registers::ratio, ratio_max);
        run.run_for(8 * run.period());
        check.require(!run.control().locked(), "locked held after a ratio write");
        check.require(run.preset_seen(from), "the rerun after a ratio write did not preset vctrl");
        require_lock(run, check, ratio_max, "after the ratio write");
    });
}

// standby or reset once the search has run for 100 cycles
Check interrupted_search(const Parameters& p, bool reset, double tolerance)
{
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio_max);
    constexpr int search = 3;
    check.require(run.run_until([&run] { return run.state() == search; }, sequence_timeout_s), "no search");
    if (!check.passed)
        return check;
    run.run_for(100 * run.period());
    const double from = run.time();
    if (reset) {
        run.control().set_reset(true);
        run.run_for(4 * run.period());
        const ControlOutputs& held = run.control().outputs();
        check.require(!held.bias_enable && !held.oscillator_enable && !held.amplitude_arm && !held.divider_enable &&
                          !held.pump_enable && !held.vctrl_preset && !held.hold && held.ratio == ratio_max &&
                          !run.control().locked(),
                      "outputs not at their reset values in reset");
        run.control().set_reset(false);
        run.run_for(2 * run.period());
        run.control().write(registers::control, registers::start);
    } else {
        run.control().set_standby(true);
        run.run_for(1e-6);
        run.control().set_standby(false);
    }
    run.run_for(4 * run.period());
    require_lock(run, check, ratio_max, reset ? "after reset in the search" : "after standby in the search");
    check.require(run.preset_seen(from), "the rerun did not preset vctrl");
    return check;
}

Check starting_phase(const Parameters& p, double share, int expected_band, double tolerance)
{
    Check check;
    ControlRun run(p, tolerance);
    run.loop().set_divider_preload(share * ratio_max);
    run.power_up(ratio_max);
    require_lock(run, check, ratio_max, "from reset");
    if (check.passed) {
        const double vctrl = run.loop().filter().vctrl();
        const int band = run.control().outputs().band;
        check.require(std::abs(band - expected_band) <= 1 && vctrl > p.monitor_low_v && vctrl < p.monitor_high_v,
                      "locked in band " + std::to_string(band) + " at vctrl " + std::to_string(vctrl) +
                          " V, against band " + std::to_string(expected_band) + " of the plain run");
    }
    return check;
}

// The target on band B's vmid frequency at N = 12 and the preset's level lowered by a band step's
// vctrl, so the search ends a band high, where the lock point lies past the monitor's low threshold.
// The loop must step back and lock before the lock timer ends, without a second search.
Check lock_timer(const Parameters& base, double tolerance)
{
    constexpr int ratio = 12;
    Parameters p = base;
    const int band = search_band(p, ratio * p.reference_hz);
    const int next = std::min(band + 1, band_count - 1);
    p.reference_hz = vmid_frequency(p, band) / ratio;
    const double gain = band_curve(p, band, ratio * p.reference_hz).piece(vmid_v).gain(vmid_v);
    p.preset_v -= (vmid_frequency(p, next) - vmid_frequency(p, band)) / gain;
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio);
    require_lock(run, check, ratio, "after a band step");
    check.require(run.band_steps_with_pump(run.start_time()) >= 1, "no band step was needed");
    check.require(run.presets_started(run.start_time()) == 1, "a second search ran");
    return check;
}

Check refused_ratio(const Parameters& p, int value, double tolerance)
{
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio_max, false);
    run.control().write(registers::ratio, value);
    run.run_for(4 * run.period());
    check.require(run.control().read(registers::ratio) == ratio_max, "the ratio register took " + std::to_string(value));
    check.require(run.control().outputs().ratio == ratio_max, "the divider's ratio moved");
    check.require(run.control().status() & registers::bad_write, "bad_write clear");
    return check;
}

Check unused_address(const Parameters& p, double tolerance)
{
    Check check;
    ControlRun run(p, tolerance);
    run.power_up(ratio_max, false);
    int before[6];
    for (int address = 0; address < 6; ++address)
        before[address] = run.control().read(address);
    run.control().write(6, 0xa5);
    run.control().write(7, 0x5a);
    run.control().write(registers::status, 0xff);
    run.run_for(8 * run.period());
    check.require(run.control().read(6) == 0 && run.control().read(7) == 0, "an unused address reads other than 0");
    for (int address = 0; address < 6; ++address)
        check.require(run.control().read(address) == before[address],
                      "register " + std::to_string(address) + " moved on a write elsewhere");
    return check;
}

}

std::vector<CaseResult> run_logic_cases(const Parameters& p, const PumpTable& table, double tolerance)
{
    std::vector<CaseResult> results;
    const auto add = [&results](const std::string& name, const std::function<Check()>& body) {
        try {
            Check check = body();
            results.push_back({name, check.passed, check.reason.str()});
        } catch (const std::exception& error) {
            results.push_back({name, false, std::string("stopped: ") + error.what()});
        }
    };

    for (int ratio : {8, 12, 15, 16})
        add("cold_n" + std::to_string(ratio), [&] { return cold(p, table, ratio, tolerance); });

    for (int share : {50, 70, 90}) {
        add("top_n16_s" + std::to_string(share), [&] { return between_bands(p, band_count - 2, share / 100.0, 16, tolerance); });
        add("bottom_n8_s" + std::to_string(share), [&] { return between_bands(p, 0, share / 100.0, 8, tolerance); });
    }
    add("top_n15_s70", [&] { return between_bands(p, band_count - 2, 0.7, 15, tolerance); });
    add("cannot_lock", [&] { return cannot_lock(p, tolerance); });
    add("feedback_sweep", [&] { return feedback_sweep(p, tolerance); });
    add("two_count_slip", [&] { return two_count_slip(p, tolerance); });
    add("ratio_write", [&] { return ratio_write(p, tolerance); });
    add("standby_in_search", [&] { return interrupted_search(p, false, tolerance); });
    add("reset_in_search", [&] { return interrupted_search(p, true, tolerance); });
    add("frequency_error", [&] { return frequency_error(p, tolerance); });

    int expected = -1;
    try {
        const ColdResult reference = run_cold(p, ratio_max, tolerance);
        expected = reference.band;
    } catch (const std::exception&) {
    }
    for (int eighths : {-6, -4, -2, 0, 2, 4, 6})
        add("phase_" + std::string(eighths < 0 ? "m" : "p") + std::to_string(std::abs(eighths)) + "of8",
            [&] { return starting_phase(p, eighths / 8.0, expected, tolerance); });

    add("lock_timer", [&] { return lock_timer(p, tolerance); });
    add("ratio_write_7", [&] { return refused_ratio(p, 7, tolerance); });
    add("ratio_write_17", [&] { return refused_ratio(p, 17, tolerance); });
    add("unused_address", [&] { return unused_address(p, tolerance); });
    return results;
}
