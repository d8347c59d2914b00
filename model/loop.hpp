#pragma once

#include <queue>
#include <vector>

#include "amplitude_pump.hpp"
#include "control.hpp"
#include "divider.hpp"
#include "edges.hpp"
#include "filter.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"
#include "pfd.hpp"
#include "pump.hpp"

enum class EventKind { reference_edge, feedback_edge, pfd_reset, dead_zone_end, decision, blanking_end };

struct Event {
    double time;
    long order;
    EventKind kind;
    long value;
};

struct EventLater {
    bool operator()(const Event& a, const Event& b) const
    {
        return a.time > b.time || (a.time == b.time && a.order > b.order);
    }
};

class Loop {
public:
    Loop(const Parameters& p, Control& control, const Reference& reference, double edge_tolerance_s);

    // in lock: vctrl and Cz's node at vctrl, vtail settled, and the feedback edge on the first reference edge
    void start_in_lock(double vctrl, const ControlOutputs& outputs);
    void run_until(double stop);

    double time() const { return now_; }
    const Filter& filter() const { return filter_; }
    const AmplitudePump& amplitude() const { return amplitude_; }
    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }

private:
    void schedule(double time, EventKind kind, long value = 0);
    void handle(const Event& event);
    void pfd_edge(bool completes);
    void apply(const ControlOutputs& outputs);
    ControlInputs inputs() const;

    const Parameters& p_;
    Control& control_;
    Reference reference_;
    double tolerance_;

    Filter filter_;
    Pfd pfd_;
    Pump pump_;
    Oscillator oscillator_;
    Divider divider_;
    AmplitudePump amplitude_;

    double now_ = 0;
    long order_ = 0;
    std::priority_queue<Event, std::vector<Event>, EventLater> events_;
    ControlOutputs outputs_{};
    bool ring_running_ = false;
    std::vector<double> reference_edges_;
    std::vector<double> feedback_edges_;
};

struct StepSettings {
    int ratio;
    int band;
    int code;
    double vctrl_guess;
    double phase_step_s;
    long cycles_before;
    long warmup_cycles;
    double settle_s;
    double edge_tolerance_s;
};

struct StepResult {
    double vctrl;
    std::vector<EdgeError> errors;
    double lock_error;
    double settled_error;
    double before_step_error;
    double step_peak;
};

StepResult run_step(const Parameters& p, const StepSettings& settings);
