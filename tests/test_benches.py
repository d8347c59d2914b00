import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import kitcells  # noqa: E402
import loop_phase  # noqa: E402
import model  # noqa: E402
import oscillator  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# pump code from the register table

def write_table(tmp_path, text):
    path = tmp_path / "pump_table.txt"
    path.write_text(text)
    return str(path)


def test_pump_table_gives_each_ratio_and_band_its_code(tmp_path):
    codes = loop_phase.pump_table(write_table(tmp_path, "# generated\ncode_n16_b13 = 2\ncode_n16_b14 = 3\n\n"
                                                       "code_n8_b14 = 11\n"))
    assert loop_phase.table_code(codes, 16, 14) == 3
    assert loop_phase.table_code(codes, 16, 13) == 2
    assert loop_phase.table_code(codes, 8, 14) == 11
    assert loop_phase.pump_current(3) == pytest.approx(10e-6)


def test_pump_table_without_the_entry_fails(tmp_path):
    codes = loop_phase.pump_table(write_table(tmp_path, "code_n16_b13 = 2\n"))
    with pytest.raises(loop_phase.BenchError, match="code_n16_b14"):
        loop_phase.table_code(codes, 16, 14)


def test_missing_or_garbled_pump_table_fails(tmp_path):
    with pytest.raises(loop_phase.BenchError, match="does not exist"):
        loop_phase.pump_table(str(tmp_path / "none.txt"))
    for text in ("code_n16_b13 = two\n", "code_n16_b13 = 2\ncode_n16_b13 = 3\n", "code_n16_b13 = 40\n",
                 "icp_n16_b13 = 2\n"):
        with pytest.raises(loop_phase.BenchError, match="pump table"):
            loop_phase.pump_table(write_table(tmp_path, text))


# reference source with its phase step

def rising_edges(source, vdd):
    body = source[source.index("pwl(") + 4:source.rindex(")")].replace("\n+", " ").split()
    points = [(float(body[k][:-1]) * 1e-9, float(body[k + 1])) for k in range(0, len(body), 2)]
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < vdd / 2 <= v1:
            edges.append(t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0))
    return edges


def test_reference_steps_late_by_100_ps_after_three_cycles():
    source, step_time = loop_phase.reference_source(10e-9, 40e-9, 0.7)
    edges = rising_edges(source, 0.7)
    period = 1 / loop_phase.REFERENCE_HZ
    assert step_time == pytest.approx(10e-9 + 3 * period)
    intervals = [b - a for a, b in zip(edges, edges[1:])]
    assert intervals[0] == pytest.approx(period, abs=1e-13)
    assert intervals[2] == pytest.approx(period + 100e-12, abs=1e-13)
    assert intervals[3] == pytest.approx(period, abs=1e-13)
    assert edges[0] == pytest.approx(10e-9 + 7.5e-12, abs=1e-13)


def test_ten_cycle_reference_puts_seven_cycles_after_the_step():
    period = 1 / loop_phase.REFERENCE_HZ
    stop = 31e-9 + (loop_phase.TEN_CYCLES + 0.25) * period
    source, step_time = loop_phase.reference_source(31e-9, stop, 0.7)
    edges = rising_edges(source, 0.7)
    assert len(edges) == loop_phase.TEN_CYCLES + 1
    assert len([edge for edge in edges if edge > step_time]) == 8


# loop decks

def whole_deck(**settings):
    return loop_phase.loop_deck("header.sp", "cells.sp", "kit.sp", 0.7, (0.37, 0.29), 14, 2, 0.376, 0.45, 100,
                                "loop.txt", **settings)


def test_loop_deck_saves_the_same_vectors_without_extras():
    lines = whole_deck().splitlines()
    assert ".save v(ref) v(fb) v(vctrl) v(xdut.vtail) i(vsupply)" in lines
    assert "wrdata loop.txt v(ref) v(fb) v(vctrl) v(xdut.vtail) i(vsupply)" in lines


def test_ten_cycle_deck_saves_a_ring_phase_last():
    lines = whole_deck(extra=("v(ph0)",)).splitlines()
    assert ".save v(ref) v(fb) v(vctrl) v(xdut.vtail) i(vsupply) v(ph0)" in lines
    assert "wrdata loop.txt v(ref) v(fb) v(vctrl) v(xdut.vtail) i(vsupply) v(ph0)" in lines


def test_whole_deck_starts_in_lock():
    seeds = {"xdut.xvco.lift": 0.5123, "xdut.xvco.cm": 0.4987, "xdut.xvco.xstage1.tap2": 0.3012}
    lines = whole_deck(clamp_ns=9.5, seeds=seeds).splitlines()
    assert "vclamp_level clamp_level 0 0.376000" in lines
    assert "vclamp_on clamp_on 0 pwl(0 0.7 9.5000n 0.7 9.5200n 0)" in lines
    assert "Sclamp vctrl clamp_level clamp_on 0 bench_switch" in lines
    assert "Sheld0 xdut.vbn held0 start_on 0 bench_switch" in lines and "vheld0 held0 0 0.370000" in lines
    assert "Sheld2 xdut.xvco.lift held2 start_on 0 bench_switch" in lines and "vheld2 held2 0 0.512300" in lines
    assert "Stail xdut.vtail tail_level tail_on 0 bench_switch" in lines
    held = {line.split()[1]: line.split()[2] for line in lines if line.startswith("Sheld")}
    assert sorted(held) == ["xdut.vbn", "xdut.vbp", "xdut.xvco.lift"]
    # the taps are held until TAP_HOLD_NS, the varactor gates not at all
    assert f"vtap_on tap_on 0 pwl(0 0.7 {loop_phase.TAP_HOLD_NS}n 0.7 {loop_phase.TAP_HOLD_NS + 0.02}n 0)" in lines
    taps = {line.split()[1]: line.split()[2] for line in lines if line.startswith("Stap")}
    assert all(line.split()[3] == "tap_on" for line in lines if line.startswith("Stap"))
    levels = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("vtap")
              and not line.startswith("vtap_on")}
    assert len(taps) == 12 and not any("gate" in node for node in taps)
    assert levels[taps["xdut.xvco.xstage2.tap3"]] == pytest.approx(0.665)
    assert levels[taps["xdut.xvco.xstage1.tap2"]] == pytest.approx(0.3012)
    initial = " ".join(line for line in lines if line.startswith(".ic"))
    for node, level in seeds.items():
        assert f"v({node})={level:.5f}" in initial
        assert initial.count(f"v({node})=") == 1


