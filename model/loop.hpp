#pragma once

#include <array>
#include <queue>
#include <utility>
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
#include "tuning.hpp"

enum class EventKind {
    reference_edge,
    reference_fall,
    feedback_edge,
    feedback_fall,
    pfd_reference,
    pfd_feedback,
    pfd_reset,
    dead_zone_end,
    decision,
    blanking_end
};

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
    // after power-up: filter discharged, vtail at 0, ring off, divider held; every band tuned over any vctrl
    void start_cold();
    void run_until(double stop);

    // disturbances for the control's cases
    // the pfd sees the feedback this much later than the control does (negative: the reference later),
    // interpolated between (time, offset) points
    void set_feedback_offset(const std::vector<std::pair<double, double>>& points) { offsets_ = points; }
    // the divider makes no feedback edge for its next counts
    void skip_feedback(long counts) { skipped_ += counts; }
    // the pump's charge no longer reaches the filter and the ring runs off by a steady share
    void open_loop(double frequency_error);
    // the divider's count at the release that comes with pump enable, in ring cycles
    void set_divider_preload(double cycles) { preload_ = cycles; }

    bool ring_on() const;
    double ring_frequency() const;
    const ControlOutputs& outputs() const { return outputs_; }
    const Reference& reference() const { return reference_; }
    double time() const { return now_; }
    const Filter& filter() const { return filter_; }
    const AmplitudePump& amplitude() const { return amplitude_; }
    const Pfd& pfd() const { return pfd_; }
    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }

private:
    void schedule(double time, EventKind kind, long value = 0);
    void handle(const Event& event);
    void pfd_edge(bool completes);
    void apply(const ControlOutputs& outputs);
    void select_tuning();
    ControlInputs inputs() const;
    double feedback_offset() const;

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
    bool powered_ = false;
    bool start_cleared_ = false;
    bool wide_tuning_ = false;
    int curves_ratio_ = 0;
    std::array<BandCurve, band_count> curves_{};
    std::vector<std::pair<double, double>> offsets_;
    long skipped_ = 0;
    bool open_ = false;
    double preload_ = 0;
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
