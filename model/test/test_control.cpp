#include <cmath>

#include "check.hpp"
#include "control_runs.hpp"
#include "filter.hpp"
#include "ideal_curve.hpp"
#include "loop.hpp"
#include "oscillator.hpp"
#include "tuning.hpp"
#include "verilated_control.hpp"

namespace {

constexpr double r = 8e3;
constexpr double cz = 14e-12;
constexpr double cp = 0.7e-12;

// fourth-order Runge-Kutta of the filter with the preset's conductance g to vp on vctrl
void integrate(double& v, double& z, double current, double g, double vp, double t)
{
    const int steps = 200000;
    const double h = t / steps;
    const auto rate = [&](double a, double b, double& da, double& db) {
        da = (current + g * (vp - a) - (a - b) / r) / cp;
        db = (a - b) / (r * cz);
    };
    for (int k = 0; k < steps; ++k) {
        double a1, b1, a2, b2, a3, b3, a4, b4;
        rate(v, z, a1, b1);
        rate(v + h / 2 * a1, z + h / 2 * b1, a2, b2);
        rate(v + h / 2 * a2, z + h / 2 * b2, a3, b3);
        rate(v + h * a3, z + h * b3, a4, b4);
        v += h / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
        z += h / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
    }
}

Parameters control_parameters()
{
    Parameters p{};
    p.path = "test";
    p.reference_hz = 312.5e6;
    p.filter_r_ohm = r;
    p.filter_cz_f = cz;
    p.filter_cp_f = cp;
    for (int code = 0; code < code_count; ++code) {
        p.pump_up_a[code] = 4e-6 + 2e-6 * code;
        p.pump_dn_a[code] = 4e-6 + 2e-6 * code;
    }
    set_ideal_curve(p, 3);
    p.pump_leak_a = -20e-12;
    p.pfd_reset_s = 90e-12;
    p.pfd_skew_window_s = 25e-12;
    p.divider_delay_s = 50e-12;
    for (int band = 0; band < band_count; ++band)
        p.tuning[band].push_back({0.35, 1.6e9 * std::pow(1.1, band)});
    for (double vctrl : {0.30, 0.40})
        p.tuning[12].push_back({vctrl, 1.6e9 * std::pow(1.1, 12) + 6e9 * (vctrl - 0.35)});
    p.vtail_v = 0.45;
    p.kvtail_hz_per_v = 1e9;
    p.amp_band_low_v = -2e-3;
    p.amp_band_high_v = 2e-3;
    p.amp_trickle_up_v_per_s = 5e4;
    p.amp_trickle_down_v_per_s = 5e4;
    p.amp_hold_slew_v_per_s = 3e5;
    p.amp_start_slew_v_per_s = 2.5e6;
    p.amp_loop_delay_s = 2e-9;
    p.amp_blanking_s = 10e-9;
    p.vtail_droop_v_per_s = -20;
    p.preset_r_ohm = 50e3;
    p.preset_v = 0.35;
    return p;
}

// outputs set by a script of the reference edge count, held between reference edges
class EdgeScript : public Control {
public:
    explicit EdgeScript(const ControlOutputs& first) : outputs_(first) {}

    ControlOutputs reference_edge(const ControlInputs&) override
    {
        outputs_ = at(++edges);
        return outputs_;
    }
    ControlOutputs reference_fall(const ControlInputs&) override { return outputs_; }
    ControlOutputs feedback_edge(const ControlInputs&) override { return outputs_; }
    ControlOutputs feedback_fall(const ControlInputs&) override { return outputs_; }

    long edges = 0;

private:
    virtual ControlOutputs at(long edge) const = 0;

    ControlOutputs outputs_;
};

// a scripted cold sequence: ring and arm on at edge 10, divider on at edge 200, preset from 10 to 150
class ScriptedControl : public EdgeScript {
public:
    ScriptedControl() : EdgeScript({16, 12, 3, false, false, false, false, false, false, false}) {}

private:
    ControlOutputs at(long edge) const override
    {
        return {16, 12, 3, false, edge >= 10 && edge < 150, false, edge >= 10, edge >= 10, edge >= 200, true};
    }
};

}