def test_whole_deck_with_the_amplitude_loop_leaves_vtail_free():
    deck = whole_deck(vtail_clamp=False, hold_ns=8)
    assert "Stail" not in deck
    assert "vclamp_on clamp_on 0 0.7" in deck


def test_settling_deck_holds_stand_ins_for_the_oscillator_and_divider_only():
    deck = loop_phase.settle_deck("header.sp", "cells.sp", "kit.sp", 0.63, (0.37, 0.29), 3, 0.38,
                                  (4.9e9, 0.35, 7e9, 2e9), 100, "settle.txt", pump_on_ns=30)
    blocks = sorted([word for word in line.split() if "=" not in word][-1]
                    for line in deck.splitlines() if line.startswith("X"))
    assert blocks == ["bias", "charge_pump", "loop_filter", "oscillator_divided_behavioural", "pfd", "vctrl_monitor"]
    assert "f0=4.9e+09 kv=7e+09 v0=0.35000 kq=2e+09 ratio=16" in deck


# oscillator run reading

def test_read_run_gives_frequency_and_amplitude():
    times = [k * 2e-12 for k in range(5001)]
    plus = [0.5 + 0.1 * math.sin(2 * math.pi * 5e9 * t) for t in times]
    minus = [0.5 - 0.1 * math.sin(2 * math.pi * 5e9 * t) for t in times]
    vtail = [0.5] * len(times)
    columns = [times, plus, times, minus, times, vtail]
    frequency, amplitude, mean_tail, _, _ = oscillator.read_run(columns, 2e-9)
    assert frequency == pytest.approx(5e9, rel=1e-3)
    assert amplitude == pytest.approx(0.2, rel=0.02)
    assert mean_tail == pytest.approx(0.5)


def test_read_run_rejects_a_silent_ring():
    times = [k * 2e-12 for k in range(2001)]
    flat = [0.7] * len(times)
    with pytest.raises(ValueError):
        oscillator.read_run([times, flat, times, flat, times, flat], 1e-9)


# kit cell reduction

def reduced(cell):
    blocks = kitcells.read_blocks(os.path.join(CASES, "kit_cell.sp"))
    return kitcells.reduced(blocks, cell)


def test_reduction_merges_fingers_and_keeps_capacitance():
    lines = reduced("TESTINV")
    devices = [line for line in lines if line.startswith("N")]
    # the two nmos fingers share all four nets once the parasitic resistors are merged
    assert len(devices) == 2
    nmos = [line for line in devices if "nmos_rvt" in line][0]
    assert nmos.split()[1:5] == ["Y", "A", "VSS", "VSS"]
    assert nmos.endswith("nfin=6")
    capacitance = sum(float(line.split()[3]) for line in lines if line.startswith("Cp"))
    assert capacitance == pytest.approx(0.1e-15 + 0.2e-15 + 0.05e-15 + 0.01e-15, rel=1e-6)


def test_reduction_keeps_the_ports_and_drops_no_device():
    lines = reduced("TESTINV")
    assert lines[0] == ".subckt TESTINV VSS VDD A Y"
    pmos = [line for line in lines if "pmos_rvt" in line][0]
    assert pmos.split()[1:5] == ["Y", "A", "VDD", "VDD"]
    assert pmos.endswith("nfin=3")


def test_kitcells_fails_on_an_unknown_cell():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "kitcells.py"), "NOKIT_CELL"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_kitcells_fails_on_a_garbled_capacitance():
    with pytest.raises(SystemExit):
        kitcells.farads("0.1q")


# ngspice runs and their files

import ngspice_run  # noqa: E402


def test_run_returns_the_measures_of_a_good_deck(tmp_path):
    deck = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""
    values = ngspice_run.run(str(tmp_path), "good", deck)
    assert values["half"] == pytest.approx(0.75)
    assert ngspice_run.RUN_CPU["good"] >= 0


def test_run_past_its_limit_fails_and_is_stopped(tmp_path):
    deck = """* long
v1 a 0 sin(0 1 1g)
r1 a 0 1k
.tran 1p 100u
.end
"""
    with pytest.raises(ngspice_run.BenchError, match="limit"):
        ngspice_run.run(str(tmp_path), "long", deck, timeout=1)
    assert not ngspice_run.RUNNING


def test_run_fails_on_a_deck_that_does_not_simulate(tmp_path):
    deck = """* broken
v1 a 0 1
r1 a b 1k
x1 a b missing_subcircuit
.control
op
.endc
.end
"""
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.run(str(tmp_path), "broken", deck)


def test_need_names_the_run_when_a_measure_is_missing():
    with pytest.raises(ngspice_run.BenchError, match="run loop"):
        ngspice_run.need({"other": 1.0}, "supply", "loop")


