import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import charge  # noqa: E402
import model  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


# band pick

VMID = [2.0e9 + 0.35e9 * band for band in range(16)]


def test_pick_band_takes_the_nearer_of_the_bracketing_bands():
    # 3.0 GHz lies between band 2 (2.70) and band 3 (3.05), nearer band 3
    assert model.pick_band(VMID, 3.0e9) == 3
    # 2.75 GHz lies nearer band 2
    assert model.pick_band(VMID, 2.75e9) == 2


def test_pick_band_clamps_at_both_ends():
    assert model.pick_band(VMID, 1.0e9) == 0
    assert model.pick_band(VMID, 9.0e9) == 15


def test_pick_band_needs_every_band():
    with pytest.raises(ValueError):
        model.pick_band(VMID[:15], 3.0e9)


# lock point

def test_lock_point_of_a_straight_tuning():
    # 5 GHz at 0.35 V and 8 GHz/V: 5.2 GHz at 0.375 V
    points = [(0.30, 4.6e9), (0.35, 5.0e9), (0.40, 5.4e9)]
    vctrl, gain = model.lock_point(points, 5.2e9)
    assert vctrl == pytest.approx(0.375, abs=1e-6)
    assert gain == pytest.approx(8e9, rel=1e-6)


def test_lock_point_follows_the_curvature():
    # f = 5 GHz + 8 GHz/V (v - 0.35) - 40 GHz/V^2 (v - 0.35)^2, gain 8 - 80 (v - 0.35)
    def tuning(v):
        return 5e9 + 8e9 * (v - 0.35) - 40e9 * (v - 0.35) ** 2
    points = [(v, tuning(v)) for v in (0.40, 0.30, 0.35)]
    vctrl, gain = model.lock_point(points, tuning(0.42))
    assert vctrl == pytest.approx(0.42, abs=1e-6)
    assert gain == pytest.approx(8e9 - 80e9 * 0.07, rel=1e-6)


def test_lock_point_refuses_a_falling_tuning():
    with pytest.raises(ValueError, match="does not rise"):
        model.lock_point([(0.30, 5.4e9), (0.35, 5.0e9), (0.40, 4.6e9)], 5.0e9)


def test_rising():
    assert model.rising([1.0, 2.0, 3.0])
    assert not model.rising([1.0, 3.0, 2.0])
    assert not model.rising([1.0, 1.0, 2.0])


# calibration

def test_calibration_levels_and_secant():
    text = "level0 = 1e-08 0.5 0.2485\nlevel1 = 1.25e-08 0.44 0.2100\nlevel2 = 1.5e-08 0.43 0.2003\n"
    levels = model.calibration_levels(text)
    assert levels[2] == (1.5e-08, 0.43, 0.2003)
    # 0.97 V/V between the last two levels: 0.3 mV of amplitude is 0.31 mV of vtail lower
    assert model.secant_level(levels, 0.2000, 2e-3) == pytest.approx(0.43 - 0.0003 / 0.97, abs=1e-7)


def test_secant_level_refuses_a_level_far_from_the_aim():
    levels = [(1e-8, 0.5, 0.2485), (1.25e-8, 0.44, 0.2100)]
    with pytest.raises(ValueError, match="from the aim"):
        model.secant_level(levels, 0.2000, 2e-3)


def test_calibration_levels_refuse_garbled_lines():
    with pytest.raises(ValueError, match="unparsed"):
        model.calibration_levels("level0 = 1e-08 0.5 0.2485\nlevel2 = 1.5e-08 0.43 0.2003\n")
    with pytest.raises(ValueError, match="unparsed"):
        model.calibration_levels("level0 = 1e-08 0.5\n")
    with pytest.raises(ValueError, match="no calibration"):
        model.calibration_levels("")



def test_between_extrapolates():
    assert model.between(0.45, [(0.30, 1.0), (0.40, 3.0)]) == pytest.approx(4.0)


# settling check

def test_repeat_error_is_signed():
    assert model.repeat_error([(5.00e9, 0.2), (4.0e9, 0.2), (5.01e9, 0.2)]) == pytest.approx(0.002)
    assert model.repeat_error([(5.01e9, 0.2), (4.0e9, 0.2), (5.00e9, 0.2)]) == pytest.approx(-0.01 / 5.01)


def test_repeat_error_needs_two_readings():
    with pytest.raises(ValueError):
        model.repeat_error([(5e9, 0.2)])


