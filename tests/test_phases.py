import csv
import math
import os
import statistics
import struct
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402
import phases  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

PERIOD = 200e-12


def phase_edges(spacings, cycles=10, period=PERIOD, first=1e-9, starts=None):
    """Rising edges of each phase for fixed spacings in degrees, each list from its own start."""
    offsets = [sum(spacings[:k]) / 360 * period for k in range(len(spacings))]
    edges = []
    for k, offset in enumerate(offsets):
        times = [first + cycle * period + offset for cycle in range(cycles)]
        if starts is not None:
            times = [moment for moment in times if moment >= starts[k]]
        edges.append(times)
    return edges


# spacing of the six phases

def test_equal_phases_read_60_degrees():
    spacings, period = measure.phase_spacings(phase_edges([60] * 6))
    assert spacings == pytest.approx([60] * 6, abs=1e-9)
    assert period == pytest.approx(PERIOD)


def test_unequal_spacings_in_degrees_not_radians_or_half_cycles():
    wanted = [50, 70, 60, 55, 65, 60]
    spacings, _ = measure.phase_spacings(phase_edges(wanted))
    assert spacings == pytest.approx(wanted, abs=1e-9)


def test_last_spacing_wraps_to_the_next_cycle():
    # ph5 sits 2 degrees before the next ph0, and every list starts at a different point of the cycle
    wanted = [60, 60, 60, 60, 118, 2]
    starts = [1.15e-9, 1.0e-9, 1.05e-9, 1.1e-9, 1.12e-9, 1.13e-9]
    spacings, _ = measure.phase_spacings(phase_edges(wanted, starts=starts))
    assert spacings == pytest.approx(wanted, abs=1e-9)
    assert sum(spacings) == pytest.approx(360)


def test_swapped_phases_fail():
    edges = phase_edges([60] * 6)
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(ValueError, match="not in order"):
        measure.phase_spacings(edges)


def test_reversed_order_fails():
    edges = phase_edges([60] * 6)
    with pytest.raises(ValueError, match="not in order"):
        measure.phase_spacings([edges[0]] + edges[:0:-1])


def test_missing_edge_fails():
    edges = phase_edges([60] * 6)
    del edges[3][4]
    with pytest.raises(ValueError, match="not in order"):
        measure.phase_spacings(edges)


def test_only_the_last_cycles_count():
    early = phase_edges([50, 70, 60, 60, 60, 60], cycles=5)
    late = phase_edges([60] * 6, cycles=6, first=1e-9 + 5 * PERIOD)
    edges = [a + b for a, b in zip(early, late)]
    spacings, _ = measure.phase_spacings(edges, cycles=4)
    assert spacings == pytest.approx([60] * 6, abs=1e-9)
    with pytest.raises(ValueError, match="complete cycles"):
        measure.phase_spacings(edges, cycles=20)


@pytest.mark.parametrize("edges", [
    [],
    [[1e-9, 2e-9]],
    [[1e-9, 2e-9], []],
    [[1e-9, float("nan")], [1.5e-9, 2.5e-9]],
    [[2e-9, 1e-9], [1.5e-9, 2.5e-9]],
    [["1e-9", 2e-9], [1.5e-9, 2.5e-9]],
    [[1e-9], [1.5e-9]],
])
def test_missing_or_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        measure.phase_spacings(edges)


def test_rms_of_the_spacing_errors():
    assert measure.spacing_error_rms([[61, 59, 60, 60, 62, 58]], 60) == pytest.approx(math.sqrt(10 / 6))
    assert measure.spacing_error_rms([[60] * 6, [63] * 6], 60) == pytest.approx(math.sqrt(4.5))
    with pytest.raises(ValueError):
        measure.spacing_error_rms([], 60)
    with pytest.raises(ValueError):
        measure.spacing_error_rms([[60, float("inf")]], 60)


# worst of the seeds

def test_worst_spacing_either_side_in_both_orders():
    assert phases.spacing_worst_deg([[57, 61], [62, 60]]) == pytest.approx(3)
    assert phases.spacing_worst_deg([[62, 60], [57, 61]]) == pytest.approx(3)
    assert phases.spacing_worst_deg([[64, 61], [57, 60]]) == pytest.approx(4)


def test_worst_amplitude_either_side_in_both_orders():
    assert phases.amplitude_error_pct([0.190, 0.214]) == pytest.approx(7)
    assert phases.amplitude_error_pct([0.214, 0.190]) == pytest.approx(7)
    assert phases.amplitude_error_pct([0.184, 0.206]) == pytest.approx(8)
    with pytest.raises(ValueError):
        phases.amplitude_error_pct([])


# seeds and mismatch netlists

NETLIST = """* cells
.subckt stage inp outp vdd vss
Rload outp vdd {3k*rscale}
Npair outp inp tail vss nmos_slvt nfin=16 l=20n
Ntail tail vdd vss vss nmos_lvt nfin=4 l=40n
.ends stage

.subckt bias en vbn vbp vdd vss
Nref vbn vbn vss vss nmos_lvt nfin=1 l=40n
.ends bias

.subckt cml2cmos inp inn out en vbn vdd vss
Nin out inp vss vss nmos_lvt nfin=9 l=20n
.ends cml2cmos

.subckt current_comparator outd outr dectop decbottom vdd vss
Rloadd outd vdd {1.5k*rscale}
Rloadr outr vdd {1.5k*rscale}
Rsecond x2 vdd {2.87k*rscale}
Nsecond x2 outd dectop vss nmos_sram nfin=8 l=20n
.ends current_comparator

.subckt amp_pump dectop decbottom vtail vdd vss
Nhold vtail dectop vss vss nmos_lvt nfin=2 l=20n
.ends amp_pump
"""

VCO = """.subckt vco a b vdd vss
Xstage0 a b vdd vss stage
Xstage1 b a vdd vss stage
Xcomparator a b top bottom vdd vss current_comparator
Xpump top bottom tail vdd vss amp_pump
Xstage2 a b vdd vss stage
.ends vco
"""


def offsets(text, device):
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
        elif words and words[0] == device:
            value = [word for word in words if word.startswith("delvtrand=")]
            found[current] = float(value[0].split("=")[1]) if value else None
    return found


def test_every_stage_and_buffer_gets_its_own_offsets():
    text = phases.seed_netlist(NETLIST, VCO, 3)
    pairs = offsets(text, "Npair")
    copies = {name: value for name, value in pairs.items() if name.startswith("phases_vco")}
    assert len(copies) == 3 and len(set(copies.values())) == 3
    buffers = offsets(text, "Nin")
    copies = [value for name, value in buffers.items() if name.startswith("phases_buffer")]
    assert len(copies) == 6 and len(set(copies)) == 6
    assert "Xstage0 a b vdd vss phases_vco_stage0" in text


def test_nominal_copy_has_no_offsets_and_keeps_the_cells():
    text = phases.seed_netlist(NETLIST, VCO, None)
    assert "delvtrand" not in text
    assert ".subckt phases_buffer5 inp inn out en vbn vdd vss" in text
    assert text.startswith(NETLIST)