def test_read_columns_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.read_columns(str(tmp_path / "none.txt"), "x")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 0.5\n2e-9 nonsense\n")
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.read_columns(str(garbled), "x")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.read_columns(str(empty), "x")


# vco bench deck settings

import re  # noqa: E402

import vco  # noqa: E402


def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")].split()
    return [(float(body[k][:-1]), float(body[k + 1])) for k in range(0, len(body), 2)]


def test_staircase_holds_each_level_in_its_window():
    source, windows = vco.staircase((0.25, 0.30, 0.35), 5.0, 3.0)
    assert windows == [(0.0, 5.0), (5.0, 8.0), (8.0, 11.0)]
    points = pwl_points(source)
    times = [moment for moment, _ in points]
    assert times == sorted(times)
    for (begin, end), level in zip(windows, (0.25, 0.30, 0.35)):
        inside = [value for moment, value in points if begin + 0.02 <= moment <= end]
        assert inside and all(value == level for value in inside)


class FakeContext:
    held = "/corner/held.sp"
    watch = "/corner/watch.sp"
    header = "/corner/header.spice"
    netlist = "/corner/cells.spice"
    kit = "/corner/kitcells.sp"
    bias = (0.37, 0.29)
    vdd = 0.7


def test_settings_give_every_parameter_the_deck_reads():
    text, windows = vco.settings(FakeContext(), "band3", 3, 0.51, 9.0, 2.5, levels=vco.POINTS, first_ns=5.0,
                                 level_ns=2.0)
    with open(vco.DECK) as deck:
        body = deck.read()
    expressions = " ".join(re.findall(r"\{([^}]*)\}", body))
    used = set(re.findall(r"(?<![0-9.])\b([a-z_][a-z_0-9]*)", expressions)) - {"floor", "abs"}
    defined = set(re.findall(r"^\.param (\w+) =", body, re.MULTILINE))
    given = set(re.findall(r"\b(\w+)=", " ".join(line for line in text.splitlines() if line.startswith(".param"))))
    assert defined == {"bit0", "bit1", "bit2", "bit3"}
    assert used - defined - {"vdd"} == given
    assert ".param band=3 " in text
    assert windows[-1] == (7.0, 9.0)
    assert "vcontrol vctrl 0 pwl(" in text
    assert "set wavefile=" in text
    assert ".ic v(xvco.xstage0.tap0)=" in text
    assert "v(xvco.lift)=" not in text
    assert ".tran 0.2p 9.0n 0.0n 2.5p\n" in text


def test_window_points_are_both_ends_and_vmid():
    assert vco.POINTS == (0.25, vco.VMID, 0.45)


PARENT_TEXT = """.subckt vco vctrl b0 vtail vdd vss
Xstage0 o0 o3 o1 o4 vctrl vtail lift en vdd vss ring_stage
Xcomparator outd outr vbn dectop decbottom vdd vss current_comparator
Xpump dectop decbottom hold en arm vbn vbp vtail vdd vss amp_pump
Cw_dectop dectop vss {cwire}
Cw_decbottom decbottom vss {cwire}
Cw_lift lift vss {cwire}
.ends vco
"""


def test_held_parent_leaves_out_the_comparator_and_the_pump():
    text = vco.held_parent(PARENT_TEXT)
    assert text.splitlines() == [".subckt vco_held vctrl b0 vtail vdd vss",
                                 "Xstage0 o0 o3 o1 o4 vctrl vtail lift en vdd vss ring_stage",
                                 "Cw_lift lift vss {cwire}", ".ends vco_held"]


def test_held_parent_of_the_project_vco_parses():
    with open(vco.PARENT) as source:
        text = vco.held_parent(source.read())
    assert "current_comparator" not in text and "amp_pump" not in text and "ring_stage" in text


@pytest.mark.parametrize("missing", ["Xpump", "Cw_decbottom", ".ends vco"])
def test_held_parent_refuses_a_parent_it_does_not_know(missing):
    text = "\n".join(line for line in PARENT_TEXT.splitlines() if not line.startswith(missing))
    with pytest.raises(vco.BenchError):
        vco.held_parent(text)


STATE = {"vdd": 0.7, "vtail": 0.43, "vbn": 0.37, "vctrl": 0.35, "b0": 0.0, "xvco.d0": 0.7, "xvco.xbands.bar0": 0.0,
         "xvco.lift": 0.512, "xvco.xstage0.gatep0": 0.441, "o0": 0.6, "xvco.xpump.land": 0.7,
         "xvco.xcomparator.first": 0.3, "xvco.dectop": 0.7, "xvco.det": 0.21}


def test_state_words_keep_the_free_nodes_only():
    words = dict(word[2:].split(")=") for word in vco.state_words(STATE))
    assert set(words) == {"xvco.lift", "xvco.xstage0.gatep0", "o0", "xvco.xpump.land", "xvco.xcomparator.first",
                          "xvco.dectop", "xvco.det"}
    assert float(words["xvco.lift"]) == pytest.approx(0.512)
    held = dict(word[2:].split(")=") for word in vco.state_words(STATE, held=True))
    assert set(held) == {"xvco.lift", "xvco.xstage0.gatep0", "o0", "xvco.det"}


def test_settings_from_a_state_take_its_lift_and_set_the_latches_near_lock():
    text, _ = vco.settings(FakeContext(), "band3", 3, 0.43, 9.0, 2.5, levels=vco.POINTS, first_ns=5.0, level_ns=2.0,
                           state=STATE)
    assert "v(xvco.lift)=0.512" in text and "v(xvco.xpump.entered)=0.7000" in text
    # the state's own latch node and the band code's nets are not taken
    assert "v(xvco.xpump.land)=0.7 " not in text + " " and "xvco.d0" not in text
    assert "xvco.xstage1.tap0" not in text