def test_staircase_windows():
    text, windows = model.staircase([0.3, 0.4], 5.0, 3.0)
    assert windows == [(0.0, 5.0), (5.0, 8.0)]
    assert text == "pwl(0.000n 0.30000 5.000n 0.30000 5.020n 0.40000 8.000n 0.40000)"


# pfd skew window

def test_threshold_between_the_last_clear_and_first_set():
    flags = [(20e-12, True), (4e-12, False), (12e-12, False), (16e-12, True)]
    assert model.threshold_between(flags) == pytest.approx(14e-12)


def test_threshold_never_set_fails():
    with pytest.raises(ValueError, match="never set"):
        model.threshold_between([(4e-12, False), (8e-12, False)])


def test_threshold_set_then_clear_fails():
    with pytest.raises(ValueError):
        model.threshold_between([(4e-12, False), (8e-12, True), (12e-12, False)])


def test_threshold_set_at_the_least_error_fails():
    with pytest.raises(ValueError):
        model.threshold_between([(4e-12, True), (8e-12, True)])


# divider delay

def test_edge_delay_from_two_periods():
    periods = [0.2e-9, 0.25e-9]
    delay = 130e-12
    clocks = [[(k + 0.5) * period + 12e-12 for k in range(100)] for period in periods]
    # the third feedback edge follows clock edge 53 in both runs
    feedback = [[clock[n] + delay for n in (5, 21, 37, 53)] for clock in clocks]
    assert model.edge_delay(clocks, feedback, periods, 3) == pytest.approx(delay)


def test_edge_delay_longer_than_a_period():
    periods = [0.2e-9, 0.25e-9]
    delay = 450e-12
    clocks = [[(k + 0.5) * period for k in range(100)] for period in periods]
    feedback = [[clock[n] + delay for n in (5, 21, 37, 53)] for clock in clocks]
    assert model.edge_delay(clocks, feedback, periods, 3) == pytest.approx(delay)


def test_edge_delay_needs_the_feedback_edge():
    with pytest.raises(ValueError):
        model.edge_delay([[1e-10] * 5] * 2, [[1e-9], [1e-9]], [0.2e-9, 0.25e-9], 3)


# held droop

def test_held_droop_takes_the_largest_current_with_its_sign():
    # 2 pA sunk by the pump on 40 pF: vtail falls at 0.05 V/s
    assert model.held_droop([0.5e-12, 2e-12, -1e-12], 40e-12) == pytest.approx(-0.05)
    assert model.held_droop([-2e-12, 1e-12], 40e-12) == pytest.approx(0.05)
    assert model.held_droop([1e-12, -2e-12], 40e-12) == pytest.approx(0.05)


def test_held_droop_refuses_a_garbled_current():
    with pytest.raises(ValueError):
        model.held_droop([1e-12, float("nan")], 40e-12)
    with pytest.raises(ValueError):
        model.held_droop([], 40e-12)


# pump table and model output

def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def full_table(skip=None):
    lines = ["# generated by tools/pump_table.py"]
    for ratio in range(8, 17):
        for band in range(16):
            if (ratio, band) != skip:
                lines.append(f"code_n{ratio}_b{band} = {(ratio + band) % 32}")
    return "\n".join(lines) + "\n"


def test_read_table(tmp_path):
    codes = charge.read_table(write(tmp_path, full_table()))
    assert codes[(16, 13)] == 29
    assert codes[(8, 0)] == 8
    assert len(codes) == 9 * 16


def test_read_table_missing_entry_fails(tmp_path):
    with pytest.raises(BenchError, match="code_n12_b3"):
        charge.read_table(write(tmp_path, full_table(skip=(12, 3))))


def test_read_table_garbled_line_fails(tmp_path):
    with pytest.raises(BenchError, match="line 2"):
        charge.read_table(write(tmp_path, "code_n8_b0 = 2\ncode_n8_b1 = two\n"))


def test_read_table_code_outside_five_bits_fails(tmp_path):
    with pytest.raises(BenchError, match="outside"):
        charge.read_table(write(tmp_path, full_table().replace("code_n9_b1 = 10", "code_n9_b1 = 32")))


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        charge.read_table(str(tmp_path / "none.txt"))


def test_parse_lines():
    values = model.parse_lines("ratio16_bw_mhz = 8.4\nbw_min_mhz = 6.1\n", "sweep")
    assert values == {"ratio16_bw_mhz": 8.4, "bw_min_mhz": 6.1}


def test_parse_lines_refuses_garbled_output():
    with pytest.raises(BenchError, match="unparsed"):
        model.parse_lines("bw_min_mhz = 6.1\nsegmentation fault\n", "sweep")
    with pytest.raises(BenchError):
        model.parse_lines("bw_min_mhz = nan\n", "sweep")


