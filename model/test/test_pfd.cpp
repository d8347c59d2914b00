#include "amplitude_pump.hpp"
#include "check.hpp"
#include "ideal_curve.hpp"
#include "pfd.hpp"
#include "pump.hpp"

namespace {

Parameters pump_parameters()
{
    Parameters p{};
    p.reference_hz = 312.5e6;
    for (int code = 0; code < code_count; ++code) {
        p.pump_up_a[code] = 4e-6 + 2e-6 * code;
        p.pump_dn_a[code] = (4e-6 + 2e-6 * code) * 0.97;
    }
    p.pump_charge_c = 0.03e-15;
    set_ideal_curve(p, 3);
    p.pump_leak_a = -2e-10;
    p.pfd_reset_s = 90e-12;
    p.vtail_v = 0.45;
    p.amp_band_low_v = -2e-3;
    p.amp_band_high_v = 3e-3;
    p.amp_trickle_up_v_per_s = 5e4;
    p.amp_trickle_down_v_per_s = 6e4;
    p.amp_hold_slew_v_per_s = 2.5e5;
    p.amp_start_slew_v_per_s = 2.5e6;
    p.vtail_droop_v_per_s = -11;
    return p;
}

// charge of one pair of edges, the pump's current integrated between them and its reset charge
double pair_charge(const Pump& pump, Pfd& pfd, double lead, bool reference_first)
{
    double charge = 0;
    if (reference_first)
        pfd.reference_edge(0);
    else
        pfd.feedback_edge(0);
    charge += pump.current(pfd) * lead;
    const bool complete = reference_first ? pfd.feedback_edge(lead) : pfd.reference_edge(lead);
    CHECK(complete);
    charge += pump.current(pfd) * pfd.reset_delay();
    charge += pump.reset_charge(pfd);
    pfd.reset();
    return charge;
}

}

TEST(pump_delivers_its_measured_charge_at_zero_error)
{
    const Parameters p = pump_parameters();
    Pump pump(p);
    pump.set_code(3);
    pump.set_enabled(true);
    Pfd pfd(p.pfd_reset_s, 30e-12, 0);
    CHECK_NEAR(pair_charge(pump, pfd, 0, true), 0.03e-15, 1e-24);
}

TEST(pump_charge_follows_the_sign_of_the_error)
{
    const Parameters p = pump_parameters();
    Pump pump(p);
    pump.set_code(3);
    pump.set_enabled(true);
    Pfd pfd(p.pfd_reset_s, 30e-12, 0);
    // feedback late: UP for the lead, so vctrl rises
    CHECK_NEAR(pair_charge(pump, pfd, 20e-12, true), 0.03e-15 + 10e-6 * 20e-12, 1e-24);
    CHECK(!pfd.skew());
    // feedback early: DN for the lead
    CHECK_NEAR(pair_charge(pump, pfd, 50e-12, false), 0.03e-15 - 9.7e-6 * 50e-12, 1e-24);
    CHECK(pfd.skew());
}

namespace {

// the measured shape at code 3: UP leading passes more than its dc charge at 30 ps, DN leading two thirds
void set_uneven_curve(Parameters& p)
{
    p.pump_error_charge_code = 3;
    p.pump_error_charge = ChargeCurve({{-100e-12, -0.65e-15}, {-30e-12, -0.19e-15}, {-1e-12, -0.006e-15}, {0, 0},
                                       {1e-12, 0.01e-15}, {30e-12, 0.37e-15}, {100e-12, 0.96e-15}},
                                      p.pump_up(3), p.pump_dn(3));
}

}

TEST(pump_takes_the_cycle_charge_from_its_curve_in_both_orders)
{
    Parameters p = pump_parameters();
    set_uneven_curve(p);
    Pump pump(p);
    pump.set_code(3);
    pump.set_enabled(true);
    Pfd pfd(p.pfd_reset_s, 30e-12, 0);
    // reference first: the feedback is late and UP leads
    CHECK_NEAR(pair_charge(pump, pfd, 30e-12, true), 0.03e-15 + 0.37e-15, 1e-27);
    CHECK_NEAR(pfd.error(), 30e-12, 1e-24);
    CHECK_NEAR(pair_charge(pump, pfd, 65e-12, true), 0.03e-15 + (0.37e-15 + 0.96e-15) / 2, 1e-27);
    // feedback first: DN leads
    CHECK_NEAR(pair_charge(pump, pfd, 30e-12, false), 0.03e-15 - 0.19e-15, 1e-27);
    CHECK_NEAR(pfd.error(), -30e-12, 1e-24);
    CHECK_NEAR(pair_charge(pump, pfd, 65e-12, false), 0.03e-15 - (0.19e-15 + 0.65e-15) / 2, 1e-27);
    // beyond the curve at the leading output's current
    CHECK_NEAR(pair_charge(pump, pfd, 400e-12, true), 0.03e-15 + 0.96e-15 + 10e-6 * 300e-12, 1e-27);
    CHECK_NEAR(pair_charge(pump, pfd, 400e-12, false), 0.03e-15 - 0.65e-15 - 9.7e-6 * 300e-12, 1e-27);
}