TEST(preset_filter_follows_the_network)
{
    const double g = 1 / 53e3;
    for (double current : {0.0, 3e-6}) {
        Filter filter(r, cz, cp);
        filter.set(0.05, 0.01);
        filter.set_preset(g, 0.35);
        const ControlPath path = filter.path(current);
        double v = 0.05;
        double z = 0.01;
        integrate(v, z, current, g, 0.35, 200e-9);
        filter.advance(current, 200e-9);
        CHECK_NEAR(filter.vctrl(), v, 1e-9);
        CHECK_NEAR(filter.vzero(), z, 1e-9);
        CHECK_NEAR(path.at(200e-9), v, 1e-9);
    }
}

TEST(preset_filter_settles_at_the_level_and_off_is_the_plain_filter)
{
    Filter filter(r, cz, cp);
    filter.set(0, 0);
    filter.set_preset(1 / 53e3, 0.35);
    filter.advance(-1e-9, 50e-6);
    CHECK_NEAR(filter.vctrl(), 0.35 - 1e-9 * 53e3, 1e-9);
    CHECK_NEAR(filter.vzero(), 0.35 - 1e-9 * 53e3, 1e-9);

    // from 0 V the slow mode charges Cz through R and the preset's resistance
    Filter slow(r, cz, cp);
    slow.set(0, 0);
    slow.set_preset(1 / 53e3, 0.35);
    slow.advance(0, 53e3 * (cz + cp) + r * cz);
    CHECK(slow.vzero() > 0.35 * 0.55 && slow.vzero() < 0.35 * 0.7);

    Filter plain(r, cz, cp);
    Filter released(r, cz, cp);
    plain.set(0.2, 0.1);
    released.set(0.2, 0.1);
    released.set_preset(1 / 53e3, 0.35);
    released.set_preset(0, 0.35);
    plain.advance(5e-6, 3e-9);
    released.advance(5e-6, 3e-9);
    CHECK_NEAR(released.vctrl(), plain.vctrl(), 1e-15);
}

TEST(ring_cycles_with_two_decays_match_the_integral)
{
    const Oscillator ring(Quadratic{0.35, 5e9, 7e9, -4e9}, 2e9, 0.45);
    const ControlPath control{0.35, 0, -0.2, 5.3e-9, -0.1, 900e-9};
    const TailPath tail{0.449, 1e4};
    for (double t : {1e-10, 3.2e-9, 40e-9}) {
        const int pieces = 20000;
        const double h = t / pieces;
        double sum = ring.frequency(control, tail, 0) + ring.frequency(control, tail, t);
        for (int k = 1; k < pieces; ++k)
            sum += (k % 2 ? 4 : 2) * ring.frequency(control, tail, k * h);
        const double expected = sum * h / 3;
        CHECK_NEAR(ring.cycles(control, tail, t), expected, 1e-11 * expected);
    }
}

TEST(band_curve_pieces)
{
    const Parameters p = control_parameters();
    const BandCurve measured = band_curve(p, 12, 5e9);
    const double vmid = 1.6e9 * std::pow(1.1, 12);
    CHECK_NEAR(measured.frequency(0.35), vmid, 1);
    CHECK_NEAR(measured.frequency(0.27), vmid - 6e9 * 0.08, 1);
    CHECK_NEAR(measured.frequency(0.20), vmid - 6e9 * 0.10, 1);
    CHECK_NEAR(measured.frequency(0.60), vmid + 6e9 * 0.10, 1);

    // band 13 has its vmid point alone and takes band 12's shape, scaled
    const BandCurve shaped = band_curve(p, 13, 5e9);
    CHECK_NEAR(shaped.frequency(0.35), vmid * 1.1, 1);
    CHECK_NEAR(shaped.frequency(0.40), (vmid + 6e9 * 0.05) * 1.1, 1);
}

TEST(reference_falls_half_a_period_after_its_rise)
{
    const Reference reference(3.2e-9, 10, 100e-12);
    CHECK_NEAR(reference.fall(5), 5.5 * 3.2e-9, 1e-21);
    CHECK_NEAR(reference.fall(12), 12.5 * 3.2e-9 + 100e-12, 1e-21);
}