def test_held_settings_give_every_parameter_the_held_deck_reads():
    text, windows = vco.held_settings(FakeContext(), "preset0", 0, 0.35, [0.434, 0.56], 22.0, 5.0, first_ns=18.0,
                                      level_ns=4.0)
    with open(vco.HELD_DECK) as deck:
        body = deck.read()
    expressions = " ".join(re.findall(r"\{([^}]*)\}", body))
    used = set(re.findall(r"(?<![0-9.])\b([a-z_][a-z_0-9]*)", expressions)) - {"floor"}
    defined = set(re.findall(r"^\.param (\w+) =", body, re.MULTILINE))
    given = set(re.findall(r"\b(\w+)=", " ".join(line for line in text.splitlines() if line.startswith(".param"))))
    assert used - defined - {"vdd"} == given
    assert windows == [(0.0, 18.0), (18.0, 22.0)]
    assert "vheld vtail 0 pwl(0.000n 0.434 18.000n 0.434 18.020n 0.56 22.000n 0.56)" in text
    assert "vcontrol vctrl 0 0.35" in text
    assert ".include /corner/held.sp" in text
    assert ".save v(o0) v(o3) v(vtail) i(vsupply)" in text and "set state" not in text
    assert "v(xvco.lift)=" not in text and "xpump" not in text
    assert ".tran 0.2p 22.0n 0 5p\n" in text


def test_held_settings_that_keep_their_state_save_every_node():
    text, _ = vco.held_settings(FakeContext(), "preset1", 0, 0.35, [0.45], 4.0, 5.0, state=STATE, keep=True)
    assert ".save" not in text and "set state=state.raw" in text
    assert "v(xvco.lift)=0.512" in text and "xpump" not in text and "xcomparator" not in text


def test_start_level_is_the_last_one_read_above_the_band():
    levels = [0.70, 0.66, 0.62, 0.58]
    assert vco.start_level("watch", levels, {"level": 2, "above": 0}) == 0.66
    assert vco.start_level("watch", levels, {"level": 1, "above": 0}) == 0.70


def test_start_level_refuses_a_staircase_that_never_crosses_the_band_or_a_missing_reading():
    levels = [0.70, 0.66]
    with pytest.raises(vco.BenchError, match="run watch: the decisions read above the band down to"):
        vco.start_level("watch", levels, {"level": 2, "above": 1})
    with pytest.raises(vco.BenchError, match="do not read above the band at vtail 0.7000"):
        vco.start_level("watch", levels, {"level": 0, "above": 0})
    with pytest.raises(vco.BenchError, match="not one of the 2 levels"):
        vco.start_level("watch", levels, {"level": 1.5, "above": 0})
    with pytest.raises(vco.BenchError, match="measure level found nothing"):
        vco.start_level("watch", levels, {"above": 0})


def test_watched_held_settings_keep_the_comparator_and_step_through_the_levels():
    text, windows = vco.held_settings(FakeContext(), "preset_watch", 0, 0.35, [0.7, 0.66], 13.0, 5.0, first_ns=8.0,
                                      level_ns=5.0, watch=True)
    assert ".include /corner/watch.sp" in text
    assert ".param watch_levels=2 watch_first=8.000n watch_level=5.000n decision=1.0n" in text
    assert "v(xvco.dectop) v(xvco.decbottom)" in text.split(".save", 1)[1].splitlines()[0]
    quiet, _ = vco.held_settings(FakeContext(), "probe", 0, 0.35, [0.45], 3.0, 5.0)
    assert ".param watch_levels=0 " in quiet and ".include /corner/held.sp" in quiet


def test_held_parent_with_the_comparator_leaves_out_the_pump_alone():
    text = vco.held_parent(PARENT_TEXT, comparator=True)
    assert "Xcomparator" in text and "Cw_dectop" in text and "Xpump" not in text
    assert text.splitlines()[0] == ".subckt vco_held vctrl b0 vtail vdd vss"


def test_tuning_table_reads_every_point(tmp_path):
    bands = {
        0: [(2.0e9, 0.190, 0.430, 0.0), (2.2e9, 0.200, 0.431, 0.0), (2.3e9, 0.212, 0.432, 0.003)],
        1: [(None, 0.0, 0.430, 0.0), (2.4e9, 0.205, 0.436, 0.0), (2.6e9, 0.195, 0.433, 0.0)],
    }
    found = vco.tuning_table(str(tmp_path), bands)
    assert found["frequencies"] == [2.0e9, 2.2e9, 2.3e9, 2.4e9, 2.6e9]
    assert max(found["amplitude_errors"]) == pytest.approx(100.0)
    assert sorted(found["amplitude_errors"])[-2] == pytest.approx(6.0)
    # gains of 2 and 1 GHz/V in band 0; band 1 has a silent point and no ratio
    assert found["ratios"] == [pytest.approx(2.0)]
    assert found["ranges"] == [(2.0e9, 2.3e9), (2.4e9, 2.6e9)]
    assert found["drifting"] == 1 and max(found["vtails"]) == pytest.approx(0.436)
    lines = (tmp_path / "tuning.csv").read_text().splitlines()
    assert lines[0] == "band,vctrl_v,frequency_ghz,amplitude_mv,vtail_v"
    assert lines[1] == "0,0.25,2.0000,190.0,0.4300" and lines[4] == "1,0.25,,0.0,0.4300"


def test_uic_settings_start_as_after_power_up():
    text, _ = vco.settings(FakeContext(), "start", 3, 0.0, 50.0, 4.0, settle_every_ns=10.0, uic=True)
    assert ".tran 0.2p 50.0n 0.0n 4p uic\n" in text
    # both sides of each latch, the lift gates and the bias voltages are given
    assert "v(xvco.xpump.enteredb)=" in text and "v(xvco.lift)=" in text and "v(vbn)=" in text