def test_seeds_repeat_and_differ():
    assert phases.seed_netlist(NETLIST, VCO, 7) == phases.seed_netlist(NETLIST, VCO, 7)
    assert phases.seed_netlist(NETLIST, VCO, 7) != phases.seed_netlist(NETLIST, VCO, 8)


def test_offset_sigma_falls_with_the_root_of_the_fin_count():
    one, sixteen = [], []
    for seed in range(300):
        text = phases.seed_netlist(NETLIST, VCO, seed)
        one.append(offsets(text, "Nref")["phases_bias"])
        sixteen += [value for name, value in offsets(text, "Npair").items() if name.startswith("phases_vco")]
    assert statistics.pstdev(one) == pytest.approx(0.015, rel=0.15)
    assert statistics.pstdev(sixteen) == pytest.approx(0.015 / 4, rel=0.15)


def test_device_without_fin_count_fails():
    with pytest.raises(BenchError, match="fin count"):
        phases.seed_netlist(NETLIST.replace("nfin=9 ", ""), VCO, 1)


def test_unclosed_subcircuit_fails():
    with pytest.raises(BenchError, match="no .ends"):
        phases.seed_netlist(NETLIST.replace(".ends cml2cmos", ""), VCO, 1)


def test_missing_block_fails():
    with pytest.raises(BenchError, match="cml2cmos"):
        phases.seed_netlist(NETLIST.replace("cml2cmos", "other"), VCO, 1)


def test_seed_list_must_hold_twenty_distinct_seeds():
    phases.check_seeds(list(range(20)))
    assert phases.SEEDS == list(range(20))
    with pytest.raises(BenchError):
        phases.check_seeds(list(range(19)))
    with pytest.raises(BenchError):
        phases.check_seeds(list(range(19)) + [3])


# state handed from one run to the next

