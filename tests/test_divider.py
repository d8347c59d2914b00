import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import divider  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

VDD = 0.7


def output_edges(windows, counts_by_ratio, delay=30e-12):
    """fb rising edges of a divider that counts each window's input cycles by the ratio's list of counts in
    turn, starting from the window's first input cycle."""
    edges = []
    for window in windows:
        counts = counts_by_ratio.get(window.ratio, [window.ratio])
        cycle, turn = 0, 0
        while cycle < window.cycles:
            edges.append(window.start + (cycle + 0.5) * window.period + delay)
            cycle += counts[turn % len(counts)]
            turn += 1
    return edges


def own_windows():
    return divider.schedule([16, 8, 9], [1e-9 / (ratio * 0.3125) for ratio in (16, 8, 9)])


# schedule and stimulus

def test_windows_follow_each_other_in_whole_cycles_of_their_own_period():
    windows = own_windows()
    assert [window.cycles for window in windows] == [16 * 4 + 8, 8 * 4, 9 * 4]
    assert windows[1].start == pytest.approx(windows[0].stop)
    assert windows[1].frequency_ghz == pytest.approx(2.5)
    assert windows[2].stop - windows[2].start == pytest.approx(36 / 2.8125e9)


def test_clock_rises_mid_cycle_and_changes_period_with_the_window():
    windows = own_windows()
    points = divider.clock_points(windows, VDD)
    rises = [moment for (moment, level), (_, following) in zip(points, points[1:]) if level == 0 and following == VDD]
    assert rises[0] == pytest.approx(0.1e-9)
    assert rises[1] - rises[0] == pytest.approx(0.2e-9)
    first_of_second = rises[windows[0].cycles]
    assert first_of_second - windows[1].start == pytest.approx(0.2e-9)
    assert rises[windows[0].cycles + 1] - first_of_second == pytest.approx(0.4e-9)
    assert len(rises) == sum(window.cycles for window in windows)


def test_ratio_bits_change_at_each_window_start():
    windows = divider.schedule([16, 9], [0.2e-9, 0.2e-9])
    bit0 = divider.bit_points(0, windows, VDD)
    bit4 = divider.bit_points(4, windows, VDD)
    assert bit0 == [(0.0, 0.0), (windows[1].start, 0.0), (windows[1].start + divider.EDGE, VDD)]
    assert bit4[-1] == (windows[1].start + divider.EDGE, 0.0)


# wrong output periods

def test_a_divider_that_counts_right_has_no_wrong_period():
    windows = own_windows()
    assert divider.wrong_periods(output_edges(windows, {}), windows) == []


def test_a_divide_by_8_and_7_in_turn_counts_as_errors():
    windows = own_windows()
    wrong = divider.wrong_periods(output_edges(windows, {8: [8, 7]}), windows)
    assert wrong
    assert {item[0] for item in wrong} == {8}
    assert all(item[1] == pytest.approx(2.5) for item in wrong)
    assert sorted(round(item[3]) for item in wrong) == [7] * len(wrong)

    # the same fault starting on the other count
    assert divider.wrong_periods(output_edges(windows, {8: [7, 8]}), windows)


def test_a_factor_of_two_either_way_is_wrong():
    windows = divider.schedule([16, 8], [0.2e-9, 0.2e-9])
    halved = divider.wrong_periods(output_edges(windows, {8: [4]}), windows)
    assert len(halved) == 6 and all(item[3] == pytest.approx(4) for item in halved)

    # a window holds two periods of 16, and the first is skipped
    doubled = divider.wrong_periods(output_edges(windows, {8: [16]}), windows)
    assert len(doubled) == divider.CHECKED_PERIODS


def test_each_window_skips_its_first_period_only():
    windows = divider.schedule([16, 8], [0.2e-9, 0.2e-9])
    late_first = output_edges(windows, {})
    late_first[-4] += 0.6e-9
    assert divider.wrong_periods(late_first, windows) == []

    late_second = output_edges(windows, {})
    late_second[-3] += 0.6e-9
    wrong = divider.wrong_periods(late_second, windows)
    assert [(item[0], item[2]) for item in wrong] == [(8, 1)]
    assert wrong[0][3] == pytest.approx(5)


def test_missing_output_periods_count_as_wrong():
    windows = divider.schedule([16, 8], [0.2e-9, 0.2e-9])
    wrong = divider.wrong_periods([], windows)
    assert len(wrong) == 2 * divider.CHECKED_PERIODS
    assert all(item[3] is None for item in wrong)
    assert "no edge" in divider.describe("low", wrong[0])


def test_wrong_period_is_named_with_ratio_frequency_and_count():
    text = divider.describe("own", (8, 2.5, 2, 7.0))
    assert text == "run own: ratio 8 at 2.5 GHz, output period 2 read 7.00 input periods"


def test_garbled_edges_fail():
    windows = divider.schedule([16, 8], [0.2e-9, 0.2e-9])
    with pytest.raises(ValueError):
        divider.wrong_periods([1e-9, float("nan"), 2e-9], windows)
    with pytest.raises(ValueError):
        divider.wrong_periods([2e-9, 1e-9], windows)


# corner range

def test_top_of_range_is_the_corner_own():
    assert divider.top_ghz("ss") == pytest.approx(8.57)
    assert divider.top_ghz("tt") < divider.top_ghz("ss")


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="corner"):
        divider.top_ghz("")


# deck and runs

def test_step_is_a_share_of_the_shortest_period():
    points = divider.POINTS_PER_CYCLE
    assert divider.largest_step(own_windows()) == pytest.approx(0.2e-9 / points)
    assert divider.largest_step(divider.schedule([16, 8], [1 / 7.29e9] * 2)) == pytest.approx(1 / 7.29e9 / points)


