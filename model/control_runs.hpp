#pragma once

#include <cstdio>
#include <string>
#include <vector>

#include "loop.hpp"
#include "parameters.hpp"
#include "verilated_control.hpp"

// the loop from power-up with the Verilated control, and what the control did on each reference edge
class ControlRun {
public:
    ControlRun(const Parameters& p, double edge_tolerance_s);
    ControlRun(const ControlRun&) = delete;
    ControlRun& operator=(const ControlRun&) = delete;
    ~ControlRun();

    // reset held for a few cycles, then the ratio written when it is not the reset value, then start
    void power_up(int ratio, bool start = true);
    void run_for(double time);
    // runs reference cycle by cycle until the condition holds or the time passes; true when it held
    template <typename Condition>
    bool run_until(Condition condition, double timeout);

    double period() const { return p_.reference_period(); }
    double time() const { return loop_.time(); }
    double start_time() const { return start_time_; }
    Loop& loop() { return loop_; }
    VerilatedControl& control() { return control_; }

    // events seen on the reference edges
    double first_lock_after(double time) const;
    bool locked_between(double from, double to) const;
    bool status_seen(int bits, double from) const;
    bool preset_seen(double from) const;
    int presets_started(double from) const;
    int state() const;
    int band_steps_with_pump(double from) const;

    // largest |feedback - reference| over the last reference edges, and the ring's frequency error
    double recent_phase_error(int edges) const;
    // one row a reference edge from now on
    void trace_to(const std::string& path);
    double frequency_error(int ratio) const;

private:
    struct Record {
        double time;
        ControlOutputs outputs;
        int status;
    };

    Parameters p_;
    Reference reference_;
    VerilatedControl control_;
    Loop loop_;
    double start_time_ = -1;
    std::vector<Record> records_;
    std::FILE* trace_ = nullptr;
};

template <typename Condition>
bool ControlRun::run_until(Condition condition, double timeout)
{
    const double stop = loop_.time() + timeout;
    while (loop_.time() < stop) {
        if (condition())
            return true;
        loop_.run_until(loop_.time() + period());
    }
    return condition();
}

// a cold lock or relock not reached this long after start or wake counts as none
constexpr double lock_timeout_s = 20e-6;

struct ColdResult {
    bool locked;
    double lock_time_s;
    int band;
};

struct RelockResult {
    ColdResult cold;
    bool relocked;
    double relock_time_s;
};

ColdResult run_cold(const Parameters& p, int ratio, double edge_tolerance_s, const std::string& trace = "");
RelockResult run_relock(const Parameters& p, int ratio, double standby_s, double edge_tolerance_s,
                        const std::string& trace = "");

struct CaseResult {
    std::string name;
    bool passed;
    std::string reason;
};

std::vector<CaseResult> run_logic_cases(const Parameters& p, const PumpTable& table, double edge_tolerance_s);