def test_unsettled_counts_drifting_levels():
    still = [(5e9, 0.2, 0.5, 0.001), (5.1e9, 0.2, 0.5, -0.002)]
    drifting = still + [(5.2e9, 0.19, 0.49, -0.004)]
    assert vco.unsettled(still) == 0
    assert vco.unsettled(drifting) == 1
    # 0.25 mV/ns over the 2 ns window is 0.5 mV
    assert vco.unsettled(drifting, 0.0005) == 3


def test_step_is_a_share_of_the_period_within_the_cap():
    assert vco.step_for(5e9) == pytest.approx(1e12 / (vco.POINTS_PER_CYCLE * 5e9))
    assert vco.step_for(1e9) == vco.STEP_CAP_PS
    assert vco.step_for(8e9) < vco.step_for(5e9) <= vco.STEP_CAP_PS


def test_period_line_passes_through_both_bands():
    expected = vco.period_line((0, 2e9), (15, 6e9))
    assert len(expected) == 16
    assert expected[0] == pytest.approx(2e9)
    assert expected[15] == pytest.approx(6e9)
    periods = [1 / expected[band] for band in range(16)]
    steps = [later - earlier for earlier, later in zip(periods, periods[1:])]
    assert all(step == pytest.approx(steps[0]) for step in steps)


def test_ring_initial_conditions_sit_at_the_dividers():
    words = dict(word[2:].split(")=") for word in oscillator.ring_initial(0.7, "xdut.xvco", "xdut."))
    assert len(words) == 3 * 12 + 6 + 1 + 6
    for tap, share in enumerate((86.8 / 140.0, 102.2 / 140.0, 117.6 / 140.0, 133.0 / 140.0)):
        for stage in range(3):
            for node in ("tap", "gatep", "gaten"):
                assert float(words[f"xdut.xvco.xstage{stage}.{node}{tap}"]) == pytest.approx(0.7 * share, abs=1e-4)
    common = 0.7 * 0.72
    assert float(words["xdut.o0"]) - common == pytest.approx(common - float(words["xdut.o3"]), abs=1e-4)
    assert float(words["xdut.o0"]) > float(words["xdut.o3"])
    assert float(words["xdut.o1"]) == pytest.approx(common, abs=1e-4)


def test_pump_starts_latched_near_lock_and_cleared_from_a_rail():
    near = dict(word[2:].split(")=") for word in oscillator.ring_initial(0.7, "xvco"))
    rail = dict(word[2:].split(")=") for word in oscillator.ring_initial(0.7, "xvco", started=False))
    for node in ("ramp", "entered", "land"):
        assert float(near[f"xvco.xpump.{node}"]) == pytest.approx(0.7)
        assert float(rail[f"xvco.xpump.{node}"]) == 0.0
    for node in ("readyb", "enteredb", "landedb"):
        assert float(near[f"xvco.xpump.{node}"]) == 0.0
        assert float(rail[f"xvco.xpump.{node}"]) == pytest.approx(0.7)
    held = dict(word[2:].split(")=") for word in oscillator.ring_initial(0.7, "xvco", uic=False))
    assert "xvco.xpump.enteredb" not in held and float(held["xvco.xpump.entered"]) == pytest.approx(0.7)


def test_cases_follow_the_chatter_window_inside_the_run():
    cases = vco.Cases(True, 1e-6, 0.2e-6, -0.5e-6)
    text, _ = vco.settings(FakeContext(), "start", 13, 0.0, 480 + 200 + cases.span_ns(), 4.0, settle_every_ns=10.0,
                           hold_after_ns=200.0, uic=True, cases=cases)
    # the start may still settle up to 480 ns, and the deck runs every case after it
    assert "settle_limit=480.0n" in text
    assert ".param cases=1 drift_fast=1e-06 drift_slow=2e-07 droop_current=-5e-07" in text
    assert cases.span_ns() == pytest.approx(vco.FAST_DRIFT_NS + vco.SLOW_DRIFT_NS + vco.QUIET_NS + vco.SLEEP_NS
                                            + vco.WAKE_NS)
    quiet, _ = vco.settings(FakeContext(), "start", 0, 0.7, 480.0, 5.0, settle_every_ns=10.0)
    assert ".param cases=0 " in quiet and "settle_limit=480.0n" in quiet


def starts(first, second):
    return {"zero": {"handover": first}, "vdd": {"handover": second}}


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("first, second", [((1.2e-3, 8e-9), (-2.0e-3, 15e-9)), ((-2.0e-3, 15e-9), (1.2e-3, 8e-9))])
def test_start_hand_over_reports_the_worse_start_either_way(first, second, capsys):
    vco.report_handover(starts(first, second))
    found = figures(capsys.readouterr().out)
    assert found["start_remainder_mv"] == pytest.approx(2.0)
    assert found["start_settle_ns"] == pytest.approx(15.0)


def test_a_start_without_hand_over_is_flagged_and_gives_no_worst(capsys):
    vco.report_handover(starts((1.2e-3, 8e-9), "run start_band0_vdd: hand-over: the flag never rises"))
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert found["start_vdd_handover"] == 0 and found["start_zero_handover"] == 1
    assert "start_remainder_mv" not in found
    assert "never rises" in captured.err


