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
