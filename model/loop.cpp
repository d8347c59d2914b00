#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "tuning.hpp"

// The pump pushes vctrl no further than its rails; the upper one is the supply at tt.
constexpr double pump_rail_high_v = 0.7;

Loop::Loop(const Parameters& p, Control& control, const Reference& reference, double edge_tolerance_s)
    : p_(p),
      control_(control),
      reference_(reference),
      tolerance_(edge_tolerance_s),
      filter_(p.filter_r_ohm, p.filter_cz_f, p.filter_cp_f),
      pfd_(p.pfd_reset_s, p.pfd_skew_window_s, p.pfd_dead_zone_s),
      pump_(p),
      oscillator_(Quadratic{vmid_v, 1, 0, 0}, p.kvtail_hz_per_v, p.vtail_v),
      divider_(p.divider_delay_s),
      amplitude_(p)
{
}

void Loop::schedule(double time, EventKind kind, long value)
{
    events_.push({time, order_++, kind, value});
}

void Loop::start_in_lock(double vctrl, const ControlOutputs& outputs)
{
    outputs_ = outputs;
    outputs_.band = -1;
    apply(outputs);

    filter_.set(vctrl, vctrl);
    amplitude_.settle(p_.vtail_v);
    powered_ = true;

    // the ring edge that ends the first count came one divider delay before the first feedback edge
    const double frequency = oscillator_.tuning().frequency(vctrl);
    divider_.release(frequency * divider_.delay());

    schedule(reference_.edge(0), EventKind::reference_edge, 0);
    schedule(reference_.edge(0), EventKind::feedback_edge);
}

void Loop::start_cold()
{
    wide_tuning_ = true;
    ControlOutputs off{};
    off.ratio = ratio_max;
    off.band = 0;
    off.pump_code = 0;
    off.oscillator_enable = off.divider_enable = off.bias_enable = false;
    outputs_ = off;
    outputs_.band = -1;
    apply(off);

    filter_.set(0, 0);
    amplitude_.rest(0);
    divider_.hold();
    schedule(reference_.edge(0), EventKind::reference_edge, 0);
}

void Loop::open_loop(double frequency_error)
{
    open_ = true;
    oscillator_.set_error(frequency_error);
}

// The ring is silent while the armed start still pumps vtail up to the band.
bool Loop::ring_on() const
{
    return powered_ && !(amplitude_.mode() == AmplitudeMode::start && amplitude_.level() == Zone::below);
}

double Loop::ring_frequency() const
{
    if (!ring_on())
        return 0;
    return oscillator_.frequency(filter_.path(0), amplitude_.path(), 0);
}

ControlInputs Loop::inputs() const
{
    return {now_, pump_.enabled() && pfd_.skew(), filter_.vctrl() > p_.monitor_high_v,
            filter_.vctrl() < p_.monitor_low_v, static_cast<long>(feedback_edges_.size())};
}

double Loop::feedback_offset() const
{
    if (offsets_.empty() || now_ <= offsets_.front().first)
        return offsets_.empty() ? 0 : offsets_.front().second;
    for (std::size_t k = 1; k < offsets_.size(); ++k)
        if (now_ <= offsets_[k].first) {
            const auto& [t0, v0] = offsets_[k - 1];
            const auto& [t1, v1] = offsets_[k];
            return v0 + (v1 - v0) * (now_ - t0) / (t1 - t0);
        }
    return offsets_.back().second;
}

void Loop::select_tuning()
{
    if (!wide_tuning_) {
        oscillator_.set_tuning(band_tuning(p_, outputs_.band, outputs_.ratio * p_.reference_hz));
        return;
    }
    if (curves_ratio_ != outputs_.ratio) {
        for (int band = 0; band < band_count; ++band)
            curves_[band] = band_curve(p_, band, outputs_.ratio * p_.reference_hz);
        curves_ratio_ = outputs_.ratio;
    }
    oscillator_.set_tuning(curves_[outputs_.band].piece(filter_.vctrl()));
}

