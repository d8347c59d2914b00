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


# deck

def largest_step(windows):
    text = divider.deck("run", windows, "header.sp", "cells.sp", "kit.sp", VDD)
    line = next(line for line in text.splitlines() if line.startswith(".tran"))
    return float(line.split()[4])


def test_step_is_a_fiftieth_of_the_shortest_period_within_the_cap():
    assert largest_step(divider.schedule([16, 8], [1 / 7.29e9] * 2)) == pytest.approx(1 / 7.29e9 / 50, rel=1e-3)
    assert largest_step(divider.schedule([16, 8], [1 / 1.2e9] * 2)) == pytest.approx(5e-12)
    assert largest_step(own_windows()) == pytest.approx(4e-12)