def test_passives_from_the_filter_netlist():
    resistance, zero_cap, pole_cap = charge.passives()
    assert resistance == pytest.approx(8e3)
    assert zero_cap == pytest.approx(17e-12)
    assert pole_cap == pytest.approx(0.7e-12)


# pump currents and charge

def level_values(up=8e-6, dn=8e-6, codes=(0, 1)):
    values = {"leak_op": -0.2e-9}
    for code in codes:
        values[f"up_c{code}"] = up
        # DN takes current out of vcp, so the output source reads it negative
        values[f"dn_c{code}"] = -dn
        for node in charge.SLOW_NODES:
            values[f"{node}_c{code}"] = 0.4
    return values


def test_read_levels_gives_positive_currents():
    currents, nodes, leak = charge.read_levels(level_values(up=8e-6, dn=7.5e-6), (0, 1), "levels")
    assert currents[1] == (pytest.approx(8e-6), pytest.approx(7.5e-6))
    assert nodes[0]["pgate"] == 0.4
    assert leak == pytest.approx(-0.2e-9)


def test_read_levels_pump_without_current_fails():
    with pytest.raises(BenchError, match="no UP current at code 0"):
        charge.read_levels(level_values(up=0.0), (0, 1), "levels")
    # a DN that pushes current into vcp is no DN current
    with pytest.raises(BenchError, match="no DN current"):
        charge.read_levels(level_values(dn=-8e-6), (0, 1), "levels")


def test_read_levels_missing_code_fails():
    with pytest.raises(BenchError, match="up_c2"):
        charge.read_levels(level_values(), (0, 1, 2), "levels")


def test_worst_charge_in_both_orders():
    assert charge.worst_charge({"a": 0.01e-15, "b": -0.03e-15}) == ("b", -0.03e-15)
    assert charge.worst_charge({"b": -0.03e-15, "a": 0.01e-15}) == ("b", -0.03e-15)
    assert charge.worst_charge({"a": 0.03e-15, "b": -0.01e-15}) == ("a", 0.03e-15)


def test_worst_charge_refuses_nothing_or_garbled():
    with pytest.raises(ValueError):
        charge.worst_charge({})
    with pytest.raises(ValueError):
        charge.worst_charge({"a": float("nan")})


def test_resolves_a_one_picosecond_error():
    # 8 uA for 1 ps is 8 aC either way
    assert charge.resolves(0.0, -8e-18, 8e-18, 8e-6, 1e-12)
    # a sign turned over gives no resolution
    assert not charge.resolves(0.0, 8e-18, -8e-18, 8e-6, 1e-12)
    # a quarter of the charge is under half of it
    assert not charge.resolves(0.0, -2e-18, 2e-18, 8e-6, 1e-12)


def test_resolves_refuses_bad_input():
    with pytest.raises(ValueError):
        charge.resolves(0.0, -8e-18, float("nan"), 8e-6, 1e-12)
    with pytest.raises(ValueError):
        charge.resolves(0.0, -8e-18, 8e-18, 0.0, 1e-12)


def test_code_bits():
    assert charge.code_bits(5, 0.7) == [0.7, 0.0, 0.7, 0.0, 0.0]
    with pytest.raises(BenchError):
        charge.code_bits(32, 0.7)


def test_charge_deck_holds_each_case():
    nodes = {code: {node: 0.3 for node in charge.SLOW_NODES} for code in (2, 6)}
    text = charge.charge_deck("h.sp", "n.sp", "k.sp", 0.7, (0.37, 0.84),
                              [("zero", 2, 0.35, 0.0), ("late", 6, 0.40, 1e-12)], nodes)
    assert "Vout_zero vcp_zero 0 0.35" in text
    assert "Vout_late vcp_late 0 0.4" in text
    assert ".meas tran q_late integ i(Vout_late)" in text
    assert ".meas tran p_late integ i(Vout_late)" in text
    assert "v(xcp_late.pgate)=0.30000" in text
    # the late case's feedback starts 1 ps after the reference
    assert f"pulse(0 0.7 {charge.FIRST_EDGE + 1e-12:.6g} " in text


def test_initial_words_take_the_seeds():
    words = model.initial_words(0.7, {"lift": 0.41, "xstage0.gatep0": 0.123})
    assert "v(lift)=0.41000" in words
    assert "v(xstage0.gatep0)=0.12300" in words
    assert sum(word.startswith("v(xstage0.gatep0)=") for word in words) == 1
    assert not any("xpump" in word or "xring" in word for word in words)
    assert math.isclose(len([word for word in words if word.startswith("v(o")]), 6)


