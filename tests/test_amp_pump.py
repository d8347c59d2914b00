import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import amp_pump  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

VDD = 0.7


def currents(up, down, vdd=VDD):
    """Measured values for constant pump currents in amperes at every slew level."""
    values = {}
    for index in range(len(amp_pump.slew_levels(vdd))):
        values[f"rise_{index}"] = -up
        values[f"fall_{index}"] = down
    return values


# levels

def test_slew_levels_span_the_range_with_the_top_included():
    levels = amp_pump.slew_levels(0.665)
    assert levels[0] == pytest.approx(0.2)
    assert levels[-1] == pytest.approx(0.565)
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))


# slews

def test_twenty_microamperes_into_forty_picofarads_is_half_a_millivolt_a_nanosecond():
    up, down = amp_pump.slews(currents(20e-6, 20e-6), VDD, 1.0, "test")
    assert up[0] == pytest.approx(0.5)
    assert down[-1] == pytest.approx(0.5)


def test_capacitor_spread_scales_the_slew():
    up, _ = amp_pump.slews(currents(20e-6, 20e-6), VDD, 1.25, "test")
    assert up[0] == pytest.approx(0.4)


def test_interval_slew_from_a_known_slope():
    # 0.25 V in 50 ns
    assert amp_pump.interval_slew({"fast_up": 50e-9}, "fast_up", 0.25, "test") == pytest.approx(5.0)


def test_an_up_current_of_the_wrong_sign_fails():
    with pytest.raises(BenchError):
        amp_pump.slews(currents(-20e-6, 20e-6), VDD, 1.0, "test")


# worst picks

@pytest.mark.parametrize("up, down", [([1.0, 1.0], [1.0, 0.8]), ([1.0, 0.8], [1.0, 1.0])])
def test_ratio_is_the_worst_in_either_order(up, down):
    assert amp_pump.worst_ratio(up, down) == pytest.approx(1.25)


def test_ratio_needs_the_same_levels():
    with pytest.raises(BenchError):
        amp_pump.worst_ratio([1.0, 1.0], [1.0])


@pytest.mark.parametrize("low, high", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_droop_takes_the_worse_decision(low, high):
    values = {}
    for index in range(len(amp_pump.held_levels(VDD))):
        values[f"heldlow_{index}"] = low / 2
        values[f"heldhigh_{index}"] = -high / 2
    values["heldlow_0"] = low
    values["heldhigh_0"] = -high
    # 2 nA for 100 us on 40 pF
    assert amp_pump.droop_mv(values, VDD, 1.0, "test") == pytest.approx(5.0)


def test_in_band_droop_reads_its_own_run_only():
    values = {}
    for index in range(len(amp_pump.held_levels(VDD))):
        values[f"heldlow_{index}"] = 4e-9
        values[f"inband_{index}"] = -0.5e-9
    values["inband_2"] = 1e-9
    # 1 nA for 100 us on 40 pF, the held runs' larger leakage left out
    assert amp_pump.droop_mv(values, VDD, 1.0, "test", ("inband",)) == pytest.approx(2.5)


def test_a_missing_in_band_leakage_fails():
    with pytest.raises(BenchError):
        amp_pump.droop_mv({"heldlow_0": 1e-10, "heldhigh_0": 1e-10}, VDD, 1.0, "test", ("inband",))


# missing and garbled measures

def test_a_missing_slew_measure_fails():
    values = currents(20e-6, 20e-6)
    del values["fall_3"]
    with pytest.raises(BenchError):
        amp_pump.slews(values, VDD, 1.0, "test")


@pytest.mark.parametrize("interval", [0.0, -1e-9, math.nan, math.inf])
def test_a_garbled_interval_fails(interval):
    with pytest.raises(BenchError):
        amp_pump.interval_slew({"fast_down": interval}, "fast_down", 0.15, "test")


def test_a_missing_held_leakage_fails():
    with pytest.raises(BenchError):
        amp_pump.droop_mv({"heldlow_0": 1e-10}, VDD, 1.0, "test")


def test_a_garbled_held_leakage_fails():
    values = {f"{side}_{index}": 1e-10 for side in ("heldlow", "heldhigh")
              for index in range(len(amp_pump.held_levels(VDD)))}
    values["heldhigh_2"] = math.nan
    with pytest.raises(BenchError):
        amp_pump.droop_mv(values, VDD, 1.0, "test")


# landing and wake

def landing_values(rise_v, fall_v):
    first, last = amp_pump.LANDING_READ_NS
    return {"landlow_begin": 0.40, "landlow_end": 0.40 + rise_v,
            "landhigh_begin": 0.50, "landhigh_end": 0.50 - fall_v}


def test_landing_slew_from_a_known_move():
    # 2.5 mV over the 10 ns read window
    values = landing_values(2.5e-3, 5e-3)
    assert amp_pump.landing_slew(values, "low", "test") == pytest.approx(0.25)
    assert amp_pump.landing_slew(values, "high", "test") == pytest.approx(0.5)


def test_a_still_landing_fails():
    with pytest.raises(BenchError):
        amp_pump.landing_slew(landing_values(0.0, 1e-3), "low", "test")


def test_a_missing_landing_measure_fails():
    values = landing_values(2.5e-3, 2.5e-3)
    del values["landhigh_end"]
    with pytest.raises(BenchError):
        amp_pump.landing_slew(values, "high", "test")


def timer_values(landing_ns, entered_ns=None):
    entered = (amp_pump.ABOVE_NS if entered_ns is None else entered_ns) * 1e-9
    return {"landing_low": landing_ns * 1e-9, "entered_low": entered}


def test_landing_time_is_read_in_seconds():
    assert amp_pump.landing_time(timer_values(40.0), "low", "test") == pytest.approx(40e-9)


@pytest.mark.parametrize("landing_ns, entered_ns", [(40.0, amp_pump.ABOVE_NS - 20), (12.0, None), (math.nan, None)])
def test_a_latch_set_elsewhere_or_a_short_landing_fails(landing_ns, entered_ns):
    with pytest.raises(BenchError):
        amp_pump.landing_time(timer_values(landing_ns, entered_ns), "low", "test")


def wake_values(move_v, set_ns=20.0):
    return {"wake_blank": 10e-9, "wake_set": set_ns * 1e-9, "wake_sleep": 0.4, "wake_ready": 0.4 + move_v}


@pytest.mark.parametrize("move", [0.5e-3, -0.5e-3])
def test_wake_reads_blanking_and_signed_move(move):
    blank, found = amp_pump.wake_figures(wake_values(move), "test")
    assert blank == pytest.approx(10.0)
    assert found == pytest.approx(move * 1e3)


def test_a_wake_whose_latch_never_set_fails():
    with pytest.raises(BenchError):
        amp_pump.wake_figures(wake_values(0.0, set_ns=amp_pump.SLEEP_NS + 5), "test")


def test_a_missing_wake_measure_fails():
    values = wake_values(0.0)
    del values["wake_ready"]
    with pytest.raises(BenchError):
        amp_pump.wake_figures(values, "test")


def test_start_deck_reads_every_landing_and_wake_measure():
    deck = amp_pump.start_deck("header.spice", "cells.spice", VDD)
    for name in ("landlow_begin", "landhigh_end", "landing_low", "landing_high", "entered_low", "wake_blank",
                 "wake_sleep", "wake_ready", "wake_set"):
        assert f"meas tran {name} " in deck
    # the wake pump sleeps and wakes, the start pumps do not
    assert "Xwake 0 decwake 0 enwake high" in deck and "Xhigh dechigh high 0 en high" in deck