void Loop::apply(const ControlOutputs& outputs)
{
    if (outputs.band < 0 || outputs.band >= band_count)
        throw InputError("band " + std::to_string(outputs.band) + " lies outside 0 to 15");
    const ControlOutputs before = outputs_;
    divider_.set_ratio(outputs.ratio);
    pump_.set_code(outputs.pump_code);
    outputs_ = outputs;
    if (outputs.band != before.band || outputs.ratio != before.ratio)
        select_tuning();

    // ring power and the amplitude pump: held whenever the ring is off or hold is set
    const bool was_powered = before.bias_enable && before.oscillator_enable;
    const bool was_active = was_powered && !before.hold;
    powered_ = outputs.bias_enable && outputs.oscillator_enable;
    const bool active = powered_ && !outputs.hold;
    // The start latch is cleared while arm is low, so a start runs only after arm has been low. With
    // arm held high through standby the ring restarts from the held vtail.
    if (!outputs.amplitude_arm)
        start_cleared_ = true;
    if (was_active && !active)
        amplitude_.hold();
    if (active && outputs.amplitude_arm && start_cleared_) {
        amplitude_.arm();
        start_cleared_ = false;
    } else if (active && !was_active) {
        amplitude_.wake();
        schedule(now_ + p_.amp_blanking_s, EventKind::blanking_end);
    }

    // the divider counts from its release on this edge
    if (outputs.divider_enable && !before.divider_enable)
        divider_.release(outputs.pump_enable ? preload_ : 0);
    if (!outputs.divider_enable && before.divider_enable)
        divider_.hold();

    // hold opens the isolation switch, so the pump is off the filter too
    pump_.set_enabled(outputs.pump_enable && !outputs.hold);
    if (!pump_.enabled()) {
        pfd_.clear();
        pfd_.clear_skew();
    }
    if (outputs.vctrl_preset != before.vctrl_preset) {
        if (outputs.vctrl_preset)
            require_control_entries(p_);
        filter_.set_preset(outputs.vctrl_preset ? 1 / p_.preset_r_ohm : 0, p_.preset_v);
    }
}

void Loop::pfd_edge(bool completes)
{
    if (completes)
        schedule(now_ + pfd_.reset_delay(), EventKind::pfd_reset, pfd_.generation());
    else if (pfd_.dead_zone() > 0 && (pfd_.up() != pfd_.down()))
        schedule(now_ + pfd_.dead_zone(), EventKind::dead_zone_end, pfd_.generation());
}

void Loop::handle(const Event& event)
{
    switch (event.kind) {
    case EventKind::reference_edge: {
        reference_edges_.push_back(now_);
        const double offset = feedback_offset();
        if (pump_.enabled()) {
            if (offset < 0)
                schedule(now_ - offset, EventKind::pfd_reference);
            else
                pfd_edge(pfd_.reference_edge(now_));
        }
        schedule(reference_.edge(event.value + 1), EventKind::reference_edge, event.value + 1);
        schedule(reference_.fall(event.value), EventKind::reference_fall, event.value);
        apply(control_.reference_edge(inputs()));
        break;
    }

    case EventKind::reference_fall:
        apply(control_.reference_fall(inputs()));
        break;

    case EventKind::feedback_edge: {
        feedback_edges_.push_back(now_);
        const double offset = feedback_offset();
        if (pump_.enabled()) {
            if (offset > 0)
                schedule(now_ + offset, EventKind::pfd_feedback);
            else
                pfd_edge(pfd_.feedback_edge(now_));
        }
        apply(control_.feedback_edge(inputs()));
        break;
    }

    case EventKind::feedback_fall:
        apply(control_.feedback_fall(inputs()));
        break;

    case EventKind::pfd_reference:
        if (pump_.enabled())
            pfd_edge(pfd_.reference_edge(now_));
        break;

    case EventKind::pfd_feedback:
        if (pump_.enabled())
            pfd_edge(pfd_.feedback_edge(now_));
        break;

    case EventKind::pfd_reset:
        if (pfd_.pending_reset() && pfd_.generation() == event.value) {
            if (!open_)
                filter_.inject(pump_.reset_charge(pfd_));
            pfd_.reset();
        }
        break;

    // the lead's charge up to now reaches the filter at once
    case EventKind::dead_zone_end:
        if (pump_.enabled() && pfd_.dead_zone_ends(static_cast<int>(event.value)) && !open_)
            filter_.inject((pfd_.leading() == Side::up ? pump_.up_a() : -pump_.down_a()) * pfd_.dead_zone());
        break;

    case EventKind::decision:
        amplitude_.decide(static_cast<Zone>(event.value));
        break;

    case EventKind::blanking_end:
        amplitude_.end_blanking();
        break;
    }
}