def test_parse_values_refuses_a_broken_line():
    assert charge.parse_values("up_c0 = 4e-06\nleak_op = -1e-10\n", "levels") == {"up_c0": 4e-06, "leak_op": -1e-10}
    with pytest.raises(BenchError, match="unparsed"):
        charge.parse_values("up_c0 = 4e-06\nfdiodNote: Starting dynamic gmin stepping\n", "levels")
    with pytest.raises(BenchError, match="unparsed"):
        charge.parse_values("ftail_c18 = 0.10fdiode_c18 = 0.36\n", "levels")


def test_pump_slews_signs_and_hold_slew():
    # 2 uA on 40 pF is 0.05 mV/ns; the pump pumping up draws current out of the sense source
    currents = {"trickleup": -2e-6, "trickledown": 2.4e-6, "landingup": -10e-6, "landingdown": 12e-6,
                "startup": -100e-6, "startdown": 90e-6}
    slews = model.pump_slews(currents, 40e-12)
    assert slews["trickle_up"] == pytest.approx(0.05e6)
    assert slews["trickle_down"] == pytest.approx(0.06e6)
    assert slews["hold"] == pytest.approx(0.25e6)
    assert slews["start"] == pytest.approx(2.25e6)


def test_pump_slews_refuses_a_pump_that_turns_over():
    currents = {"trickleup": 2e-6, "trickledown": 2.4e-6, "landingup": -10e-6, "landingdown": 12e-6,
                "startup": -100e-6, "startdown": 90e-6}
    with pytest.raises(ValueError, match="trickle up"):
        model.pump_slews(currents, 40e-12)


def test_replay_deck_drives_every_pump_from_the_recorded_pfd():
    waves = [[0.0, 1e-9, 2e-9], [0.0, 0.0, 0.7], [0.0, 1e-9, 2e-9], [0.7, 0.7, 0.0],
             [0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], [0.0, 1e-9, 2e-9], [0.7, 0.0, 0.7]]
    nodes = {(code, vcp): {node: 0.3 for node in charge.SLOW_NODES} for code in (0, 9) for vcp in (0.25, 0.45)}
    text = charge.replay_deck("h.sp", "n.sp", 0.7, (0.37, 0.84), [("c0_v250", 0, 0.25), ("c9_v450", 9, 0.45)],
                              nodes, waves)
    assert "Vup up 0 pwl(0.000000e+00 0.00000 1.000000e-09 0.00000 2.000000e-09 0.70000)" in text
    assert "Vdnb dnb 0 pwl(0.000000e+00 0.70000 1.000000e-09 0.00000 2.000000e-09 0.70000)" in text
    assert "Xcp_c9_v450 up upb dn dnb c0_c9_v450 c1_c9_v450 c2_c9_v450 c3_c9_v450 c4_c9_v450 en vbn vbp " \
           "vcp_c9_v450 vdd 0 charge_pump" in text
    assert "Vc3_c9_v450 c3_c9_v450 0 0.7" in text
    assert "Vout_c0_v250 vcp_c0_v250 0 0.25" in text
    assert "Xpfd" not in text


def test_flat_runs_merged_keeps_the_edges():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0.0, 0.0, 0.0, 0.35, 0.7, 0.7, 0.7]
    assert charge.flat_runs_merged(times, values, 1e-3) == ([0, 2, 3, 4, 6], [0.0, 0.0, 0.35, 0.7, 0.7])
    with pytest.raises(ValueError):
        charge.flat_runs_merged([0], [0.0], 1e-3)


def fake_model(tmp_path, monkeypatch, body):
    script = tmp_path / "model"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setattr(model, "BINARY", str(script))


def test_sweep_reads_the_model_lines(tmp_path, monkeypatch):
    fake_model(tmp_path, monkeypatch, "echo 'ratio16_bw_mhz = 7.2'\necho 'bw_min_mhz = 7.2'\n")
    assert model.sweep("params.txt") == {"ratio16_bw_mhz": 7.2, "bw_min_mhz": 7.2}


def test_sweep_failure_ends_with_the_model_message(tmp_path, monkeypatch):
    fake_model(tmp_path, monkeypatch, "echo 'konringlock-model: tuning_b3_v300_hz: band 3 does not rise' >&2\nexit 1\n")
    with pytest.raises(BenchError, match="exited with 1: konringlock-model: tuning_b3_v300_hz: band 3 does not rise"):
        model.sweep("params.txt")