TEST(pump_scales_its_curve_to_the_code_in_use)
{
    Parameters p = pump_parameters();
    set_uneven_curve(p);
    Pump pump(p);
    pump.set_code(8);
    pump.set_enabled(true);
    Pfd pfd(p.pfd_reset_s, 30e-12, 0);
    // code 8 passes 20 uA against code 3's 10 uA, the DN side 0.97 of that on both codes
    CHECK_NEAR(pair_charge(pump, pfd, 30e-12, true), 0.03e-15 + 2 * 0.37e-15, 1e-27);
    CHECK_NEAR(pair_charge(pump, pfd, 100e-12, false), 0.03e-15 - 2 * 0.65e-15, 1e-27);
    CHECK_NEAR(pair_charge(pump, pfd, 200e-12, true), 0.03e-15 + 2 * 0.96e-15 + 20e-6 * 100e-12, 1e-27);
}

TEST(pump_lead_dropped_by_the_dead_zone_adds_no_curve_charge)
{
    Parameters p = pump_parameters();
    set_uneven_curve(p);
    Pump pump(p);
    pump.set_code(3);
    pump.set_enabled(true);
    Pfd pfd(p.pfd_reset_s, 30e-12, 3e-12);
    CHECK_NEAR(pair_charge(pump, pfd, 2e-12, true), 0.03e-15, 1e-27);
    CHECK(!pfd.lead_conducted());
    CHECK_NEAR(pair_charge(pump, pfd, 2e-12, false), 0.03e-15, 1e-27);
}

TEST(pump_without_a_curve_is_refused)
{
    Parameters p = pump_parameters();
    p.pump_error_charge = ChargeCurve();
    bool refused = false;
    try {
        Pump pump(p);
    } catch (const InputError&) {
        refused = true;
    }
    CHECK(refused);
}

TEST(pump_tri_stated_gives_its_leak)
{
    const Parameters p = pump_parameters();
    Pump pump(p);
    pump.set_code(3);
    Pfd pfd(p.pfd_reset_s, 30e-12, 0);
    pfd.reference_edge(0);
    CHECK_NEAR(pump.current(pfd), -2e-10, 0);
    CHECK_NEAR(pump.reset_charge(pfd), 0, 0);
}

TEST(pfd_dead_zone_drops_a_short_lead)
{
    Pfd pfd(90e-12, 30e-12, 10e-12);
    pfd.reference_edge(0);
    CHECK(!pfd.up_conducts());
    const int generation = pfd.generation();
    CHECK(pfd.feedback_edge(5e-12));
    CHECK(!pfd.dead_zone_ends(generation));
    CHECK(pfd.up_conducts() && pfd.down_conducts());
    pfd.reset();

    pfd.feedback_edge(0);
    CHECK(pfd.dead_zone_ends(pfd.generation()));
    CHECK(pfd.down_conducts() && !pfd.up_conducts());
}

TEST(amplitude_pump_trickles_outside_its_band_only)
{
    const Parameters p = pump_parameters();
    AmplitudePump pump(p);
    pump.settle(0.45);
    CHECK_NEAR(pump.slope(), -11, 0);
    const double crossing = pump.time_to_crossing(1);
    CHECK_NEAR(crossing, 2e-3 / 11, 1e-12);
    pump.advance(crossing);
    CHECK(pump.cross() == Zone::below);
    CHECK_NEAR(pump.slope(), -11, 0);
    pump.decide(Zone::below);
    CHECK_NEAR(pump.slope(), 5e4, 0);
    pump.decide(Zone::above);
    CHECK_NEAR(pump.slope(), -6e4, 0);
}

TEST(amplitude_pump_starts_fast_and_lands_at_the_hold_slew)
{
    const Parameters p = pump_parameters();
    AmplitudePump pump(p);
    pump.settle(0.2);
    pump.arm();
    pump.decide(Zone::below);
    CHECK_NEAR(pump.slope(), 2.5e6, 0);
    pump.decide(Zone::inside);
    CHECK_NEAR(pump.slope(), 2.5e6, 0);
    pump.decide(Zone::above);
    CHECK_NEAR(pump.slope(), -2.5e5, 0);
    pump.decide(Zone::inside);
    CHECK(pump.mode() == AmplitudeMode::trickle);
    pump.hold();
    pump.decide(Zone::below);
    CHECK_NEAR(pump.slope(), -11, 0);
    pump.wake();
    CHECK_NEAR(pump.slope(), -11, 0);
    pump.end_blanking();
    CHECK_NEAR(pump.slope(), 5e4, 0);
}