def test_cases_report_the_correction_through_the_tail_gain(capsys):
    vco.report_cases({"correction": (-0.12e-3, 5e3), "wake": (0.4e-3, -12e6)}, 8.64e9)
    found = figures(capsys.readouterr().out)
    assert found["correction_mv"] == pytest.approx(0.12)
    # 0.12 mV at 8.64 GHz/V
    assert found["correction_mhz"] == pytest.approx(1.0368)
    assert found["wake_vtail_mv"] == pytest.approx(0.4)
    assert found["wake_error_mhz"] == pytest.approx(-12.0)


def test_cases_that_did_not_run_are_flagged(capsys):
    vco.report_cases("run start_band13_zero: the start has not settled", 8.64e9)
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert found == {"correction_found": 0, "wake_read": 0}
    assert "has not settled" in captured.err


def slow_drift_trace(step, switch_ns=300.0, at_ns=330.0):
    """vtail under the slow drift after the switch, with one step at at_ns spread over 2.5 ns."""
    drift = vco.SLOW_DRIFT_V_PER_NS * 1e9
    count = 20001
    times = [(switch_ns - 20 + 100 * index / (count - 1)) * 1e-9 for index in range(count)]
    values = [0.43 + drift * moment + step * min(max((moment - at_ns * 1e-9) / 2.5e-9, 0.0), 1.0)
              for moment in times]
    return times, values


def correction_values(switch_ns=300.0):
    return {"cases_begin": 260e-9, "drift_switch": switch_ns * 1e-9}


def test_correction_is_read_after_the_switch_with_its_sign():
    cases = vco.Cases(True, 4e-6, 0.2e-6, 0.0)
    times, values = slow_drift_trace(-0.12e-3)
    step, drift = vco.read_correction("start", times, values, correction_values(), cases)
    assert step == pytest.approx(-0.12e-3, rel=0.05)
    assert drift == pytest.approx(vco.SLOW_DRIFT_V_PER_NS * 1e9, rel=0.05)


def test_a_correction_with_the_drift_or_none_at_all_is_named():
    cases = vco.Cases(True, 4e-6, 0.2e-6, 0.0)
    times, values = slow_drift_trace(0.12e-3)
    assert "no correction" in vco.read_correction("start", times, values, correction_values(), cases)
    times, values = slow_drift_trace(0.0)
    assert "no correction" in vco.read_correction("start", times, values, correction_values(), cases)


def test_a_fast_drift_that_never_met_the_pump_is_named():
    cases = vco.Cases(True, 4e-6, 0.2e-6, 0.0)
    times, values = slow_drift_trace(-0.12e-3)
    switch = 260.0 + vco.FAST_DRIFT_NS
    found = vco.read_correction("start", times, values, {"cases_begin": 260e-9, "drift_switch": switch * 1e-9}, cases)
    assert "without a correction" in found
    # the span is named in mV of vtail: 80 ns at 0.1 mV/ns
    assert "crossed 8 mV" in found


def test_cases_without_the_switch_time_did_not_run():
    found = vco.read_cases("start", [[0.0, 1.0]] * 8, {"cases_begin": 1e-7, "sleep_begin": 2e-7, "wake_begin": 3e-7},
                           vco.Cases(True))
    assert "drift_switch" in found


@pytest.mark.parametrize("first, expected", [(0, [0, 1, 2, 3, 4]), (2, [2, 3, 4, 0, 1])])
def test_operating_point_methods_start_at_the_corners_first_and_try_every_one(first, expected):
    assert vco.method_order(first) == expected


def test_only_the_last_method_guesses_the_buffer_nodes():
    guessed = vco.operating_point(vco.BUFFER_GUESS_METHOD, 0.7)
    assert guessed.startswith(".option rshunt=1e10\n.nodeset ")
    assert "v(xbuffer5.tail)=0.168" in guessed and "v(xbuffer0.amp)=0.371" in guessed
    assert all(".nodeset" not in vco.operating_point(method, 0.7) for method in range(vco.BUFFER_GUESS_METHOD))


def test_pump_and_reference_lines():
    still = loop_phase.pump_and_reference(None, None, 0.7)
    assert still[:2] == ["vpump_en pump_en 0 0", "vreference source 0 0"]
    assert still[2:] == [f"Rsource source ref {loop_phase.SOURCE_OHMS}", f"Cwire_ref ref 0 {loop_phase.WIRE_FF}f"]
    rising = loop_phase.pump_and_reference(30.0, "vreference source 0 pwl(0 0)", 0.7)
    assert rising[:2] == ["vpump_en pump_en 0 pwl(0 0 30.0000n 0 30.0200n 0.7)", "vreference source 0 pwl(0 0)"]


def test_transient_table_counts_time_from_the_step(tmp_path):
    path = tmp_path / "transient.csv"
    loop_phase.write_transient(str(path), [(10e-9, 5e-12), (13.2e-9, -100e-12)], 13e-9)
    assert path.read_text() == "time_ns,error_ps\n-3.000,5.00\n0.200,-100.00\n"


# start in lock

def filter_levels(fixed, errors, current, capacitors):
    """vctrl and the zero's node of a filter that takes fixed plus current times each edge's error at the edge."""
    times = [k * 5e-12 for k in range(int(45e-9 / 5e-12))]
    vctrl, zero = [], []
    for moment in times:
        charge = sum(fixed + current * error for edge, error in errors if edge <= moment)
        since = [moment - edge for edge, _ in errors if edge <= moment]
        # each pulse lands on Cp and relaxes into Cz within a quarter of the cycle
        kick = 1e-3 * math.exp(-since[-1] / 0.1e-9) if since else 0.0
        level = 0.376 + charge / sum(capacitors)
        vctrl.append(level + kick)
        zero.append(level - kick * capacitors[1] / capacitors[0])
    return times, vctrl, zero