def test_read_charges_gives_each_case_and_the_largest_change_in_either_order():
    values = {"q_a": 1e-17, "p_a": 3e-17, "q_b": -2e-17, "p_b": -2.5e-17}
    found, change = charge.read_charges(values, ["a", "b"], "charge")
    assert found == {"a": 1e-17, "b": -2e-17}
    assert change == pytest.approx(2e-17)
    _, change = charge.read_charges(values, ["b", "a"], "charge")
    assert change == pytest.approx(2e-17)


def test_read_charges_refuses_a_missing_or_garbled_case():
    with pytest.raises(BenchError, match="q_b"):
        charge.read_charges({"q_a": 1e-17, "p_a": 1e-17}, ["a", "b"], "charge")
    with pytest.raises(BenchError, match="case a"):
        charge.read_charges({"q_a": math.nan, "p_a": 1e-17}, ["a"], "charge")


# vctrl preset

def test_thevenin_of_a_resistive_divider():
    # 0.35 V behind 50 kohm: 7 uA into the node at 0 V
    voltages = [0.05 * k for k in range(15)]
    currents = [(0.35 - v) / 50e3 for v in voltages]
    level, resistance = model.thevenin(voltages, currents)
    assert level == pytest.approx(0.35, abs=1e-9)
    assert resistance == pytest.approx(50e3, rel=1e-9)


def test_thevenin_takes_the_chord_from_0_v():
    # a switch that stiffens away from the level: the chord from 0 V, not the slope at the level
    voltages = [0.0, 0.1, 0.2, 0.3, 0.4]
    currents = [8e-6, 5e-6, 2.5e-6, 0.5e-6, -1.5e-6]
    level, resistance = model.thevenin(voltages, currents)
    assert level == pytest.approx(0.325)
    assert resistance == pytest.approx(0.325 / 8e-6)


@pytest.mark.parametrize("voltages, currents", [
    ([0.0, 0.1], [1e-6, 0.5e-6]),         # never crosses
    ([0.0, 0.1], [-1e-6, -2e-6]),         # current out of the node at 0 V: a swapped sign
    ([0.1, 0.2], [1e-6, -1e-6]),          # does not start at 0 V
    ([0.0], [1e-6]),                      # one point
    ([0.0, 0.1, 0.2], [1e-6, -1e-6]),     # columns of unequal length
])
def test_thevenin_refuses_a_sweep_it_cannot_read(voltages, currents):
    with pytest.raises(ValueError):
        model.thevenin(voltages, currents)


# charge curve

def test_error_charges_are_each_case_less_the_zero_case():
    found = {"zero": -0.02e-15, "late": -0.013e-15, "early": -0.029e-15, "late30": 0.35e-15, "early30": -0.22e-15,
             "late100": 0.93e-15, "early100": -0.68e-15}
    curve = model.error_charges(found, (1e-12, 30e-12, 100e-12))
    assert curve == pytest.approx({
        "pump_error_charge_late_1ps_c": 0.007e-15, "pump_error_charge_early_1ps_c": -0.009e-15,
        "pump_error_charge_late_30ps_c": 0.37e-15, "pump_error_charge_early_30ps_c": -0.2e-15,
        "pump_error_charge_late_100ps_c": 0.95e-15, "pump_error_charge_early_100ps_c": -0.66e-15}, abs=1e-24)


def test_error_charges_name_a_case_not_run():
    found = {"zero": 0.0, "late": 1e-17, "early": -1e-17, "late30": 3e-16}
    with pytest.raises(ValueError, match="early30"):
        model.error_charges(found, (1e-12, 30e-12))
    with pytest.raises(ValueError, match="zero"):
        model.error_charges({"late": 1e-17, "early": -1e-17}, (1e-12,))


def test_error_charges_refuse_a_charge_that_is_not_a_number():
    with pytest.raises(ValueError, match="late"):
        model.error_charges({"zero": 0.0, "late": math.nan, "early": -1e-17}, (1e-12,))


def test_curve_errors_are_those_the_model_reads():
    with open(os.path.join(ROOT, "model", "parameters.hpp")) as source:
        found = re.search(r"charge_errors_ps\{([0-9, ]+)\}", source.read())
    assert found, "model/parameters.hpp gives no charge_errors_ps"
    read = [int(text) for text in found.group(1).split(",")]
    written = [round(error * 1e12) for error in (model.DEAD_ZONE_PROBE_S,) + model.CURVE_ERRORS_S]
    assert read == written