def raw_file(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as out:
        out.write(("\n".join(header) + "\nBinary:\n").encode())
        for row in rows:
            out.write(struct.pack(f"<{len(row)}d", *row))


def test_state_is_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    raw_file(path, ["time", "v(a)", "v(x1.b)", "v(n.x1.m#di)"], [[0, 0.1, 0.2, 0.3], [1e-9, 0.4, 0.5, 0.6]])
    assert phases.read_state(str(path), "run") == {"a": 0.4, "x1.b": 0.5}


def test_missing_or_short_state_fails(tmp_path):
    with pytest.raises(BenchError, match="seed4"):
        phases.read_state(str(tmp_path / "none.raw"), "seed4")
    path = tmp_path / "short.raw"
    raw_file(path, ["time", "v(a)"], [[0, 0.1]], points=2)
    with pytest.raises(BenchError, match="shorter"):
        phases.read_state(str(path), "seed4")
    path.write_bytes(b"garbage")
    with pytest.raises(BenchError, match="not a binary raw"):
        phases.read_state(str(path), "seed4")


# figures of one run

def ring_waves(spacings, cycles=20, points=40):
    times, waves = [], {key: [] for key in phases.COLUMNS}
    offsets = [sum(spacings[:k]) / 360 for k in range(6)]
    for index in range(cycles * points):
        moment = index * PERIOD / points
        times.append(moment)
        for k in range(6):
            angle = 2 * math.pi * (moment / PERIOD - offsets[k])
            waves[f"ph{k}"].append(0.35 + 0.35 * math.sin(angle))
            waves[f"o{k}"].append(0.5 + 0.1 * math.sin(angle))
        waves["vtail"].append(0.5)
    return times, waves


def test_figures_of_a_synthetic_run():
    times, waves = ring_waves([55, 65, 60, 60, 60, 60])
    result = phases.figures("seed2", times, waves, 0.7, 0.0, times[-1])
    assert result["spacings"] == pytest.approx([55, 65, 60, 60, 60, 60], abs=0.05)
    assert result["frequency"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert result["amplitudes"] == pytest.approx([0.2] * 3, rel=0.01)


def test_ring_spacings_from_the_differential_crossings():
    # each pair of opposite nodes stays 180 degrees apart, so the ring reads the same spacings
    times, waves = ring_waves([50, 70, 60, 50, 70, 60])
    result = phases.figures("seed5", times, waves, 0.7, 0.0, times[-1])
    assert result["ring_spacings"] == pytest.approx([50, 70, 60, 50, 70, 60], abs=0.05)


def test_figures_name_the_run_when_a_phase_is_still():
    times, waves = ring_waves([60] * 6)
    waves["ph4"] = [0.0] * len(times)
    with pytest.raises(BenchError, match="run seed11"):
        phases.figures("seed11", times, waves, 0.7, 0.0, times[-1])


def pump_state(started):
    state = {"vtail": 0.5, "o0": 0.6}
    for node, value in {"ramp": 0.7, "readyb": 0.0, "entered": 0.7, "enteredb": 0.0, "land": 0.7,
                        "landedb": 0.0, "started": started}.items():
        state[f"xvco.xpump.{node}"] = value
    return state


def test_armed_state_clears_the_latch_and_timer_and_keeps_the_rest():
    state = phases.armed(pump_state(0.7), 0.7)
    assert state["xvco.xpump.entered"] == 0 and state["xvco.xpump.land"] == 0
    assert state["xvco.xpump.enteredb"] == 0.7 and state["xvco.xpump.landedb"] == 0.7
    assert state["xvco.xpump.ramp"] == 0.7 and state["xvco.xpump.readyb"] == 0
    assert state["vtail"] == 0.5 and state["o0"] == 0.6
    assert not phases.start_over(state, 0.7)


def test_armed_state_needs_every_start_node():
    state = pump_state(0.7)
    del state["xvco.xpump.landedb"]
    with pytest.raises(phases.BenchError, match="6 of the pump's 7"):
        phases.armed(state, 0.7)


def test_start_is_over_once_the_landing_timer_has_tripped():
    assert phases.start_over(pump_state(0.7), 0.7)
    assert not phases.start_over(pump_state(0.0), 0.7)
    state = pump_state(0.7)
    del state["xvco.xpump.started"]
    with pytest.raises(phases.BenchError, match="0 of the pump's 1"):
        phases.start_over(state, 0.7)


def test_pumping_shares_count_both_decisions_agreeing():
    times = [k * 1e-9 for k in range(11)]
    # inside the band and turned over are idle; both low pump up, both high pump down
    top = [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.0, 0.7, 0.7, 0.0, 0.0]
    bottom = [0.7, 0.7, 0.7, 0.7, 0.7, 0.0, 0.0, 0.0, 0.0, 0.7, 0.7]
    assert phases.pumping_shares(times, top, bottom, 0.7, 0.0) == pytest.approx((0.2, 0.2))
    assert phases.pumping_shares(times, top, [0.0] * 11, 0.7, 0.0) == pytest.approx((0.6, 0.0))
    assert phases.pumping_shares(times, [0.7] * 11, bottom, 0.7, 0.0) == pytest.approx((0.0, 0.6))
    with pytest.raises(phases.BenchError, match="no samples"):
        phases.pumping_shares(times, top, bottom, 0.7, 11e-9)


def test_ring_amplitudes_read_each_stage_and_zero_for_a_still_stage():
    times, waves = ring_waves([60] * 6)
    waves["o1"] = [0.5] * len(times)
    waves["o4"] = [0.5 + 0.01 * math.sin(2 * math.pi * moment / PERIOD) for moment in times]
    amplitudes = phases.ring_amplitudes("seed3", times, waves, 0.0, times[-1])
    assert amplitudes[0] == pytest.approx(0.2, rel=0.01) and amplitudes[2] == pytest.approx(0.2, rel=0.01)
    assert amplitudes[1] == 0.0
    with pytest.raises(phases.BenchError, match="run seed3"):
        phases.ring_amplitudes("seed3", times, waves, times[-1] + 1e-9, times[-1] + 2e-9)


# settling of the free amplitude loop

def part_waves(amplitudes, vtails, points=40, cycles=50, vtail_at=None):
    """One part's saved window: stage amplitudes stepping from the first to the second half, and vtail
    ramping over the last 40 cycles so that its means over the two 20-cycle windows are the two vtails."""
    times, waves = [], {key: [] for key in phases.COLUMNS}
    total = points * cycles
    slope = (vtails[1] - vtails[0]) / 20
    for index in range(total):
        moment = index * PERIOD / points
        half = 0 if index < total // 2 else 1
        cycle = max(10.0, moment / PERIOD)
        times.append(moment)
        for k in range(6):
            angle = 2 * math.pi * (moment / PERIOD - k / 6)
            waves[f"o{k}"].append(0.5 + amplitudes[half] / 2 * math.sin(angle))
            waves[f"ph{k}"].append(0.35 + 0.35 * math.sin(angle))
        waves["vtail"].append(vtails[0] + slope * (cycle - 20) if vtail_at is None else vtail_at(moment / PERIOD))
        waves["dectop"].append(0.0)
        waves["decbottom"].append(0.0)
        waves["lift"].append(0.5 - 0.01 * half)
    return times, waves


def run_parts(monkeypatch, parts, started=0.7, arm=False, count=5):
    """settled_run over scripted parts, each (amplitudes of its two windows, vtails of its two windows)."""
    script = iter(parts)
    calls = []

    def simulate(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state=None, vtail=None):
        calls.append(dict(state))
        amplitudes, vtails = next(script)
        times, waves = part_waves(amplitudes, vtails)
        return times, waves, dict(pump_state(started), vtail=vtails[1])

    monkeypatch.setattr(phases, "MEASURE_NS", PERIOD * 20 / 1e-9)
    monkeypatch.setattr(phases, "simulate", simulate)
    result = phases.settled_run("", "nominal", (None, None, 0.7, None), "", 0, 0.35, pump_state(started), arm, count)
    return result, calls


def test_a_quiet_part_settles_at_once(monkeypatch):
    # a run going on from a running loop takes parts of NEXT_PART_NS
    result, calls = run_parts(monkeypatch, [((0.2, 0.2), (0.45, 0.45))])
    assert result["simulated"] == phases.NEXT_PART_NS and len(calls) == 1
    assert result["amplitudes"] == pytest.approx([0.2] * 3, rel=0.01)
    assert calls[0]["xvco.xpump.started"] == 0.7


def test_a_part_still_trickling_has_not_settled(monkeypatch):
    # 0.2 mV between the windows is the trickle's slew, so the second part is read
    result, calls = run_parts(monkeypatch, [((0.2, 0.2), (0.45, 0.4502)), ((0.2, 0.2), (0.4502, 0.4502))])
    assert result["simulated"] == 2 * phases.NEXT_PART_NS


def run_shaped_part(monkeypatch, vtail_at):
    def simulate(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state=None, vtail=None):
        times, waves = part_waves((0.2, 0.2), (0.0, 0.0), vtail_at=vtail_at)
        return times, waves, dict(pump_state(0.7), vtail=waves["vtail"][-1])

    monkeypatch.setattr(phases, "MEASURE_NS", PERIOD * 20 / 1e-9)
    monkeypatch.setattr(phases, "simulate", simulate)
    return phases.settled_run("", "nominal", (None, None, 0.7, None), "", 0, 0.35, pump_state(0.7), False, 1)


def test_a_part_that_lands_in_its_second_last_window_settles(monkeypatch):
    # vtail lands at cycle 28, so the windows' means differ by about 0.2 mV while the last window is still
    result = run_shaped_part(monkeypatch, lambda cycle: 0.45 + 25e-6 * min(cycle, 28))
    assert result["settled"] and result["drift"] < 1e-9


def test_a_part_trickling_through_its_last_window_has_not_settled(monkeypatch):
    # the slowest trickle (0.041 mV/ns at ss) moves the halves' means 0.08 mV apart in 4 ns windows
    with pytest.raises(BenchError, match="0.082 mV between the halves of the last"):
        run_shaped_part(monkeypatch, lambda cycle: 0.45 + 0.041e-3 * cycle * PERIOD / 1e-9)


def test_a_part_slewing_in_its_landing_has_not_settled(monkeypatch):
    # 1 mV between the windows is the landing slew
    with pytest.raises(phases.BenchError, match=f"not settled after {phases.PART_NS + phases.NEXT_PART_NS} ns .*start mode still on"):
        run_parts(monkeypatch, [((0.2, 0.2), (0.45, 0.451))] * 2, started=0.0, arm=True, count=2)


def test_an_armed_part_idle_in_the_band_settles_before_the_timer_trips(monkeypatch):
    result, calls = run_parts(monkeypatch, [((0.2, 0.2), (0.45, 0.45))], started=0.0, arm=True)
    assert calls[0]["xvco.xpump.entered"] == 0
    assert result["simulated"] == phases.PART_NS


def test_an_armed_run_starts_with_the_latch_clear(monkeypatch):
    _, calls = run_parts(monkeypatch, [((0.2, 0.2), (0.45, 0.45))], arm=True)
    assert calls[0]["xvco.xpump.entered"] == 0 and calls[0]["xvco.xpump.started"] == 0


def test_a_ring_driven_to_a_rail_ends_with_its_error(monkeypatch):
    # the error grows from 20 to 30 and 40%, then stays at 45% at the rail
    parts = [((0.24, 0.26), (0.5, 0.52)), ((0.27, 0.28), (0.55, 0.58)), ((0.29, 0.29), (0.69, 0.69))]
    with pytest.raises(phases.Runaway, match="ring 45.0% from its target, where its error grew less") as caught:
        run_parts(monkeypatch, parts)
    assert caught.value.error_pct == pytest.approx(45, abs=0.5)


def test_a_ring_falling_away_is_caught_below_the_target_too(monkeypatch):
    parts = [((0.17, 0.15), (0.4, 0.38)), ((0.12, 0.12), (0.2, 0.2))]
    with pytest.raises(phases.Runaway) as caught:
        run_parts(monkeypatch, parts)
    assert caught.value.error_pct == pytest.approx(40, abs=0.5)


def test_a_stopped_ring_reads_100_percent(monkeypatch):
    with pytest.raises(phases.Runaway, match="stopped") as caught:
        run_parts(monkeypatch, [((0.05, 0.0), (0.1, 0.05))])
    assert caught.value.error_pct == 100


def test_a_start_closing_on_its_target_is_no_runaway(monkeypatch):
    # 30% above the target and falling: not settled, and not a runaway until the parts run out
    parts = [((0.27, 0.26), (0.5, 0.49)), ((0.21, 0.2), (0.46, 0.45)), ((0.2, 0.2), (0.45, 0.45))]
    result, _ = run_parts(monkeypatch, parts)
    assert result["simulated"] == 3 * phases.NEXT_PART_NS


def bench_folder(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(phases, "environment", lambda: ("header.sp", str(netlist), str(tmp_path)))
    monkeypatch.setattr(phases, "corner_value", lambda name: 0.7)
    monkeypatch.setattr(phases, "kit_cells", lambda folder, cells: "kit.sp")
    monkeypatch.setattr(phases.oscillator, "bias_point", lambda *args: (0.3, 0.4))


def held_search(monkeypatch, ceiling=(0.25, 0.24, 0.245)):
    """operating_point and held_run replaced: the slope runs read 199 and 201 mV at 0.42 and 0.44 V."""
    monkeypatch.setattr(phases, "operating_point", lambda *args: (12, 0.36, 0.43, {"vtail": 0.43, "o0": 0.6}, 5e9))

    def held_run(folder, name, context, netlist, band, vctrl, state, vtail, *options):
        amplitudes = list(ceiling) if name == "ceiling" else [0.199 if name.endswith("low") else 0.201] * 3
        return {"amplitude": amplitudes[0], "amplitudes": amplitudes, "vtail": 0.42 if name.endswith("low") else 0.44,
                "frequency": 5e9, "change": 0.001, "lift": 0.51 if name.endswith("low") else 0.49,
                "state": {"vtail": vtail, "o0": 0.6}}
    monkeypatch.setattr(phases, "held_run", held_run)


def test_a_nominal_runaway_is_a_figure_not_a_crash(monkeypatch, tmp_path, capsys):
    bench_folder(monkeypatch, tmp_path)
    held_search(monkeypatch)

    def runaway(*args):
        raise phases.Runaway("run nominal: the ring has stopped", 100.0, 0.0)
    monkeypatch.setattr(phases, "settled_run", runaway)
    phases.main()
    printed = capsys.readouterr()
    assert "amp_err_pct = 100\n" in printed.out
    assert "ceiling_pct = 120\n" in printed.out
    assert "spacing_rms_deg" not in printed.out
    assert "the ring has stopped" in printed.err


def test_a_seed_far_off_with_its_pump_closing_is_no_runaway(monkeypatch):
    # 15% low and growing while the ring settles, but vtail rising toward the target
    parts = [((0.175, 0.17), (0.54, 0.5402))] * 2
    with pytest.raises(phases.BenchError, match=f"not settled after {2 * phases.NEXT_PART_NS} ns") as caught:
        run_parts(monkeypatch, parts, count=2)
    assert not isinstance(caught.value, phases.Runaway)


# deck of one run

def run_text(monkeypatch, tmp_path, **options):
    def run_deck(workdir, name, deck, log, timeout):
        raise BenchError(f"run {name} stopped after its deck was written")

    monkeypatch.setattr(phases, "run_deck", run_deck)
    context = ("/corner/header.spice", "/corner/kitcells.sp", 0.7, (0.37, 0.29))
    with pytest.raises(BenchError, match="stopped after its deck"):
        phases.simulate(str(tmp_path), "search_band0", context, "/corner/netlist.sp", 0, 0.35, 8, 4, 9, **options)
    return (tmp_path / "search_band0" / "phases_run.sp").read_text()


def test_first_run_starts_from_an_operating_point_with_the_buffer_guess(monkeypatch, tmp_path):
    text = run_text(monkeypatch, tmp_path)
    assert ".tran 0.2p 8n 4n 2.5p\n" in text
    assert ".nodeset v(xbuffer0.amp)=0.371" in text
    assert "v(xvco.xpump.enteredb)" not in text


def test_power_up_start_presets_the_slow_nodes_and_both_latch_sides(monkeypatch, tmp_path):
    text = run_text(monkeypatch, tmp_path, uic=True)
    assert ".tran 0.2p 8n 4n 2.5p uic\n" in text
    assert ".nodeset" not in text
    assert "v(xvco.xstage0.tap0)=" in text and "v(xvco.lift)=" in text
    assert "v(xvco.xpump.entered)=0.0000" in text and "v(xvco.xpump.enteredb)=0.7000" in text
    assert "v(xbuffer5.tail)=0.168" in text
    # o0 and o3 keep the deck's own start, set apart
    assert "v(o0)=" not in text and "v(o1)=" in text


# vtail aimed at a seed's level

def test_slope_from_runs_either_side():
    assert phases.amplitude_slope([(0.438, 0.2024), (0.422, 0.1976)]) == pytest.approx(0.3)


def test_slope_that_does_not_rise_fails():
    with pytest.raises(BenchError, match="does not rise"):
        phases.amplitude_slope([(0.438, 0.1976), (0.422, 0.2024)])
    with pytest.raises(BenchError, match="does not rise"):
        phases.amplitude_slope([(0.438, float("nan")), (0.422, 0.2024)])
    with pytest.raises(BenchError, match="one level"):
        phases.amplitude_slope([(0.43, 0.19), (0.43, 0.21)])


def seed_result(amplitude, vtail, settled=True):
    times, waves = ring_waves([60] * 6)
    return {"spacings": [60.0] * 6, "ring_spacings": [60.0] * 6, "amplitudes": [amplitude] * 3, "vtail": vtail,
            "frequency": 5e9, "simulated": 11 if settled else 23, "parts": 1 if settled else 4, "drift": 1e-5,
            "pumping": 0.0 if settled else 1.0, "change": 0.001, "settled": settled,
            "reason": "" if settled else "run seed: not settled", "state": pump_state(0.7)}


def run_bench(monkeypatch, tmp_path, seeds, ceiling=(0.25, 0.24, 0.245)):
    """main() with the held runs, the nominal part and each seed's run replaced; returns the nominal's start."""
    bench_folder(monkeypatch, tmp_path)
    held_search(monkeypatch, ceiling)
    starts = {}

    def settled_run(folder, name, context, netlist, band, vctrl, state, arm, *args):
        starts.update(state=state, arm=arm)
        return seed_result(0.2, 0.43)

    def seed_run(folder, seed, context, netlist, band, vctrl, nominal, slope, lift_slope):
        assert netlist.endswith(f"netlist_seed{seed}_compared.sp") and lift_slope == pytest.approx(-1)
        outcome = seeds.get(seed, seed_result(0.2, 0.43))
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(phases, "settled_run", settled_run)
    monkeypatch.setattr(phases, "seed_run", seed_run)
    phases.main()
    return starts


def figures_printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_an_unsettled_seed_counts_in_the_amplitude_error_and_is_named(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, {4: seed_result(0.184, 0.65, settled=False), 7: seed_result(0.21, 0.44)})
    printed = capsys.readouterr()
    values = figures_printed(printed.out)
    assert values["amp_err_pct"] == pytest.approx(8.0)
    assert values["unsettled_seeds"] == 1 and values["runaway_seeds"] == 0
    assert values["unsettled_amp_err_pct"] == pytest.approx(8.0)
    assert values["seed_vtail_headroom_mv_min"] == pytest.approx(50)
    assert "spacing_rms_deg" in values
    assert values["pumping_seeds"] == 1
    assert "seed 4 unsettled after 4 checks, read at 184.00 mV with vtail at 0.6500 V" in printed.err
    with open(tmp_path / "phases.csv", newline="") as source:
        table = list(csv.reader(source))
    assert table[0][-4:] == ["settle_ns", "parts", "state", "reason"]
    assert table[6][0] == "seed4" and table[6][-4:] == ["23", "4", "unsettled", "run seed: not settled"]
    assert all(len(row) == len(table[0]) for row in table)


def test_a_seed_that_stops_counts_100_percent_and_leaves_no_spacing(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, {2: phases.Runaway("run seed2: the ring has stopped", 100.0)})
    printed = capsys.readouterr()
    values = figures_printed(printed.out)
    assert values["amp_err_pct"] == 100 and values["amp_err_o0_pct"] == 100 and values["runaway_seeds"] == 1
    assert "spacing_rms_deg" not in values
    assert "seed 2 counts 100.0%" in printed.err
    with open(tmp_path / "phases.csv", newline="") as source:
        table = list(csv.reader(source))
    assert table[4][0] == "seed2" and table[4][-2:] == ["runaway", "run seed2: the ring has stopped"]
    assert all(len(row) == len(table[0]) for row in table)


def test_a_seed_whose_run_fails_fails_the_bench_after_the_table(monkeypatch, tmp_path, capsys):
    with pytest.raises(BenchError, match="1 of 20 seeds failed"):
        run_bench(monkeypatch, tmp_path, {5: BenchError("run seed5: ngspice passed its 1800 s limit")})
    assert "cpu_s" in figures_printed(capsys.readouterr().out)
    assert "failed" in (tmp_path / "phases.csv").read_text()


def test_a_seed_list_of_the_wrong_length_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(phases, "SEEDS", list(range(19)))
    with pytest.raises(BenchError, match="20 are needed"):
        run_bench(monkeypatch, tmp_path, {})


# a run whose operating point fails

def test_a_run_from_a_state_whose_operating_point_fails_starts_again_with_uic(monkeypatch, tmp_path, capsys):
    calls = []

    def simulate_once(folder, name, *args):
        calls.append(args[-1])
        if len(calls) == 1:
            (tmp_path / name).mkdir()
            (tmp_path / name / "phases.log").write_text("Transient op failed")
            raise BenchError(f"run {name}: ngspice exited with 1")
        return "waves"

    monkeypatch.setattr(phases, "simulate_once", simulate_once)
    assert phases.simulate(str(tmp_path), "seed18", None, "", 0, 0.35, 10, 8, 0.01, pump_state(0.7)) == "waves"
    assert calls == [False, True]
    assert "seed18 starts again from its state with uic" in capsys.readouterr().err
    assert (tmp_path / "seed18" / "phases_operating_point.log").read_text() == "Transient op failed"


def test_a_first_run_or_a_uic_run_that_fails_is_not_run_again(monkeypatch):
    calls = []

    def simulate_once(folder, name, *args):
        calls.append(args[-1])
        raise BenchError(f"run {name}: ngspice exited with 1")

    monkeypatch.setattr(phases, "simulate_once", simulate_once)
    with pytest.raises(BenchError, match="exited"):
        phases.simulate("", "search_band0", None, "", 0, 0.35, 8, 4, 9)
    with pytest.raises(BenchError, match="exited"):
        phases.simulate("", "seed18", None, "", 0, 0.35, 10, 8, 0.01, pump_state(0.7), uic=True)
    assert calls == [False, True]


def test_a_uic_run_from_a_state_keeps_the_state_and_adds_no_power_up_presets(monkeypatch, tmp_path):
    text = run_text(monkeypatch, tmp_path, state=dict(pump_state(0.7), **{"xbuffer0.amp": 0.37}), uic=True)
    assert ".tran 0.2p 8n 4n 2.5p uic\n" in text
    assert ".ic v(xbuffer0.amp)=0.37" in text
    assert "v(xvco.xstage0.tap0)=" not in text and ".nodeset" not in text


# held runs

def test_held_netlist_holds_vtail_and_keeps_only_the_comparator_loads():
    text = phases.seed_netlist(NETLIST, VCO, 3)
    held = phases.held_netlist(text)
    assert "Vheld tail vss {vtail}" in held
    assert "Xpump" not in held.split(".subckt phases_vco ")[1].split(".ends phases_vco\n")[0]
    assert "Xcomparator a b top bottom vdd vss phases_vco_comparator_loads" in held
    loads = held.split(".subckt phases_vco_comparator_loads outd outr dectop decbottom vdd vss\n")[1]
    assert loads.split(".ends")[0].splitlines() == ["Rloadd outd vdd {1.5k*rscale}", "Rloadr outr vdd {1.5k*rscale}"]
    # the devices that stay keep the seed's offsets, the third stage after the pump included
    assert offsets(held, "Npair") == offsets(text, "Npair") and offsets(held, "Nin") == offsets(text, "Nin")


def test_held_netlist_with_its_comparator_keeps_the_comparator_and_holds_vtail():
    text = phases.seed_netlist(NETLIST, VCO, 3)
    held = phases.held_netlist(text, comparator=True)
    assert "Vheld tail vss {vtail}" in held
    assert "Xcomparator a b top bottom vdd vss phases_vco_comparator\n" in held
    assert "phases_vco_comparator_loads" not in held and "Xpump" not in held.split(".subckt phases_vco ")[1]
    assert offsets(held, "Nsecond") == offsets(text, "Nsecond") and offsets(held, "Nsecond")


def test_held_netlist_of_a_swapped_comparator_keeps_its_loads():
    text = phases.seed_netlist(NETLIST, VCO.replace("Xcomparator a b", "Xcomparator b a"), None)
    assert "Xcomparator b a top bottom vdd vss phases_vco_comparator_loads" in phases.held_netlist(text)


def test_held_netlist_without_a_pump_or_comparator_fails():
    with pytest.raises(BenchError, match="holds comparator of its amplitude pump"):
        phases.held_netlist(phases.seed_netlist(NETLIST, VCO.replace("Xpump top bottom tail vdd vss amp_pump\n", ""),
                                                None))
    with pytest.raises(BenchError, match="no subcircuit phases_vco"):
        phases.held_netlist(NETLIST)


def test_held_run_leaves_the_pump_and_comparator_nodes_out(monkeypatch, tmp_path):
    state = dict(pump_state(0.7), **{"xvco.xcomparator.x2": 0.6, "xvco.xdetector.det": 0.2})
    text = run_text(monkeypatch, tmp_path, state=state, left_out=phases.LEFT_OUT)
    assert "xpump" not in text and "xcomparator" not in text
    assert ".ic v(xvco.xdetector.det)=0.2" in text
    text = run_text(monkeypatch, tmp_path, uic=True, left_out=phases.LEFT_OUT)
    assert "xpump" not in text and "v(xvco.xstage0.tap0)=" in text


def test_held_run_with_its_comparator_leaves_the_pump_nodes_alone_out(monkeypatch, tmp_path):
    state = dict(pump_state(0.7), **{"xvco.xcomparator.x2": 0.6, "xvco.xdetector.det": 0.2})
    text = run_text(monkeypatch, tmp_path, state=state, left_out=phases.PUMP_OUT)
    assert "xpump" not in text and ".ic v(xvco.xcomparator.x2)=0.6" in text


def test_first_aim_step_goes_the_way_the_amplitude_must_move():
    assert phases.aim_step([(0.5, 0.25)], 0.2) == pytest.approx(0.5 - phases.AIM_STEP_V)
    assert phases.aim_step([(0.5, 0.15)], 0.2) == pytest.approx(0.5 + phases.AIM_STEP_V)


def test_aim_step_by_secant_in_either_order_and_within_its_step():
    # 0.5 V/V through both points: 10 mV more amplitude is 20 mV of vtail
    assert phases.aim_step([(0.45, 0.185), (0.43, 0.175)], 0.2) == pytest.approx(0.48)
    assert phases.aim_step([(0.43, 0.175), (0.45, 0.185)], 0.2) == pytest.approx(0.48)
    assert phases.aim_step([(0.43, 0.175), (0.45, 0.176)], 0.2) == pytest.approx(0.45 + phases.AIM_STEP_V)


def test_aim_step_that_does_not_rise_fails():
    with pytest.raises(BenchError, match="does not rise"):
        phases.aim_step([(0.43, 0.185), (0.45, 0.175)], 0.2)
    with pytest.raises(BenchError, match="does not rise"):
        phases.aim_step([(0.43, 0.185), (0.43, 0.175)], 0.2)


def test_operating_point_finds_the_band_vctrl_and_vtail(monkeypatch):
    # 5 GHz in band 10 at vmid and 0.43 V, where the amplitude is the target
    def held_run(folder, name, context, netlist, band, vctrl, state=None, vtail=None, uic=False):
        frequency = 4e9 + 0.1e9 * band + 2e9 * (vctrl - 0.35) + 5e9 * (vtail - 0.43)
        amplitude = 0.2 + 0.9 * (vtail - 0.43) - 2 * (vtail - 0.43) ** 2
        return {"frequency": frequency, "amplitude": amplitude, "vtail": vtail, "state": {"vtail": vtail}}

    monkeypatch.setattr(phases, "held_run", held_run)
    band, vctrl, vtail, state, gain = phases.operating_point("", (None, None, 0.7, None), "")
    assert gain == pytest.approx(2e9, rel=1e-3)
    assert band == 10
    assert vtail == pytest.approx(0.43, abs=0.001) and state["vtail"] == vtail
    assert vctrl == pytest.approx(0.35 - 5e9 * (vtail - 0.43) / 2e9, abs=1e-4)


def test_pump_start_arms_the_latch_of_a_held_state():
    state = phases.pump_start({"vtail": 0.43, "o0": 0.6}, 0.7)
    assert state["xvco.xpump.ramp"] == pytest.approx(0.7) and state["xvco.xpump.entered"] == 0
    assert state["xvco.xpump.enteredb"] == pytest.approx(0.7) and state["xvco.xpump.started"] == 0
    assert not phases.start_over(state, 0.7)
    with pytest.raises(BenchError, match="already holds"):
        phases.pump_start(pump_state(0.7), 0.7)


def test_nominal_starts_armed_below_the_band(monkeypatch, tmp_path, capsys):
    starts = run_bench(monkeypatch, tmp_path, {})
    # 199 mV at 0.42 V and 0.1 V/V: 3% under 200 mV is 194 mV at 0.37 V
    assert starts["arm"] is True
    assert starts["state"]["vtail"] == pytest.approx(0.42 + (0.2 * (1 - phases.START_BELOW) - 0.199) / 0.1)
    assert starts["state"]["xvco.xpump.entered"] == 0


def test_vtail_margin_and_ceiling_take_the_worst_in_either_order(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, {4: seed_result(0.2, 0.62), 7: seed_result(0.2, 0.58)}, (0.25, 0.24, 0.245))
    values = figures_printed(capsys.readouterr().out)
    assert values["vtail_margin_min_v"] == pytest.approx(0.08)
    assert values["ceiling_pct"] == pytest.approx(120)
    run_bench(monkeypatch, tmp_path, {4: seed_result(0.2, 0.58), 7: seed_result(0.2, 0.62)}, (0.24, 0.25, 0.245))
    values = figures_printed(capsys.readouterr().out)
    assert values["vtail_margin_min_v"] == pytest.approx(0.08)
    assert values["ceiling_pct"] == pytest.approx(120)


def test_vtail_margin_counts_a_runaway_at_the_rail(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, {2: phases.Runaway("run seed2: railed", 12.0, 0.7)})
    assert figures_printed(capsys.readouterr().out)["vtail_margin_min_v"] == pytest.approx(0.0)


DECISIONS = {"below": (0.0, 0.0), "above": (0.7, 0.7), "band": (0.0, 0.7)}


def run_seed(monkeypatch, settling, checks, vdd=0.7):
    """seed_run with a probe settling toward settling and scripted checks of (amplitude, decisions).

    An amplitude given as a pair is that of the check's last two windows."""
    script = iter(checks)
    calls = {"checks": []}

    def held_run(folder, name, context, netlist, band, vctrl, state, vtail, length=None, left_out=None):
        calls.update(probe=(name, netlist, state, vtail, length, left_out))
        return {"amplitude": settling + 0.003, "settling": settling, "lift": 0.48,
                "state": {"vtail": vtail, "o0": 0.61, "xvco.lift": 0.5}}

    def seed_bias_point(folder, name, header, netlist, vdd):
        calls.update(bias=(name, header, netlist, vdd))
        return 0.33, 0.31

    def simulate(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state, vtail, left_out=()):
        calls["checks"].append((name, stop_ns, vtail, dict(state), left_out))
        amplitude, decisions = next(script)
        times, waves = part_waves(amplitude if isinstance(amplitude, tuple) else (amplitude, amplitude), (vtail, vtail))
        if decisions == "turning":
            # both below until the last window's first quarter, then inside the band
            turn = len(times) * 5 // 8
            waves["dectop"] = [0.0] * len(times)
            waves["decbottom"] = [0.0] * turn + [0.7] * (len(times) - turn)
        else:
            waves["dectop"] = [DECISIONS[decisions][0]] * len(times)
            waves["decbottom"] = [DECISIONS[decisions][1]] * len(times)
        return times, waves, {"vtail": vtail, "o0": 0.6, "xvco.lift": 0.47}

    monkeypatch.setattr(phases, "MEASURE_NS", PERIOD * 20 / 1e-9)
    monkeypatch.setattr(phases, "held_run", held_run)
    monkeypatch.setattr(phases, "simulate", simulate)
    monkeypatch.setattr(phases, "seed_bias_point", seed_bias_point)
    nominal = {"state": dict(pump_state(0.7), vtail=0.43, vbn=0.35, vbp=0.3, **{"xvco.lift": 0.49}),
               "amplitudes": [0.2, 0.21, 0.19]}
    result = phases.seed_run("", 4, ("header.sp", None, vdd, None), "seed.sp", 12, 0.36, nominal, 0.5, -2.0)
    return result, calls


def test_a_seed_starts_at_the_vtail_its_probe_aims_at(monkeypatch):
    # 4 mV short at 0.5 V/V is 8 mV of vtail, either way
    result, calls = run_seed(monkeypatch, 0.196, [(0.2, "band")])
    name, netlist, state, vtail, length, left_out = calls["probe"]
    assert (name, netlist, vtail, length, left_out) == ("seed4_held", "seed.sp", 0.43,
                                                        (phases.PROBE_NS, phases.PROBE_WINDOW_NS), phases.PUMP_OUT)
    # the probe starts from the nominal state with the seed's own bias lines
    assert calls["bias"] == ("seed4", "header.sp", "seed.sp", 0.7)
    assert state["xvco.lift"] == 0.49 and (state["vbn"], state["vbp"]) == (0.33, 0.31)
    assert [check[:3] for check in calls["checks"]] == [("seed4", phases.CHECK_NS, pytest.approx(0.438))]
    # the lift starts at the probe's settled level, moved by -2 V/V for the 8 mV step
    assert calls["checks"][0][3]["xvco.lift"] == pytest.approx(0.48 - 0.016) and calls["checks"][0][4] == phases.PUMP_OUT
    assert result["settled"] and result["parts"] == 1 and result["pumping"] == 0 and result["reason"] == ""
    assert result["simulated"] == phases.PROBE_NS + phases.CHECK_NS
    assert result["amplitudes"] == pytest.approx([0.2] * 3, rel=0.01)
    _, calls = run_seed(monkeypatch, 0.204, [(0.2, "band")])
    assert calls["checks"][0][2] == pytest.approx(0.422)


def test_a_seed_aim_stays_within_its_step(monkeypatch):
    _, calls = run_seed(monkeypatch, 0.1, [(0.2, "band")])
    assert calls["checks"][0][2] == pytest.approx(0.43 + phases.JUMP_MAX_V)
    _, calls = run_seed(monkeypatch, 0.3, [(0.2, "band")])
    assert calls["checks"][0][2] == pytest.approx(0.43 - phases.JUMP_MAX_V)


def test_a_seed_pumping_up_steps_at_least_the_least_step_and_settles(monkeypatch):
    # 0.1 mV short is 0.2 mV of vtail, so the pump's least step is taken
    result, calls = run_seed(monkeypatch, 0.2, [(0.1999, "below"), (0.2, "band")])
    assert [check[1:3] for check in calls["checks"]] == [(phases.CHECK_NS, pytest.approx(0.43)),
                                                         (phases.CHECK_NS, pytest.approx(0.43 + phases.JUMP_MIN_V))]
    assert calls["checks"][1][0] == "seed4_check2"
    assert result["settled"] and result["parts"] == 2
    assert result["simulated"] == phases.PROBE_NS + 2 * phases.CHECK_NS
    # the next check's lift goes on from the last one's end, moved for the 2 mV step
    assert calls["checks"][1][3]["xvco.lift"] == pytest.approx(0.47 - 0.004)


def test_a_seed_pumping_down_steps_by_the_slope(monkeypatch):
    _, calls = run_seed(monkeypatch, 0.2, [(0.21, "above"), (0.2, "band")])
    assert calls["checks"][1][2] == pytest.approx(0.43 - 0.02)


def test_a_seed_stops_halfway_to_a_level_the_pump_left_the_other_way(monkeypatch):
    # the band lies above the aim: the least step up reads above, and the secant's 3 mV down would pass 0.43 V
    _, calls = run_seed(monkeypatch, 0.2, [(0.205, "below"), (0.215, "above"), (0.2, "band")])
    assert [check[2] for check in calls["checks"]] == [pytest.approx(0.43), pytest.approx(0.432), pytest.approx(0.431)]
    _, calls = run_seed(monkeypatch, 0.2, [(0.195, "above"), (0.185, "below"), (0.2, "band")])
    assert [check[2] for check in calls["checks"]] == [pytest.approx(0.43), pytest.approx(0.428), pytest.approx(0.429)]


def test_a_seed_still_pumping_after_its_checks_is_read_unsettled(monkeypatch):
    result, calls = run_seed(monkeypatch, 0.2, [(0.1999, "below")] * phases.MAX_CHECKS)
    assert len(calls["checks"]) == phases.MAX_CHECKS and not result["settled"] and result["pumping"] == 1
    assert result["parts"] == phases.MAX_CHECKS
    assert result["simulated"] == phases.PROBE_NS + phases.MAX_CHECKS * phases.CHECK_NS
    assert result["amplitudes"] == pytest.approx([0.1999] * 3, rel=0.01)
    assert "both decisions below the band for 100% and above it for 0% of the last" in result["reason"]


def test_a_seed_whose_amplitude_still_moves_is_not_settled(monkeypatch):
    # the first check's amplitude moves 5% between its windows, so the next one runs at the same vtail
    result, calls = run_seed(monkeypatch, 0.2, [((0.2, 0.21), "band"), (0.2, "band")])
    assert [check[2] for check in calls["checks"]] == [pytest.approx(0.43)] * 2 and result["parts"] == 2


def test_a_seed_whose_decisions_turn_into_the_band_is_checked_again_where_it_is(monkeypatch):
    # pumping for the window's first part only, so the next check keeps vtail
    result, calls = run_seed(monkeypatch, 0.2, [(0.2, "turning"), (0.2, "band")])
    assert [check[2] for check in calls["checks"]] == [pytest.approx(0.43)] * 2
    assert result["settled"] and result["parts"] == 2


def test_a_seed_whose_pump_pushes_at_the_rail_is_read_there_unsettled(monkeypatch):
    # 60 mV short at 0.5 V/V would be 120 mV, so the aim stops at the 0.47 V supply of this check
    result, calls = run_seed(monkeypatch, 0.14, [(0.19, "below")], vdd=0.47)
    assert len(calls["checks"]) == 1 and calls["checks"][0][2] == pytest.approx(0.47)
    assert not result["settled"] and result["pumping"] == 1


def test_a_seed_that_stops_is_a_runaway(monkeypatch):
    with pytest.raises(phases.Runaway, match="stopped") as caught:
        run_seed(monkeypatch, 0.2, [(0.01, "below")])
    assert caught.value.error_pct == 100 and caught.value.vtail == pytest.approx(0.43)


def test_a_seed_far_off_whose_pump_drives_it_away_is_a_runaway(monkeypatch):
    with pytest.raises(phases.Runaway, match="from its target .* would drive vtail down, away from it") as caught:
        run_seed(monkeypatch, 0.2, [(0.17, "above")])
    assert caught.value.error_pct == pytest.approx(15, abs=0.5)
    with pytest.raises(phases.Runaway):
        run_seed(monkeypatch, 0.2, [(0.23, "below")])


def test_a_seed_far_off_whose_pump_closes_on_it_steps_on(monkeypatch):
    result, calls = run_seed(monkeypatch, 0.2, [(0.17, "below"), (0.2, "band")])
    assert result["settled"] and calls["checks"][1][2] == pytest.approx(0.43 + phases.JUMP_MAX_V)


def test_pump_direction_reads_either_agreement():
    assert phases.pump_direction(0.0, 0.0) == 0
    assert phases.pump_direction(0.3, 0.0) == 1 and phases.pump_direction(0.0, 0.3) == -1
    assert phases.pump_direction(0.3, 0.1) == 1 and phases.pump_direction(0.1, 0.3) == -1


# settling level of a probe

def test_settling_level_of_a_first_order_approach():
    # 20 mV of excess halving each step settles at 180 mV, from above or below
    assert phases.settling_level([0.19, 0.185, 0.1825]) == pytest.approx(0.18)
    assert phases.settling_level([0.17, 0.175, 0.1775]) == pytest.approx(0.18)


def test_settling_level_of_readings_that_do_not_close_in_is_the_last():
    assert phases.settling_level([0.2, 0.2, 0.2]) == 0.2
    assert phases.settling_level([0.19, 0.185, 0.187]) == 0.187
    assert phases.settling_level([0.19, 0.185, 0.1805]) == 0.1805
    assert phases.settling_level([0.2, 0.21, 0.23]) == 0.23


def test_settling_level_of_garbled_readings_fails():
    with pytest.raises(BenchError, match="three finite readings"):
        phases.settling_level([0.19, float("nan"), 0.18])
    with pytest.raises(BenchError, match="three finite readings"):
        phases.settling_level([0.19, 0.18])


def test_held_run_reads_the_change_between_its_window_halves_and_takes_its_length(monkeypatch):
    calls = []

    def simulate(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state, vtail, uic,
                 left_out=()):
        calls.append((stop_ns, window_ns, left_out))
        times, waves = part_waves((0.2, 0.21), (vtail, vtail))
        return times, waves, {"vtail": vtail}

    monkeypatch.setattr(phases, "simulate", simulate)
    result = phases.held_run("", "ceiling", None, "", 12, 0.36, {"vtail": 0.43}, 0.7, False, (14, 4))
    assert calls == [(14, 4, phases.LEFT_OUT)]
    assert result["change"] == pytest.approx(0.05, rel=0.02) and result["vtail"] == 0.7
    phases.held_run("", "slope_vlow", None, "", 12, 0.36, {"vtail": 0.43}, 0.42)
    assert calls[-1] == (phases.HELD_NS, phases.HELD_WINDOW_NS, phases.LEFT_OUT)


def test_held_run_reads_the_settling_levels_over_its_window_thirds(monkeypatch):
    # the amplitude and lift step at the window's middle, so the thirds read 0.2, between, and 0.21
    def simulate(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state, vtail, uic,
                 left_out=()):
        return (*part_waves((0.2, 0.21), (vtail, vtail)), {"vtail": vtail})

    monkeypatch.setattr(phases, "simulate", simulate)
    monkeypatch.setattr(phases, "settling_level", lambda values: tuple(values))
    result = phases.held_run("", "seed4_held", None, "", 12, 0.36, {"vtail": 0.43}, 0.43)
    assert result["settling"][0] == pytest.approx(0.2, rel=0.01) and result["settling"][2] == pytest.approx(0.21, rel=0.01)
    assert result["settling"][0] < result["settling"][1] < result["settling"][2]
    assert result["lift"][0] == pytest.approx(0.5) and result["lift"][2] == pytest.approx(0.49)


def test_held_run_without_a_lift_trace_fails(monkeypatch):
    def simulate(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state, vtail, uic,
                 left_out=()):
        times, waves = part_waves((0.2, 0.2), (vtail, vtail))
        waves["lift"] = [math.nan] * len(times)
        return times, waves, {"vtail": vtail}

    monkeypatch.setattr(phases, "simulate", simulate)
    with pytest.raises(BenchError, match="run seed4_held: three finite readings"):
        phases.held_run("", "seed4_held", None, "", 12, 0.36, {"vtail": 0.43}, 0.43)


# a seed's own bias lines

def test_seed_bias_point_runs_the_seed_bias_cell_alone(monkeypatch, tmp_path):
    decks = {}

    def run(folder, name, deck):
        decks[name] = deck
        return {"vbn_final": 0.33, "vbp_final": 0.31}

    monkeypatch.setattr(phases, "run", run)
    assert phases.seed_bias_point(str(tmp_path), "seed4", "header.sp", "seed.sp", 0.7) == (0.33, 0.31)
    deck = decks["seed4_bias"]
    assert ".include seed.sp" in deck and "Xbias en vbn vbp vdd 0 phases_bias" in deck
    assert f"from={phases.BIAS_NS - phases.BIAS_WINDOW_NS}n to={phases.BIAS_NS}n" in deck


def test_seed_bias_point_without_its_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(phases, "run", lambda folder, name, deck: {"vbn_final": 0.33})
    with pytest.raises(BenchError, match="run seed4_bias: measure vbp_final found nothing"):
        phases.seed_bias_point(str(tmp_path), "seed4", "header.sp", "seed.sp", 0.7)


def run_nominal_at(monkeypatch, tmp_path, frequency):
    bench_folder(monkeypatch, tmp_path)
    held_search(monkeypatch)
    calls = []

    def settled_run(folder, name, context, netlist, band, vctrl, state, arm, *args):
        calls.append((name, vctrl, arm))
        result = seed_result(0.2, 0.43)
        if name == "nominal":
            result["frequency"] = frequency
        return result

    def seed_run(folder, seed, context, netlist, band, vctrl, nominal, slope, lift_slope):
        calls.append((f"seed{seed}", vctrl, None))
        return seed_result(0.2, 0.43)

    monkeypatch.setattr(phases, "settled_run", settled_run)
    monkeypatch.setattr(phases, "seed_run", seed_run)
    phases.main()
    return calls


def test_nominal_off_5_ghz_goes_on_at_a_trimmed_vctrl(monkeypatch, tmp_path, capsys):
    calls = run_nominal_at(monkeypatch, tmp_path, 5.05e9)
    # 50 MHz high at 5 GHz/V is 10 mV of vctrl down
    assert calls[:2] == [("nominal", 0.36, True), ("nominal_trim", pytest.approx(0.35), False)]
    assert figures_printed(capsys.readouterr().out)["vctrl_v"] == pytest.approx(0.35)
    assert all(vctrl == pytest.approx(0.35) for name, vctrl, arm in calls[2:])


def test_nominal_within_the_tolerance_is_not_trimmed(monkeypatch, tmp_path, capsys):
    calls = run_nominal_at(monkeypatch, tmp_path, 4.985e9)
    assert calls[0] == ("nominal", 0.36, True) and all(name.startswith("seed") for name, _, _ in calls[1:])
    assert len(calls) == 21


def test_nominal_below_5_ghz_is_trimmed_up(monkeypatch, tmp_path, capsys):
    calls = run_nominal_at(monkeypatch, tmp_path, 4.95e9)
    assert calls[1] == ("nominal_trim", pytest.approx(0.37), False)
