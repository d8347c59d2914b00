#include "control_runs.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

#include "tuning.hpp"

namespace {

constexpr long reset_cycles = 4;
constexpr double settle_after_lock_s = 1e-6;

int state_of(int status)
{
    return status >> 5 & 7;
}

}

ControlRun::ControlRun(const Parameters& p, double edge_tolerance_s)
    : p_(p),
      reference_(p.reference_period(), std::numeric_limits<long>::max(), 0),
      loop_(p_, control_, reference_, edge_tolerance_s)
{
    require_control_entries(p_);
    control_.on_reference = [this](double time, const ControlOutputs& outputs, int status) {
        records_.push_back({time, outputs, status});
        if (trace_)
            std::fprintf(trace_, "%.6e,%.6f,%.6f,%.6f,%.6e,%d,%d,%d,%d,%d,%d,%d,%d\n", time, loop_.filter().vctrl(),
                         loop_.filter().vzero(), loop_.amplitude().vtail(), loop_.ring_frequency(), outputs.band,
                         outputs.pump_code, status, outputs.oscillator_enable, outputs.divider_enable,
                         outputs.pump_enable, outputs.vctrl_preset, outputs.hold);
    };
}

ControlRun::~ControlRun()
{
    if (trace_)
        std::fclose(trace_);
}

void ControlRun::trace_to(const std::string& path)
{
    trace_ = std::fopen(path.c_str(), "w");
    if (!trace_)
        throw InputError("--trace " + path + " cannot be written");
    std::fprintf(trace_, "time_s,vctrl_v,vzero_v,vtail_v,ring_hz,band,icp,status,osc_en,div_en,pump_en,preset,hold\n");
}

void ControlRun::power_up(int ratio, bool start)
{
    loop_.start_cold();
    control_.set_reset(true);
    loop_.run_until(reset_cycles * period() - period() / 4);
    control_.set_reset(false);
    loop_.run_until(loop_.time() + 2 * period());
    if (ratio != ratio_max)
        control_.write(registers::ratio, ratio);
    if (start)
        control_.write(registers::control, registers::start);
    run_until([this] { return !control_.writing(); }, 16 * period());
    start_time_ = control_.last_write_time();
}

void ControlRun::run_for(double time)
{
    loop_.run_until(loop_.time() + time);
}

double ControlRun::first_lock_after(double time) const
{
    for (const auto& record : records_)
        if (record.time >= time && record.status & registers::locked)
            return record.time;
    return -1;
}

bool ControlRun::locked_between(double from, double to) const
{
    bool any = false;
    for (const auto& record : records_)
        if (record.time >= from && record.time <= to) {
            any = true;
            if (!(record.status & registers::locked))
                return false;
        }
    return any;
}

bool ControlRun::status_seen(int bits, double from) const
{
    for (const auto& record : records_)
        if (record.time >= from && (record.status & bits))
            return true;
    return false;
}

bool ControlRun::preset_seen(double from) const
{
    for (const auto& record : records_)
        if (record.time >= from && record.outputs.vctrl_preset)
            return true;
    return false;
}

int ControlRun::presets_started(double from) const
{
    int count = 0;
    for (std::size_t k = 1; k < records_.size(); ++k)
        count += records_[k].time >= from && records_[k].outputs.vctrl_preset && !records_[k - 1].outputs.vctrl_preset;
    return count;
}

int ControlRun::band_steps_with_pump(double from) const
{
    int steps = 0;
    for (std::size_t k = 1; k < records_.size(); ++k)
        if (records_[k].time >= from && records_[k - 1].outputs.pump_enable && records_[k].outputs.pump_enable &&
            records_[k].outputs.band != records_[k - 1].outputs.band)
            ++steps;
    return steps;
}

int ControlRun::state() const
{
    return records_.empty() ? 0 : state_of(records_.back().status);
}

double ControlRun::recent_phase_error(int edges) const
{
    const auto& reference = loop_.reference_edges();
    const auto& feedback = loop_.feedback_edges();
    if (feedback.empty() || reference.size() < static_cast<std::size_t>(edges))
        return std::numeric_limits<double>::infinity();
    const std::vector<double> last(reference.end() - edges, reference.end());
    double largest = 0;
    for (const auto& error : edge_errors(last, feedback))
        largest = std::max(largest, std::abs(error.error));
    return largest;
}

double ControlRun::frequency_error(int ratio) const
{
    return loop_.ring_frequency() / (ratio * p_.reference_hz) - 1;
}

ColdResult run_cold(const Parameters& p, int ratio, double edge_tolerance_s, const std::string& trace)
{
    ControlRun run(p, edge_tolerance_s);
    if (!trace.empty())
        run.trace_to(trace);
    run.power_up(ratio);
    const bool locked = run.run_until([&run] { return run.control().locked(); }, lock_timeout_s);
    const double lock = run.first_lock_after(run.start_time());
    return {locked && lock >= 0, locked ? lock - run.start_time() : -1, run.control().outputs().band};
}

RelockResult run_relock(const Parameters& p, int ratio, double standby_s, double edge_tolerance_s,
                        const std::string& trace)
{
    ControlRun run(p, edge_tolerance_s);
    if (!trace.empty())
        run.trace_to(trace);
    run.power_up(ratio);
    RelockResult result{};
    const bool locked = run.run_until([&run] { return run.control().locked(); }, lock_timeout_s);
    result.cold = {locked, locked ? run.first_lock_after(run.start_time()) - run.start_time() : -1,
                   run.control().outputs().band};
    if (!locked)
        return result;

    run.run_for(settle_after_lock_s);
    run.control().set_standby(true);
    const double sleep = run.time();
    run.run_for(standby_s);
    run.control().set_standby(false);
    const double wake = run.time();

    // locked must have fallen in standby, or the wake proves nothing
    const bool dropped = !run.locked_between(sleep + 4 * run.period(), wake);
    const bool relocked = run.run_until([&run] { return run.control().locked(); }, lock_timeout_s);
    const double relock = run.first_lock_after(wake);
    result.relocked = dropped && relocked && relock >= 0;
    result.relock_time_s = result.relocked ? relock - wake : -1;
    return result;
}