@pytest.mark.parametrize("fixed", [88.2e-18, -88.2e-18])
def test_fixed_charge_error_takes_the_edge_charge_off(fixed):
    # 88.2 aC a cycle balanced by 8 uA with the feedback 11.0 ps early, read while the edges drift
    capacitors = (14e-12, 0.7e-12)
    errors = [(1e-9 + k * 3.2e-9, -0.4e-12 * k) for k in range(13)]
    times, vctrl, zero = filter_levels(fixed, errors, 8e-6, capacitors)
    error, charge = loop_phase.fixed_charge_error(times, vctrl, zero, errors, 1, capacitors, 8e-6)
    assert charge == pytest.approx(fixed, rel=0.01)
    assert error == pytest.approx(-fixed / 8e-6, rel=0.01)


def test_fixed_charge_error_needs_three_cycles():
    times = [k * 1e-11 for k in range(1000)]
    flat = [0.35] * len(times)
    errors = [(1e-9, 0.0), (4.2e-9, 0.0), (7.4e-9, 0.0)]
    with pytest.raises(ValueError, match="whole reference cycles"):
        loop_phase.fixed_charge_error(times, flat, flat, errors, 1, (14e-12, 0.7e-12), 8e-6)


def test_start_failures_name_each_budget_either_way():
    assert loop_phase.start_failures("ten_cycle", 1.9e-3, -4.9e-12) == []
    assert loop_phase.start_failures("ten_cycle", -1.9e-3, 4.9e-12) == []
    failures = loop_phase.start_failures("settle", -2.1e-3, 5.1e-12)
    assert len(failures) == 2 and all(failure.startswith("run settle:") for failure in failures)
    assert "-2.10 mV" in failures[0] and "+5.10 ps" in failures[1]
    assert len(loop_phase.start_failures("settle", 2.1e-3, -1e-12)) == 1


def test_supply_power_over_whole_cycles():
    times = [k * 1e-11 for k in range(1001)]
    current = [-1e-3 if k < 500 else -3e-3 for k in range(1001)]
    columns = [times, [0.0] * 1001] * 4 + [times, current]
    assert loop_phase.supply_power(columns, 1e-9, 4e-9, 0.7) == pytest.approx(0.7e-3, rel=1e-3)
    assert loop_phase.supply_power(columns, 1e-9, 9e-9, 0.7) == pytest.approx(1.4e-3, rel=1e-2)
    with pytest.raises(loop_phase.BenchError, match="supply current"):
        loop_phase.supply_power(columns, 1e-9, 20e-9, 0.7)


def test_reference_delay_from_the_pulse_start():
    times = [k * 1e-12 for k in range(4000)]
    start = loop_phase.REFERENCE_PULSE_NS * 1e-9
    ramp = [0.0 if t < start + 10e-12 else min(0.7, 0.7 * (t - start - 10e-12) / 20e-12) for t in times]
    delay = loop_phase.reference_delay([times, ramp, times, [0.0] * 4000], "settle_align", 0.7)
    assert delay == pytest.approx(20e-12, abs=0.5e-12)
    with pytest.raises(loop_phase.BenchError, match="run settle_align"):
        loop_phase.reference_delay([times, [0.0] * 4000, times, [0.0] * 4000], "settle_align", 0.7)


def test_mode_argument_is_checked():
    script = os.path.join(ROOT, "bench", "loop_phase.py")
    result = subprocess.run([sys.executable, script, "hole"], capture_output=True, text=True)
    assert result.returncode != 0 and "usage" in result.stderr


def test_trim_moves_vctrl_by_the_divided_period_at_the_local_gain():
    # a divided period 1% long is 50 MHz slow at 5 GHz, 10 mV at 5 GHz/V
    slow = loop_phase.RATIO / (loop_phase.TARGET_HZ - 50e6)
    fast = loop_phase.RATIO / (loop_phase.TARGET_HZ + 50e6)
    assert loop_phase.trimmed_vctrl("ten_open", 0.35, slow, 5e9) == pytest.approx(0.36)
    assert loop_phase.trimmed_vctrl("ten_open", 0.35, fast, 5e9) == pytest.approx(0.34)
    with pytest.raises(loop_phase.BenchError, match="run ten_trim"):
        loop_phase.trimmed_vctrl("ten_trim", 0.44, loop_phase.RATIO / (loop_phase.TARGET_HZ - 100e6), 5e9)


# band search of the loop's preset

def preset_entries(scale=1.0, gain=5e9):
    """Model parameter entries of a tuning that rises 0.3 GHz a band and gain in every band."""
    entries = {"vtail_v": 0.42, "ring_lift_v": 0.52, "ring_cm_v": 0.41, "ring_outputs_v": 0.43}
    for band in range(16):
        for vctrl in (0.30, 0.35, 0.40):
            entries[f"tuning_b{band}_v{round(vctrl * 1000)}_hz"] = scale * (1.0e9 + 0.3e9 * band + gain * (vctrl - 0.35))
    return entries


def test_lock_preset_takes_the_searched_band_and_solves_its_tuning():
    # 5 GHz lies 1/3 of a band above band 13 at vmid, so the search picks band 13 and vctrl 0.37 V
    band, vctrl, gain, vtail, curve, seeds = loop_phase.lock_preset(preset_entries())
    assert band == 13
    assert vctrl == pytest.approx(0.35 + 0.1e9 / 5e9)
    assert gain == pytest.approx(5e9)
    assert vtail == 0.42
    assert curve[1] == 0.35 and curve[3] == pytest.approx(0.0, abs=1e-3)
    assert seeds["xdut.xvco.lift"] == 0.52 and seeds["xdut.xvco.cm"] == 0.41
    assert seeds["xdut.o0"] == pytest.approx(0.48) and seeds["xdut.o3"] == pytest.approx(0.38)
    assert seeds["xdut.o1"] == pytest.approx(0.43)