TEST(cold_ring_waits_for_the_start_and_divider_for_its_release)
{
    const Parameters p = control_parameters();
    ScriptedControl control;
    const Reference reference(3.2e-9, 1000000, 0);
    Loop loop(p, control, reference, 1e-16);
    loop.start_cold();

    // before the ring is enabled, and while the start pumps vtail from 0 at 2.5 mV/ns (about 179 ns)
    loop.run_until(9.5 * 3.2e-9);
    CHECK(!loop.ring_on());
    loop.run_until(9.5 * 3.2e-9 + 150e-9);
    CHECK(!loop.ring_on());
    CHECK(loop.filter().vctrl() > 0.05);
    loop.run_until(9.5 * 3.2e-9 + 200e-9);
    CHECK(loop.ring_on());
    CHECK(loop.feedback_edges().empty());

    // the divider released on edge 200 gives its first edge one count later
    loop.run_until(210 * 3.2e-9);
    CHECK(!loop.feedback_edges().empty());
    const double first = loop.feedback_edges().front();
    CHECK(first > 199 * 3.2e-9 + 16 / 5.5e9 && first < 199 * 3.2e-9 + 16 / 4.0e9);
}

TEST(skipped_counts_make_no_feedback_edge)
{
    Parameters p = control_parameters();
    const ControlOutputs outputs{16, 12, 3, true, false, false, false};
    FixedControl control(outputs);
    const Reference reference(1 / p.reference_hz, 1000000, 0);
    Loop loop(p, control, reference, 1e-16);
    const double vctrl = band_tuning(p, 12, 16 * p.reference_hz).solve(16 * p.reference_hz, 0.35);
    loop.start_in_lock(vctrl, outputs);
    loop.run_until(100.25 / p.reference_hz);
    CHECK(loop.feedback_edges().size() == 101);
    loop.skip_feedback(2);
    loop.run_until(110.25 / p.reference_hz);
    CHECK(loop.feedback_edges().size() == 109);
}

TEST(verilated_registers_take_and_refuse_writes)
{
    const Parameters p = control_parameters();
    ControlRun run(p, 1e-16);
    run.power_up(16, false);
    run.control().write(registers::ratio, 12);
    run.run_for(4 * run.period());
    CHECK(run.control().read(registers::ratio) == 12);
    CHECK(run.control().outputs().ratio == 12);
    CHECK(!(run.control().status() & registers::bad_write));
    run.control().write(registers::ratio, 7);
    run.run_for(4 * run.period());
    CHECK(run.control().read(registers::ratio) == 12);
    CHECK(run.control().status() & registers::bad_write);
    CHECK(run.control().read(6) == 0);
}

TEST(control_run_needs_the_preset_entries)
{
    Parameters p = control_parameters();
    p.preset_r_ohm = std::nan("");
    bool named = false;
    try {
        ControlRun run(p, 1e-16);
    } catch (const InputError& error) {
        named = std::string(error.what()).find("preset_r_ohm is missing") != std::string::npos;
    }
    CHECK(named);
}

namespace {

// in lock with arm high throughout, standby from edge 100 to 130
class ArmedStandby : public EdgeScript {
public:
    ArmedStandby() : EdgeScript({16, 12, 3, true, false, false, true}) {}

private:
    ControlOutputs at(long edge) const override
    {
        const bool asleep = edge > 100 && edge <= 130;
        return {16, 12, 3, !asleep, false, asleep, true, !asleep, !asleep, true};
    }
};

}

TEST(wake_with_arm_kept_high_runs_no_start)
{
    const Parameters p = control_parameters();
    ArmedStandby control;
    const Reference reference(1 / p.reference_hz, 1000000, 0);
    Loop loop(p, control, reference, 1e-16);
    const double vctrl = band_tuning(p, 12, 16 * p.reference_hz).solve(16 * p.reference_hz, 0.35);
    loop.start_in_lock(vctrl, {16, 12, 3, true, false, false, true});
    loop.run_until(50.25 / p.reference_hz);
    CHECK(loop.amplitude().mode() == AmplitudeMode::trickle);
    loop.run_until(120.25 / p.reference_hz);
    CHECK(loop.amplitude().mode() == AmplitudeMode::held);
    loop.run_until(131.25 / p.reference_hz);
    CHECK(loop.amplitude().mode() == AmplitudeMode::blanked);
    CHECK(loop.ring_on());
}