void Loop::run_until(double stop)
{
    enum class Next { event, ring_edge, band_edge };

    while (true) {
        if (wide_tuning_)
            oscillator_.set_tuning(curves_[outputs_.band].piece(filter_.vctrl()));
        const double horizon = std::min(stop, events_.empty() ? stop : events_.top().time);
        const double span = std::max(0.0, horizon - now_);
        double current = open_ ? (pump_.enabled() ? 0 : p_.pump_leak_a) : pump_.current(pfd_);
        if ((filter_.vctrl() >= pump_rail_high_v && current > 0) || (filter_.vctrl() <= 0 && current < 0))
            current = 0;
        const ControlPath control = filter_.path(current);
        const TailPath tail = amplitude_.path();
        const bool ring = ring_on();

        // earliest of the next event, the ring edge that ends a count and vtail crossing a band edge
        double step = span;
        Next next = Next::event;
        if (ring && divider_.running()) {
            const double edge = oscillator_.time_to(divider_.cycles_left(), control, tail, span, tolerance_);
            if (edge >= 0 && edge <= step) {
                step = edge;
                next = Next::ring_edge;
            }
        }
        const double crossing = amplitude_.time_to_crossing(span);
        if (crossing >= 0 && crossing < step) {
            step = crossing;
            next = Next::band_edge;
        }

        // closed-form advance
        if (ring)
            divider_.count(oscillator_.cycles(control, tail, step));
        const double frequency = ring ? oscillator_.frequency(control, tail, step) : 0;
        filter_.advance(current, step);
        amplitude_.advance(step);
        now_ += step;

        if (next == Next::ring_edge) {
            divider_.restart();
            if (skipped_ > 0) {
                --skipped_;
                continue;
            }
            schedule(now_ + divider_.delay(), EventKind::feedback_edge);
            // the divider's output falls about half its period after it rises
            schedule(now_ + divider_.delay() + 0.5 * divider_.ratio() / frequency, EventKind::feedback_fall);
            continue;
        }
        if (next == Next::band_edge) {
            schedule(now_ + p_.amp_loop_delay_s, EventKind::decision, static_cast<long>(amplitude_.cross()));
            continue;
        }
        if (events_.empty() || events_.top().time > stop)
            break;

        const Event event = events_.top();
        events_.pop();
        now_ = event.time;
        handle(event);
    }
    now_ = stop;
}

StepResult run_step(const Parameters& p, const StepSettings& settings)
{
    if (settings.ratio < ratio_min || settings.ratio > ratio_max)
        throw InputError("--ratio " + std::to_string(settings.ratio) + " lies outside 8 to 16");
    if (settings.band < 0 || settings.band >= band_count)
        throw InputError("--band " + std::to_string(settings.band) + " lies outside 0 to 15");
    if (settings.code < 0 || settings.code >= code_count)
        throw InputError("--code " + std::to_string(settings.code) + " lies outside 0 to 31");
    if (settings.cycles_before < 1)
        throw InputError("--before must be at least 1 reference cycle");
    if (settings.warmup_cycles < 0)
        throw InputError("--warmup must not be negative");
    if (!(settings.settle_s > 0))
        throw InputError("--settle must be positive");

    // lock point
    const double target = settings.ratio * p.reference_hz;
    const Quadratic tuning = band_tuning(p, settings.band, target);
    const std::string name = "ratio" + std::to_string(settings.ratio) + "_vctrl_v";
    double vctrl;
    try {
        vctrl = tuning.solve(target, settings.vctrl_guess);
    } catch (const InputError& error) {
        throw InputError(name + ": band " + std::to_string(settings.band) + ": " + error.what());
    }
    if (vctrl < vctrl_low_v || vctrl > vctrl_high_v)
        throw InputError(name + ": band " + std::to_string(settings.band) + " locks at " + std::to_string(vctrl) +
                         " V, outside 0.25 to 0.45 V");

    const ControlOutputs outputs{settings.ratio, settings.band, settings.code, true, false, false, false};
    FixedControl control(outputs);
    const double period = 1 / p.reference_hz;
    const Reference reference(period, settings.warmup_cycles + settings.cycles_before, settings.phase_step_s);
    Loop loop(p, control, reference, settings.edge_tolerance_s);
    loop.start_in_lock(vctrl, outputs);

    // The warm-up cycles let the fixed charge, leakage and droop settle before the recorded cycles, and
    // are left out of the table and the figures.
    const double first = settings.warmup_cycles * period - period / 4;
    const double step_time = reference.step_time();
    const double stop = step_time + settings.settle_s;
    loop.run_until(stop + period / 2);

    std::vector<double> edges;
    for (double edge : loop.reference_edges())
        if (edge >= first && edge <= stop)
            edges.push_back(edge);
    std::vector<EdgeError> errors = edge_errors(edges, loop.feedback_edges());

    StepResult result{};
    result.vctrl = vctrl;
    result.lock_error = lock_error(errors, period, 16);
    result.settled_error = settled_error(errors, period, 16);
    result.step_peak = peak_error_after(errors, step_time + std::min(0.0, settings.phase_step_s));

    std::vector<EdgeError> before;
    for (const auto& error : errors)
        if (error.edge < step_time + std::min(0.0, settings.phase_step_s))
            before.push_back(error);
    result.before_step_error = settled_error(before, period, static_cast<int>(std::min<std::size_t>(16, before.size())));

    for (auto& error : errors)
        error.edge -= step_time;
    result.errors = std::move(errors);
    return result;
}