def test_lock_preset_curve_passes_through_the_tuned_points():
    entries = preset_entries()
    entries["tuning_b13_v300_hz"] -= 20e6
    entries["tuning_b13_v400_hz"] += 30e6
    _, _, _, _, (frequency, control, gain, curvature), _ = loop_phase.lock_preset(entries)
    for vctrl in (0.30, 0.35, 0.40):
        assert frequency + gain * (vctrl - control) + curvature * (vctrl - control) ** 2 == pytest.approx(
            entries[f"tuning_b13_v{round(vctrl * 1000)}_hz"])


def test_lock_preset_follows_a_slower_corner():
    band, _, _, _, _, _ = loop_phase.lock_preset(preset_entries(0.9))
    assert band == 15


def test_lock_preset_names_a_missing_entry_and_a_target_outside_the_window():
    entries = preset_entries()
    del entries["tuning_b13_v400_hz"]
    with pytest.raises(loop_phase.BenchError, match="tuning_b13_v400_hz"):
        loop_phase.lock_preset(entries)
    # at 1 GHz/V the target 0.149 GHz above band 13's vmid needs vctrl 0.499 V
    with pytest.raises(loop_phase.BenchError, match="outside the window"):
        loop_phase.lock_preset(preset_entries(gain=1e9), target=1.0e9 + 0.3e9 * 13 + 0.149e9)
    entries = preset_entries()
    del entries["ring_cm_v"]
    with pytest.raises(loop_phase.BenchError, match="ring_cm_v"):
        loop_phase.lock_preset(entries)


def write_parameter_file(path, fingerprint, extra=""):
    lines = ["# generated by a test", f"# {model.FINGERPRINT_TEXT}{fingerprint}"]
    lines += [f"{name} = {value}" for name, value in preset_entries().items()]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_read_parameters_gives_the_entries_and_the_fingerprint(tmp_path):
    path = tmp_path / "params.txt"
    write_parameter_file(path, "ab12")
    entries, found = model.read_parameters(str(path))
    assert found == "ab12"
    assert entries["ring_lift_v"] == 0.52 and entries["tuning_b13_v350_hz"] == pytest.approx(4.9e9)


def test_read_parameters_refuses_an_unparsed_line_and_a_missing_file(tmp_path):
    path = tmp_path / "params.txt"
    write_parameter_file(path, "ab12", "vtail_v = high\n")
    with pytest.raises(model.BenchError, match="params.txt:.*unparsed"):
        model.read_parameters(str(path))
    write_parameter_file(path, "ab12", "no equals sign\n")
    with pytest.raises(model.BenchError, match="unparsed"):
        model.read_parameters(str(path))
    with pytest.raises(model.BenchError, match="does not exist"):
        model.read_parameters(str(tmp_path / "missing.txt"))
    write_parameter_file(path, "ab12")
    text = path.read_text().replace(model.FINGERPRINT_TEXT, "")
    path.write_text(text)
    assert model.read_parameters(str(path))[1] is None


def test_fingerprint_follows_the_header_and_the_sources(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param cwire=1.5e-16\n")
    first = model.fingerprint(str(header))
    assert first == model.fingerprint(str(header))
    header.write_text("* tt\n.param cwire=3e-16\n")
    second = model.fingerprint(str(header))
    assert second != first
    root = tmp_path / "root"
    for name in model.FINGERPRINT_FILES + ("spice/ring_stage.sp",):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(name)
    monkeypatch.setattr(model, "ROOT", str(root))
    third = model.fingerprint(str(header))
    (root / "spice" / "ring_stage.sp").write_text("Rload outp vdd 451")
    assert model.fingerprint(str(header)) not in (third, second)


def test_fingerprint_covers_every_bench_module_and_deck_that_the_model_bench_reads():
    bench = os.path.join(ROOT, "bench")
    local = {name[:-3] for name in os.listdir(bench) if name.endswith(".py")}
    found, queue = set(), ["model"]
    while queue:
        module = queue.pop()
        if module in found:
            continue
        found.add(module)
        with open(os.path.join(bench, module + ".py")) as source:
            text = source.read()
        for name in local:
            if f"import {name}" in text or f"from {name} import" in text:
                queue.append(name)
        for deck in re.findall(r'"bench", "([a-z_]+\.sp)"', text):
            assert f"bench/{deck}" in model.FINGERPRINT_FILES, deck
    for module in found:
        assert f"bench/{module}.py" in model.FINGERPRINT_FILES, module


def test_preset_refuses_a_parameter_file_of_other_sources(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n")
    path = tmp_path / "params_ss.txt"
    monkeypatch.setattr(loop_phase.model, "parameter_file", lambda corner: str(path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    write_parameter_file(path, "0" * 64)
    with pytest.raises(loop_phase.BenchError, match="other sources or another corner"):
        loop_phase.preset(str(tmp_path), (str(header), None, None, 0.665, None))
    write_parameter_file(path, model.fingerprint(str(header)))
    (band, vctrl, _, _, _, _), entries = loop_phase.preset(str(tmp_path), (str(header), None, None, 0.665, None))
    assert band == 13 and entries["ring_cm_v"] == 0.41


def test_stopped_on_step_reads_the_run_log(tmp_path):
    (tmp_path / "stopped.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.8e-09\n")
    (tmp_path / "other.log").write_text("Error: singular matrix\n")
    assert loop_phase.stopped_on_step(str(tmp_path), "stopped")
    assert not loop_phase.stopped_on_step(str(tmp_path), "other")
    assert not loop_phase.stopped_on_step(str(tmp_path), "missing")