def test_the_low_frequency_runs_keep_twice_the_points_a_cycle():
    points = divider.POINTS_PER_CYCLE
    assert divider.largest_step(divider.schedule([16, 8], [1 / 1.2e9] * 2)) == pytest.approx(1 / 1.2e9 / (2 * points))
    for ratios in divider.groups(divider.RATIOS):
        windows = divider.schedule(ratios, [1e-9 / (ratio * divider.REFERENCE_GHZ) for ratio in ratios])
        assert divider.largest_step(windows) == pytest.approx(windows[-1].period / points)


def test_deck_tightens_the_charge_tolerance():
    text = divider.deck("run", own_windows(), "header.sp", "cells.sp", "kit.sp", VDD, 4e-12)
    assert ".option method=trap chgtol=1e-17" in text.splitlines()


def test_deck_runs_at_the_step_it_is_given():
    text = divider.deck("run", own_windows(), "header.sp", "cells.sp", "kit.sp", VDD, 2e-12)
    line = next(line for line in text.splitlines() if line.startswith(".tran"))
    assert float(line.split()[4]) == pytest.approx(2e-12)


def test_runs_hold_three_ratios_and_every_ratio_once():
    runs = divider.groups(divider.RATIOS)
    assert runs == [[8, 9, 10], [11, 12, 13], [14, 15, 16]]


def fake_runs(monkeypatch, tmp_path, logs):
    """ng.run stand-in that writes each log in turn and fails unless the log is empty."""
    steps = []

    def run(folder, name, text):
        steps.append((name, float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[4])))
        log = logs[len(steps) - 1]
        (tmp_path / f"{name}.log").write_text(log)
        if log:
            raise divider.ng.BenchError(f"run {name}: ngspice exited with 1")
        return {}

    monkeypatch.setattr(divider.ng, "run", run)
    return steps


def test_a_run_stopped_by_the_step_is_retaken_once_at_half_the_step(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 6.7e-08", ""])
    windows = divider.schedule([8, 9], [1 / 1.2e9] * 2)
    name = divider.run_with_retake(str(tmp_path), "low_1", windows, "h", "n", "k", VDD)
    assert name == "low_1_fine"
    step = divider.LARGEST_STEP
    assert steps == [("low_1", pytest.approx(step)), ("low_1_fine", pytest.approx(step / 2))]


def test_a_second_stop_and_other_failures_are_not_retaken(monkeypatch, tmp_path):
    windows = divider.schedule([8, 9], [1 / 1.2e9] * 2)
    fake_runs(monkeypatch, tmp_path, ["Timestep too small", "Timestep too small", ""])
    with pytest.raises(BenchError, match="low_1_fine"):
        divider.run_with_retake(str(tmp_path), "low_1", windows, "h", "n", "k", VDD)
    steps = fake_runs(monkeypatch, tmp_path, ["Error: singular matrix", ""])
    with pytest.raises(BenchError, match="low_1"):
        divider.run_with_retake(str(tmp_path), "low_1", windows, "h", "n", "k", VDD)
    assert len(steps) == 1


# highest input frequency

def search(frequencies, highest):
    """highest_passing on a divider that counts right up to highest, and the frequencies it tried."""
    tried = []

    def passes(frequency):
        tried.append(frequency)
        return frequency <= highest

    return divider.highest_passing(frequencies, passes), tried


def test_a_divider_right_at_the_top_needs_one_run():
    found, tried = search(divider.FREQUENCIES_GHZ, 12.0)
    assert found == divider.FREQUENCIES_GHZ[-1] and tried == [divider.FREQUENCIES_GHZ[-1]]


@pytest.mark.parametrize("highest", [4.0, 5.0, 5.5, 6.0, 6.6, 7.3, 8.0, 9.0, 9.5])
def test_below_the_top_the_search_finds_the_highest_frequency_that_passes(highest):
    found, tried = search(divider.FREQUENCIES_GHZ, highest)
    passing = [frequency for frequency in divider.FREQUENCIES_GHZ if frequency <= highest]
    assert found == (passing[-1] if passing else 0.0)
    assert len(tried) <= 4 and len(set(tried)) == len(tried)


# power and input capacitance

def supply_and_clock(window, supply_amps, clock_coulombs):
    """Columns as wrdata writes them: a steady supply current and a clk that draws its charge in the
    20 ps of each rising edge."""
    times, clock, current = [], [], []
    for cycle in range(window.cycles):
        rise = window.start + (cycle + 0.5) * window.period
        for moment, level, amps in ((rise - 1e-15, 0.0, 0.0), (rise, 0.0, clock_coulombs / 20e-12),
                                    (rise + 20e-12, VDD, clock_coulombs / 20e-12), (rise + 20.001e-12, VDD, 0.0)):
            times.append(moment)
            clock.append(level)
            current.append(amps)
    supply = [-supply_amps] * len(times)
    return [times, [0.0] * len(times), times, supply, times, current, times, clock]


def test_power_and_capacitance_read_known_values():
    window = divider.schedule([16], [0.2e-9])[0]
    columns = supply_and_clock(window, 10e-6, 0.35e-15)
    edges = output_edges([window], {})
    power_uw, cin_ff = divider.power_and_capacitance("own_1", window, edges, columns, VDD)
    assert power_uw == pytest.approx(7.0)
    assert cin_ff == pytest.approx(0.5, rel=1e-3)


def test_power_needs_three_output_edges():
    window = divider.schedule([16], [0.2e-9])[0]
    columns = supply_and_clock(window, 10e-6, 0.35e-15)
    with pytest.raises(BenchError, match="own_1"):
        divider.power_and_capacitance("own_1", window, output_edges([window], {})[:2], columns, VDD)
