#include <cmath>

#include "check.hpp"
#include "ideal_curve.hpp"
#include "loop.hpp"

namespace {

Parameters loop_parameters()
{
    Parameters p{};
    p.reference_hz = 312.5e6;
    p.filter_r_ohm = 8e3;
    p.filter_cz_f = 14e-12;
    p.filter_cp_f = 0.7e-12;
    for (int code = 0; code < code_count; ++code) {
        p.pump_up_a[code] = 4e-6 + 2e-6 * code;
        p.pump_dn_a[code] = 4e-6 + 2e-6 * code;
    }
    p.pump_charge_c = 0;
    set_ideal_curve(p, 3);
    p.pump_leak_a = -20e-12;
    p.pfd_reset_s = 90e-12;
    p.pfd_skew_window_s = 30e-12;
    p.divider_delay_s = 120e-12;
    for (double vctrl : {0.30, 0.35, 0.40})
        p.tuning[12].push_back({vctrl, 5e9 + 6.5e9 * (vctrl - 0.35) - 3e9 * (vctrl - 0.35) * (vctrl - 0.35)});
    p.vtail_v = 0.45;
    p.kvtail_hz_per_v = 1.5e9;
    p.amp_band_low_v = -2e-3;
    p.amp_band_high_v = 2e-3;
    p.amp_trickle_up_v_per_s = 5e4;
    p.amp_trickle_down_v_per_s = 5e4;
    p.amp_hold_slew_v_per_s = 2.5e5;
    p.amp_start_slew_v_per_s = 2.5e6;
    p.amp_loop_delay_s = 2e-9;
    p.amp_blanking_s = 10e-9;
    p.vtail_droop_v_per_s = -3000;
    return p;
}

const ControlOutputs locked{16, 12, 3, true, false, false, false};

// standby from one reference edge to another, counting the calls
class StandbyControl : public Control {
public:
    StandbyControl(long sleep, long wake) : sleep_(sleep), wake_(wake) {}

    ControlOutputs reference_edge(const ControlInputs&) override
    {
        ++reference_calls;
        ControlOutputs outputs = locked;
        const bool asleep = reference_calls > sleep_ && reference_calls <= wake_;
        outputs.hold = asleep;
        outputs.oscillator_enable = !asleep;
        outputs.divider_enable = !asleep;
        outputs.pump_enable = !asleep;
        last_ = outputs;
        return outputs;
    }

    ControlOutputs reference_fall(const ControlInputs&) override { return last_; }
    ControlOutputs feedback_fall(const ControlInputs&) override { return last_; }

    ControlOutputs feedback_edge(const ControlInputs&) override
    {
        ++feedback_calls;
        return last_;
    }

    long reference_calls = 0;
    long feedback_calls = 0;

private:
    long sleep_;
    long wake_;
    ControlOutputs last_ = locked;
};

}

TEST(control_is_called_on_every_edge)
{
    const Parameters p = loop_parameters();
    StandbyControl control(1000000, 1000000);
    const Reference reference(3.2e-9, 1000000, 0);
    Loop loop(p, control, reference, 1e-16);
    loop.start_in_lock(0.35, locked);
    loop.run_until(100 * 3.2e-9 + 1e-9);
    CHECK(control.reference_calls == 101);
    CHECK(control.feedback_calls == static_cast<long>(loop.feedback_edges().size()));
    CHECK(loop.feedback_edges().size() == 101);
}

TEST(loop_holds_in_standby_and_relocks_after_wake)
{
    const Parameters p = loop_parameters();
    const double period = 3.2e-9;
    StandbyControl control(500, 531);
    const Reference reference(period, 1000000, 0);
    Loop loop(p, control, reference, 1e-16);
    loop.start_in_lock(0.35, locked);
    loop.run_until(1500 * period + 1e-9);

    // no feedback edge while the ring sleeps, about 100 ns
    const auto& feedback = loop.feedback_edges();
    int asleep = 0;
    for (double edge : feedback)
        asleep += edge > 500.5 * period && edge < 530.5 * period;
    CHECK(asleep == 0);

    const std::vector<EdgeError> errors = edge_errors(loop.reference_edges(), feedback);
    CHECK(std::abs(errors[499].error) < 1e-12);
    CHECK(std::abs(errors[532].error) < 0.5e-9);
    CHECK(lock_error(errors, period, 16) < 1e-12);
}
