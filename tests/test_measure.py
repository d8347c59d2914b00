import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "bench", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load("measure")
ngspice_run = load("ngspice_run")

NAN = float("nan")
PS = 1e-12
NS = 1e-9


def sampled(function, start, stop, count):
    times = [start + (stop - start) * index / (count - 1) for index in range(count)]
    return times, [function(moment) for moment in times]


def sine(frequency, amplitude=1.0, offset=0.0, phase=0.0):
    return lambda moment: offset + amplitude * math.sin(2 * math.pi * frequency * moment + phase)


# crossings

RAMP_TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP_VALUES = [0.0, 1.0, 2.0, 1.0, 0.0]


def test_crossings_interpolate_rising_edge():
    assert measure.crossings(RAMP_TIMES, RAMP_VALUES, 0.5, "rise") == pytest.approx([0.5])


def test_crossings_interpolate_falling_edge():
    assert measure.crossings(RAMP_TIMES, RAMP_VALUES, 1.5, "fall") == pytest.approx([2.5])


def test_crossings_rise_and_fall_differ():
    rising = measure.crossings(RAMP_TIMES, RAMP_VALUES, 1.5, "rise")
    falling = measure.crossings(RAMP_TIMES, RAMP_VALUES, 1.5, "fall")
    assert rising == pytest.approx([1.5])
    assert falling == pytest.approx([2.5])


def test_crossings_of_sine_fall_between_rises():
    times, values = sampled(sine(5e9), 0.0, 0.95 * NS, 1901)
    rising = measure.crossings(times, values, 0.0, "rise")
    falling = measure.crossings(times, values, 0.0, "fall")
    assert len(rising) == 4
    assert len(falling) == 5
    assert rising[0] == pytest.approx(200 * PS, rel=1e-4)
    assert falling[0] == pytest.approx(100 * PS, rel=1e-4)


def test_crossings_ignore_a_touch_of_the_level():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 2.0]
    assert measure.crossings(times, values, 1.0, "rise") == pytest.approx([3.0])
    assert measure.crossings(times, values, 1.0, "fall") == []


def test_crossings_through_a_sample_on_the_level_count_once():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert measure.crossings(times, values, 1.0, "rise") == pytest.approx([1.0])


@pytest.mark.parametrize("edge", ["up", "Rise", "", None])
def test_crossings_reject_unknown_edge(edge):
    with pytest.raises(ValueError):
        measure.crossings(RAMP_TIMES, RAMP_VALUES, 0.5, edge)


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0]),
    ([0.0, NAN, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, NAN, 2.0, 3.0]),
])
def test_crossings_reject_garbled_waveform(times, values):
    with pytest.raises(ValueError):
        measure.crossings(times, values, 0.5, "rise")


def test_crossings_reject_nan_level():
    with pytest.raises(ValueError):
        measure.crossings(RAMP_TIMES, RAMP_VALUES, NAN, "rise")


# mean_period

def test_mean_period_of_5ghz_sine():
    times, values = sampled(sine(5e9, 0.2, 0.35, 0.3), 0.0, 4 * NS, 4001)
    period = measure.mean_period(times, values, 0.35)
    assert period == pytest.approx(200 * PS, rel=1e-3)


def chirp(moment):
    # one 400 ps cycle, then 200 ps cycles, with rising zeros at 0, 400, 600, 800 and 1000 ps
    if moment < 400 * PS:
        phase = 2 * math.pi * moment / (400 * PS)
    else:
        phase = 2 * math.pi * (1 + (moment - 400 * PS) / (200 * PS))
    return math.sin(phase)


def test_mean_period_skips_leading_crossings():
    times, values = sampled(chirp, -100 * PS, 1100 * PS, 2401)
    assert measure.mean_period(times, values, 0.0) == pytest.approx(250 * PS, rel=1e-3)
    assert measure.mean_period(times, values, 0.0, skip=1) == pytest.approx(200 * PS, rel=1e-3)


def test_mean_period_needs_two_crossings_after_skip():
    times, values = sampled(chirp, -100 * PS, 1100 * PS, 2401)
    assert measure.mean_period(times, values, 0.0, skip=3) == pytest.approx(200 * PS, rel=1e-3)
    with pytest.raises(ValueError):
        measure.mean_period(times, values, 0.0, skip=4)
    with pytest.raises(ValueError):
        measure.mean_period(times, values, 5.0)


def test_mean_period_rejects_garbled_waveform():
    with pytest.raises(ValueError):
        measure.mean_period([], [], 0.0)
    with pytest.raises(ValueError):
        measure.mean_period([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.mean_period([0.0, 1.0, 0.5, 2.0], [-1.0, 1.0, -1.0, 1.0], 0.0)


# diff_amplitude

def differential(amplitude, common=0.45, offset=0.0, frequency=5e9):
    plus = lambda moment: common + offset / 2 + amplitude / 2 * math.sin(2 * math.pi * frequency * moment)
    minus = lambda moment: common - offset / 2 - amplitude / 2 * math.sin(2 * math.pi * frequency * moment)
    return plus, minus


def test_diff_amplitude_is_peak_of_difference():
    plus, minus = differential(0.3)
    times, high = sampled(plus, 0.0, 2 * NS, 4001)
    _, low = sampled(minus, 0.0, 2 * NS, 4001)
    assert measure.diff_amplitude(times, high, low, 0.0) == pytest.approx(0.3, rel=5e-3)
    assert measure.diff_amplitude(times, low, high, 0.0) == pytest.approx(0.3, rel=5e-3)


def test_diff_amplitude_ignores_offset():
    plus, minus = differential(0.3, offset=0.05)
    times, high = sampled(plus, 0.0, 2 * NS, 4001)
    _, low = sampled(minus, 0.0, 2 * NS, 4001)
    assert measure.diff_amplitude(times, high, low, 0.0) == pytest.approx(0.3, rel=5e-3)


def test_diff_amplitude_uses_only_samples_after_start():
    def plus(moment):
        amplitude = 0.1 if moment < 1 * NS else 0.3
        return 0.45 + amplitude / 2 * math.sin(2 * math.pi * 5e9 * moment)
    times, high = sampled(plus, 0.0, 3 * NS, 6001)
    low = [0.9 - value for value in high]
    assert measure.diff_amplitude(times, high, low, 1 * NS) == pytest.approx(0.3, rel=5e-3)
    assert measure.diff_amplitude(times, high, low, 0.0) < 0.3


def test_diff_amplitude_needs_a_full_cycle():
    plus, minus = differential(0.3)
    times, high = sampled(plus, 0.0, 2 * NS, 4001)
    _, low = sampled(minus, 0.0, 2 * NS, 4001)
    with pytest.raises(ValueError):
        measure.diff_amplitude(times, high, low, 1.85 * NS)
    with pytest.raises(ValueError):
        measure.diff_amplitude(times, high, low, 3 * NS)


def test_diff_amplitude_rejects_garbled_waveform():
    plus, minus = differential(0.3)
    times, high = sampled(plus, 0.0, 2 * NS, 401)
    _, low = sampled(minus, 0.0, 2 * NS, 401)
    with pytest.raises(ValueError):
        measure.diff_amplitude([], [], [], 0.0)
    with pytest.raises(ValueError):
        measure.diff_amplitude(times, high, low[:-1], 0.0)
    with pytest.raises(ValueError):
        measure.diff_amplitude(times, high[:100] + [NAN] + high[101:], low, 0.0)
    with pytest.raises(ValueError):
        measure.diff_amplitude(list(reversed(times)), high, low, 0.0)


# edge_errors and lock_error

REFERENCE = [index * 3.2 * NS for index in range(20)]


def test_edge_errors_positive_when_feedback_is_late():
    feedback = [edge + 15 * PS for edge in REFERENCE]
    errors = measure.edge_errors(REFERENCE, feedback)
    assert [reference for reference, _ in errors] == REFERENCE
    assert all(error == pytest.approx(15 * PS) for _, error in errors)


def test_edge_errors_negative_when_feedback_is_early():
    feedback = [edge - 15 * PS for edge in REFERENCE]
    errors = measure.edge_errors(REFERENCE, feedback)
    assert all(error == pytest.approx(-15 * PS) for _, error in errors)


def test_edge_errors_pick_the_nearest_feedback_edge():
    reference = [10 * NS]
    assert measure.edge_errors(reference, [9.0 * NS, 10.3 * NS, 12 * NS]) == [(10 * NS, pytest.approx(0.3 * NS))]
    assert measure.edge_errors(reference, [8.0 * NS, 9.7 * NS, 10.5 * NS]) == [(10 * NS, pytest.approx(-0.3 * NS))]
    assert measure.edge_errors(reference, [20 * NS]) == [(10 * NS, pytest.approx(10 * NS))]
    assert measure.edge_errors(reference, [1 * NS]) == [(10 * NS, pytest.approx(-9 * NS))]


@pytest.mark.parametrize("reference, feedback", [
    ([], [1.0]),
    ([1.0], []),
    ([1.0, NAN], [1.0, 2.0]),
    ([1.0, 2.0], [NAN, 2.0]),
    ([2.0, 1.0], [1.0, 2.0]),
    ([1.0, 2.0], [2.0, 2.0]),
])
def test_edge_errors_reject_garbled_edges(reference, feedback):
    with pytest.raises(ValueError):
        measure.edge_errors(reference, feedback)


def lock_feedback(errors):
    return [edge + error for edge, error in zip(REFERENCE, errors)]


def test_lock_error_is_largest_magnitude_in_either_order():
    errors = [2 * PS] * 20
    errors[10], errors[15] = 5 * PS, -9 * PS
    assert measure.lock_error(REFERENCE, lock_feedback(errors)) == pytest.approx(9 * PS)
    errors[10], errors[15] = -9 * PS, 5 * PS
    assert measure.lock_error(REFERENCE, lock_feedback(errors)) == pytest.approx(9 * PS)
    errors[10], errors[15] = 9 * PS, -5 * PS
    assert measure.lock_error(REFERENCE, lock_feedback(errors)) == pytest.approx(9 * PS)


def test_lock_error_looks_only_at_the_last_edges():
    errors = [2 * PS] * 20
    errors[3] = 400 * PS
    errors[19] = -3 * PS
    assert measure.lock_error(REFERENCE, lock_feedback(errors)) == pytest.approx(3 * PS)
    assert measure.lock_error(REFERENCE, lock_feedback(errors), last=17) == pytest.approx(400 * PS)


def test_lock_error_skips_edges_without_a_near_feedback_edge():
    feedback = [edge + 4 * PS for edge in REFERENCE]
    del feedback[18]
    del feedback[0:2]
    assert measure.lock_error(REFERENCE, feedback) == pytest.approx(4 * PS)
    assert measure.lock_error(REFERENCE, feedback, last=17) == pytest.approx(4 * PS)
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE, feedback, last=18)


def test_settled_error_is_the_signed_mean_of_the_last_edges():
    errors = [2 * PS] * 20
    errors[3] = 400 * PS
    errors[18], errors[19] = -4 * PS, -6 * PS
    expected = (14 * 2 - 4 - 6) * PS / 16
    assert measure.settled_error(REFERENCE, lock_feedback(errors)) == pytest.approx(expected)
    # swapped signs show as a swapped sign
    assert measure.settled_error(REFERENCE, lock_feedback([-error for error in errors])) == pytest.approx(-expected)
    with pytest.raises(ValueError):
        measure.settled_error(REFERENCE, lock_feedback(errors), last=21)
    with pytest.raises(ValueError):
        measure.settled_error(REFERENCE[:1], lock_feedback(errors)[:1])


def test_pre_step_error_picks_the_largest_difference_in_either_order():
    step = 10 * NS
    errors = [(2 * NS, -1 * PS), (5 * NS, 7 * PS), (8 * NS, 2 * PS), (11 * NS, 90 * PS)]
    assert measure.pre_step_error(errors, step, 2 * PS) == pytest.approx(5 * PS)
    errors = [(2 * NS, 7 * PS), (5 * NS, -1 * PS), (8 * NS, -9 * PS), (11 * NS, 90 * PS)]
    assert measure.pre_step_error(errors, step, 2 * PS) == pytest.approx(-11 * PS)
    # a settled error twice as large moves the figure by the difference
    assert measure.pre_step_error(errors, step, 4 * PS) == pytest.approx(-13 * PS)


@pytest.mark.parametrize("errors, step, settled", [
    ([(11 * NS, 1 * PS)], 10 * NS, 0.0),
    ([], 10 * NS, 0.0),
    ([(2 * NS, NAN)], 10 * NS, 0.0),
    ([(2 * NS, 1 * PS)], NAN, 0.0),
])
def test_pre_step_error_fails_without_edges_before_the_step(errors, step, settled):
    with pytest.raises(ValueError):
        measure.pre_step_error(errors, step, settled)


def test_departure_from_a_level_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.departure_from(times, [0.37, 0.36, 0.38, 0.30, 0.375], 0.375, 0.0, 2.5) == pytest.approx(-0.015)
    assert measure.departure_from(times, [0.37, 0.385, 0.36, 0.30, 0.375], 0.375, 0.0, 2.5) == pytest.approx(-0.015)
    assert measure.departure_from(times, [0.37, 0.39, 0.37, 0.30, 0.375], 0.375, 0.0, 2.5) == pytest.approx(0.015)
    assert measure.departure_from(times, [0.37, 0.39, 0.37, 0.30, 0.375], 0.375, 0.0, 4.0) == pytest.approx(-0.075)


@pytest.mark.parametrize("times, values, level, start, stop", [
    ([0.0, 1.0], [0.3, NAN], 0.3, 0.0, 1.0),
    ([0.0, 1.0], [0.3, 0.3], NAN, 0.0, 1.0),
    ([0.0, 1.0], [0.3, 0.3], 0.3, 0.5, 2.0),
    ([0.0, 1.0], [0.3, 0.3], 0.3, 1.0, 0.5),
    ([0.0, 1.0], [0.3], 0.3, 0.0, 1.0),
])
def test_departure_from_rejects_garbled_input(times, values, level, start, stop):
    with pytest.raises(ValueError):
        measure.departure_from(times, values, level, start, stop)


def test_lock_error_needs_enough_edges():
    feedback = [edge + 4 * PS for edge in REFERENCE]
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE[:10], feedback[:10])
    with pytest.raises(ValueError):
        measure.lock_error([], feedback)
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE, [])
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE, feedback[:5] + [NAN] + feedback[6:])


# band_overlap_pct

RISING_BANDS = [(2.0e9, 2.6e9), (2.5e9, 3.1e9), (3.04e9, 3.7e9)]


def test_band_overlap_is_least_adjacent_overlap():
    # 0.1 of 0.6 GHz and 0.06 of 0.6 GHz
    assert measure.band_overlap_pct(RISING_BANDS) == pytest.approx(10.0)
    assert measure.band_overlap_pct(RISING_BANDS[:2]) == pytest.approx(100 / 6)


def test_band_overlap_same_for_falling_frequency():
    assert measure.band_overlap_pct(list(reversed(RISING_BANDS))) == pytest.approx(10.0)
    falling = [(3.04e9, 3.7e9), (2.5e9, 3.1e9), (2.0e9, 2.6e9)]
    assert measure.band_overlap_pct(falling) == pytest.approx(10.0)


def test_band_overlap_least_in_either_order():
    first = [(2.0e9, 2.6e9), (2.54e9, 3.14e9), (3.0e9, 3.6e9)]
    second = [(2.0e9, 2.6e9), (2.46e9, 3.06e9), (3.0e9, 3.6e9)]
    assert measure.band_overlap_pct(first) == pytest.approx(10.0)
    assert measure.band_overlap_pct(second) == pytest.approx(10.0)


def test_band_overlap_divides_by_the_narrower_band():
    assert measure.band_overlap_pct([(2.0e9, 3.0e9), (2.9e9, 3.1e9)]) == pytest.approx(50.0)


def test_band_gap_is_negative():
    assert measure.band_overlap_pct([(2.0e9, 2.5e9), (2.55e9, 3.05e9)]) == pytest.approx(-10.0)


def test_band_overlap_uses_pairs_as_given():
    bands = [(2.0e9, 3.0e9), (4.0e9, 5.0e9), (2.9e9, 4.1e9)]
    assert measure.band_overlap_pct(bands) == pytest.approx(-100.0)


@pytest.mark.parametrize("bands", [
    [],
    [(2.0e9, 3.0e9)],
    [(2.0e9, 3.0e9), (3.0e9, 3.0e9)],
    [(3.0e9, 2.0e9), (2.5e9, 3.5e9)],
    [(2.0e9, NAN), (2.5e9, 3.5e9)],
    [(2.0e9, 3.0e9), (NAN, 3.5e9)],
])
def test_band_overlap_rejects_bad_bands(bands):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(bands)


# tone

def test_tone_finds_sine_between_bins():
    # 16 ns window gives 62.5 MHz bins, so 1.03 GHz lies near half a bin off
    times, values = sampled(sine(1.03e9, 0.02, 0.4, 0.7), 0.0, 20 * NS, 3001)
    frequency, amplitude = measure.tone(times, values, 2 * NS, 18 * NS)
    assert abs(frequency - 1.03e9) < 62.5e6
    assert amplitude == pytest.approx(0.02, rel=0.05)


def test_tone_finds_sine_on_a_bin():
    times, values = sampled(sine(312.5e6, 0.005, 0.3), 0.0, 20 * NS, 3001)
    frequency, amplitude = measure.tone(times, values, 3.2 * NS, 16 * NS)
    assert abs(frequency - 312.5e6) < 1 / (12.8 * NS)
    assert amplitude == pytest.approx(0.005, rel=0.05)


def test_tone_picks_the_larger_of_two_in_either_order():
    first = lambda moment: sine(1.0e9, 0.03)(moment) + sine(2.5e9, 0.01)(moment)
    second = lambda moment: sine(1.0e9, 0.01)(moment) + sine(2.5e9, 0.03)(moment)
    times, values = sampled(first, 0.0, 16 * NS, 3001)
    frequency, amplitude = measure.tone(times, values, 0.0, 16 * NS)
    assert frequency == pytest.approx(1.0e9, abs=62.5e6)
    assert amplitude == pytest.approx(0.03, rel=0.05)
    times, values = sampled(second, 0.0, 16 * NS, 3001)
    frequency, amplitude = measure.tone(times, values, 0.0, 16 * NS)
    assert frequency == pytest.approx(2.5e9, abs=62.5e6)
    assert amplitude == pytest.approx(0.03, rel=0.05)


def test_tone_rejects_bad_window_and_waveform():
    times, values = sampled(sine(1e9), 0.0, 10 * NS, 501)
    with pytest.raises(ValueError):
        measure.tone(times, values, 5 * NS, 5 * NS)
    with pytest.raises(ValueError):
        measure.tone(times, values, 6 * NS, 5 * NS)
    with pytest.raises(ValueError):
        measure.tone(times, values, -1 * NS, 5 * NS)
    with pytest.raises(ValueError):
        measure.tone(times, values, 1 * NS, 11 * NS)
    with pytest.raises(ValueError):
        measure.tone([], [], 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.tone(times, values[:-1], 1 * NS, 5 * NS)
    with pytest.raises(ValueError):
        measure.tone(times, values[:200] + [NAN] + values[201:], 1 * NS, 5 * NS)


# fm_spur_dbc

def test_fm_spur_of_known_ripple():
    # 2 GHz/V with 10 mV at 312.5 MHz gives a modulation index of 0.064
    assert measure.fm_spur_dbc(2e9, 10e-3, 312.5e6) == pytest.approx(20 * math.log10(0.032))
    assert measure.fm_spur_dbc(2e9, 10e-3, 312.5e6) == pytest.approx(-29.897, abs=1e-3)
    assert measure.fm_spur_dbc(-2e9, 10e-3, 312.5e6) == pytest.approx(-29.897, abs=1e-3)


def test_fm_spur_scales_with_ripple_and_frequency():
    base = measure.fm_spur_dbc(2e9, 10e-6, 312.5e6)
    assert measure.fm_spur_dbc(2e9, 20e-6, 312.5e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert measure.fm_spur_dbc(2e9, 10e-6, 625e6) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("arguments", [
    (2e9, 0.0, 312.5e6),
    (2e9, -1e-6, 312.5e6),
    (2e9, 1e-6, 0.0),
    (0.0, 1e-6, 312.5e6),
    (NAN, 1e-6, 312.5e6),
    (2e9, NAN, 312.5e6),
])
def test_fm_spur_rejects_bad_inputs(arguments):
    with pytest.raises(ValueError):
        measure.fm_spur_dbc(*arguments)


# chatter

DRIFT_LIMIT = 0.25e6


def test_chatter_reads_a_settled_sine():
    # a 200 ns window gives 5 MHz bins, so 612 MHz lies off a bin
    times, values = sampled(sine(612e6, 0.0005, 0.42, 0.3), 0.0, 220 * NS, 44001)
    found = measure.chatter(times, values, 20 * NS, 220 * NS, DRIFT_LIMIT)
    assert found.tone
    assert abs(found.frequency - 612e6) < 5e6
    assert found.amplitude == pytest.approx(0.0005, rel=0.05)
    assert found.ripple_pp == pytest.approx(0.001, rel=0.02)
    assert found.lowest == pytest.approx(15e6)


def test_chatter_removes_the_drift_under_its_limit():
    ramp = lambda moment: sine(612e6, 0.0005, 0.42)(moment) + 0.05e6 * moment
    times, values = sampled(ramp, 0.0, 200 * NS, 40001)
    found = measure.chatter(times, values, 0.0, times[-1], DRIFT_LIMIT)
    assert found.drift == pytest.approx(0.05e6, rel=0.02)
    assert found.frequency == pytest.approx(612e6, abs=5e6)
    assert found.ripple_pp == pytest.approx(0.001, rel=0.02)


def test_chatter_refuses_a_10mv_ramp_over_20ns():
    times, values = sampled(lambda moment: 0.42 + 0.010 * moment / (20 * NS), 0.0, 20 * NS, 4001)
    with pytest.raises(ValueError, match="drifts"):
        measure.chatter(times, values, 0.0, 20 * NS, DRIFT_LIMIT)


def test_chatter_reads_no_tone_in_a_10mv_ramp_over_200ns():
    times, values = sampled(lambda moment: 0.42 + 0.010 * moment / (200 * NS), 0.0, 200 * NS, 4001)
    found = measure.chatter(times, values, 0.0, 200 * NS, DRIFT_LIMIT)
    assert not found.tone
    assert found.frequency is None and found.amplitude is None
    assert found.ripple_pp == pytest.approx(0.0, abs=1e-9)


def test_chatter_reads_wander_at_three_bins_as_no_tone():
    times, values = sampled(sine(3 / (200 * NS), 0.002, 0.42), 0.0, 200 * NS, 4001)
    found = measure.chatter(times, values, 0.0, 200 * NS, DRIFT_LIMIT)
    assert not found.tone
    assert found.ripple_pp > 0.002


def test_chatter_reads_a_tone_just_above_three_bins():
    times, values = sampled(sine(5 / (200 * NS), 0.002, 0.42), 0.0, 200 * NS, 4001)
    found = measure.chatter(times, values, 0.0, 200 * NS, DRIFT_LIMIT)
    assert found.frequency == pytest.approx(25e6, abs=2.5e6)


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0], [0.4]),
    ([0.0, 100 * NS, 200 * NS], [0.4, 0.4]),
    ([0.0, 100 * NS], [0.4, 0.4, 0.4]),
    ([0.0, 100 * NS, 200 * NS], [0.4, NAN, 0.4]),
    ([0.0, NAN, 200 * NS], [0.4, 0.4, 0.4]),
    ([0.0, 200 * NS, 100 * NS], [0.4, 0.4, 0.4]),
])
def test_chatter_rejects_missing_short_or_garbled_input(times, values):
    with pytest.raises(ValueError):
        measure.chatter(times, values, 0.0, 200 * NS, DRIFT_LIMIT)


def test_chatter_rejects_a_bad_window_or_limit():
    times, values = sampled(sine(612e6, 0.0005, 0.42), 0.0, 200 * NS, 4001)
    for start, stop, limit in ((0.0, 0.0, DRIFT_LIMIT), (100 * NS, 50 * NS, DRIFT_LIMIT),
                               (-1 * NS, 200 * NS, DRIFT_LIMIT), (0.0, 201 * NS, DRIFT_LIMIT),
                               (0.0, 200 * NS, 0.0), (0.0, 200 * NS, NAN)):
        with pytest.raises(ValueError):
            measure.chatter(times, values, start, stop, limit)


# worst

def test_worst_in_either_order():
    assert measure.worst([1.0, 3.0, 2.0], "max") == 3.0
    assert measure.worst([2.0, 3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0, 2.0], "min") == 1.0
    assert measure.worst([2.0, 3.0, 1.0], "min") == 1.0
    assert measure.worst([-5.0, -2.0], "max") == -2.0
    assert measure.worst([-2.0, -5.0], "min") == -5.0
    assert measure.worst([196.0, 210.0], "max") == 210.0
    assert measure.worst([210.0, 196.0], "max") == 210.0


@pytest.mark.parametrize("values, sense", [
    ([], "max"),
    ([], "min"),
    ([1.0, NAN, 2.0], "max"),
    ([NAN, 1.0], "min"),
    ([1.0, 2.0], "largest"),
])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(ValueError):
        measure.worst(values, sense)


# wrdata columns

def test_columns_from_wrdata_file(tmp_path):
    path = tmp_path / "clock.data"
    with open(path, "w") as out:
        for index in range(2001):
            moment = index * 1 * PS
            out.write(f" {moment:.12e} {0.35 + 0.2 * math.sin(2 * math.pi * 5e9 * moment):.12e}\n")
    times, values = ngspice_run.read_columns(str(path), "clock")
    assert measure.mean_period(times, values, 0.35) == pytest.approx(200 * PS, rel=1e-3)


# amplitude settling


def growing(settle, rate):
    """Differential sine at 5 GHz whose amplitude ramps from 0 to 0.2 V by time settle, then holds."""
    def plus(moment):
        amplitude = 0.2 * min(1.0, moment / settle) if rate > 0 else 0.2 * max(1.0, 3 - 2 * moment / settle)
        return amplitude / 2 * math.sin(2 * math.pi * 5e9 * moment)
    return plus


def test_settle_time_of_a_growing_amplitude():
    times, plus = sampled(growing(100 * NS, 1), 0, 300 * NS, 60001)
    minus = [-value for value in plus]
    settled = measure.amplitude_settle_time(times, plus, minus, 0.2, 0.08, 2 * NS)
    # 92% of the final amplitude is reached at 92 ns, inside the window that starts at 92 ns
    assert 90 * NS <= settled <= 94 * NS


def test_settle_time_of_a_falling_amplitude_differs_from_a_rising_one():
    times, plus = sampled(growing(100 * NS, -1), 0, 300 * NS, 60001)
    minus = [-value for value in plus]
    settled = measure.amplitude_settle_time(times, plus, minus, 0.2, 0.08, 2 * NS)
    # from 0.6 V down, 1.08 times the target is reached at 96 ns
    assert 94 * NS <= settled <= 98 * NS


def test_settle_time_halves_with_a_twice_faster_ramp():
    times, plus = sampled(growing(50 * NS, 1), 0, 300 * NS, 60001)
    minus = [-value for value in plus]
    assert measure.amplitude_settle_time(times, plus, minus, 0.2, 0.08, 2 * NS) <= 48 * NS


def test_settle_time_raises_when_the_amplitude_never_settles():
    times, plus = sampled(sine(5e9, 0.05), 0, 50 * NS, 20001)
    minus = [-value for value in plus]
    with pytest.raises(ValueError):
        measure.amplitude_settle_time(times, plus, minus, 0.2, 0.08, 2 * NS)


def test_settle_time_rejects_garbled_input():
    times, plus = sampled(sine(5e9, 0.1), 0, 10 * NS, 4001)
    with pytest.raises(ValueError):
        measure.amplitude_settle_time(times, plus, plus[:-1], 0.2, 0.08, 2 * NS)
    with pytest.raises(ValueError):
        measure.amplitude_settle_time(times, plus, [NAN] * len(plus), 0.2, 0.08, 2 * NS)
    with pytest.raises(ValueError):
        measure.amplitude_settle_time(times, plus, plus, 0.2, 0.08, 20 * NS)
    with pytest.raises(ValueError):
        measure.amplitude_settle_time([], [], [], 0.2, 0.08, 2 * NS)


# oscillation in one window

def differential_pair(frequency, amplitude, common=0.5):
    """plus and minus of a differential sine whose difference peaks at amplitude."""
    return sine(frequency, amplitude / 2, common), sine(frequency, -amplitude / 2, common)


def window_of(frequency, amplitude, stop=2 * NS, step=2.5 * PS):
    count = int(round(stop / step)) + 1
    plus, minus = differential_pair(frequency, amplitude)
    times, high = sampled(plus, 0, stop, count)
    _, low = sampled(minus, 0, stop, count)
    return times, high, low


def test_oscillation_of_a_known_sine():
    times, plus, minus = window_of(4.3e9, 0.2)
    frequency, amplitude = measure.oscillation(times, plus, minus, 0, 2 * NS, 0.02)
    assert frequency == pytest.approx(4.3e9, rel=2e-3)
    assert amplitude == pytest.approx(0.2, rel=5e-3)


def test_oscillation_tells_frequency_and_amplitude_apart():
    times, plus, minus = window_of(1.7e9, 0.1)
    frequency, amplitude = measure.oscillation(times, plus, minus, 0, 2 * NS, 0.02)
    assert frequency == pytest.approx(1.7e9, rel=2e-3)
    assert amplitude == pytest.approx(0.1, rel=5e-3)


def test_oscillation_with_swapped_sides_reads_the_same():
    times, plus, minus = window_of(5e9, 0.2)
    straight = measure.oscillation(times, plus, minus, 0, 2 * NS, 0.02)
    swapped = measure.oscillation(times, minus, plus, 0, 2 * NS, 0.02)
    assert swapped[0] == pytest.approx(straight[0], rel=2e-3)
    assert swapped[1] == pytest.approx(straight[1], rel=2e-3)


def test_oscillation_reads_only_its_window():
    times, plus = sampled(lambda moment: 0.5 + (0.1 if moment < 2 * NS else 0.05)
                          * math.sin(2 * math.pi * 5e9 * moment), 0, 4 * NS, 1601)
    minus = [1.0 - value for value in plus]
    _, early = measure.oscillation(times, plus, minus, 0, 2 * NS, 0.02)
    _, late = measure.oscillation(times, plus, minus, 2 * NS, 4 * NS, 0.02)
    assert early == pytest.approx(0.2, rel=0.01)
    assert late == pytest.approx(0.1, rel=0.01)


def test_a_silent_ring_has_no_frequency_and_zero_amplitude():
    times, plus, minus = window_of(5e9, 0.01)
    assert measure.oscillation(times, plus, minus, 0, 2 * NS, 0.02) == (None, 0.0)
    flat = [0.7] * len(times)
    assert measure.oscillation(times, flat, flat, 0, 2 * NS, 0.02) == (None, 0.0)


def test_oscillation_rejects_garbled_input():
    times, plus, minus = window_of(5e9, 0.2)
    with pytest.raises(ValueError):
        measure.oscillation(times, plus, minus[:-1], 0, 2 * NS, 0.02)
    with pytest.raises(ValueError):
        measure.oscillation(times, plus, [NAN] * len(minus), 0, 2 * NS, 0.02)
    with pytest.raises(ValueError):
        measure.oscillation(times, plus, minus, 2 * NS, 1 * NS, 0.02)
    with pytest.raises(ValueError):
        measure.oscillation(times, plus, minus, 5 * NS, 6 * NS, 0.02)
    with pytest.raises(ValueError):
        measure.oscillation(times, plus, minus, 0, 2 * NS, 0)


def test_oscillation_needs_a_full_cycle():
    times, plus, minus = window_of(0.3e9, 0.2)
    with pytest.raises(ValueError):
        measure.oscillation(times, plus, minus, 0, 2 * NS, 0.02)


# mean and slope of a trace

def test_mean_value_of_a_ramp_and_a_step():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.mean_value(times, [0.0, 1.0, 2.0, 3.0, 4.0], 1.0, 3.0) == pytest.approx(2.0)
    assert measure.mean_value(times, [0.0, 0.0, 1.0, 1.0, 1.0], 0.5, 3.5) == pytest.approx(2.0 / 3.0)


def test_mean_value_rejects_a_window_outside_the_trace():
    with pytest.raises(ValueError):
        measure.mean_value([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)
    with pytest.raises(ValueError):
        measure.mean_value([0.0, 1.0], [0.0, 1.0], 0.8, 0.2)
    with pytest.raises(ValueError):
        measure.mean_value([0.0, 1.0], [0.0, NAN], 0.0, 1.0)


def test_slope_of_rising_and_falling_ramps():
    times = [index * 0.1 for index in range(11)]
    assert measure.slope(times, [0.5 + 2.0 * moment for moment in times], 0.0, 1.0) == pytest.approx(2.0)
    assert measure.slope(times, [0.5 - 3.0 * moment for moment in times], 0.2, 0.8) == pytest.approx(-3.0)


def test_slope_rejects_short_and_garbled_traces():
    with pytest.raises(ValueError):
        measure.slope([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 0.9)
    with pytest.raises(ValueError):
        measure.slope([0.0, 1.0, 2.0], [0.0, NAN, 2.0], 0.0, 2.0)


# local gain of a band

# a band read at 0.25 to 0.45 V: slopes 4, 6, 8 and 2 GHz/V
BAND_CONTROLS = [0.25, 0.30, 0.35, 0.40, 0.45]
BAND_FREQUENCIES = [4.0e9, 4.2e9, 4.5e9, 4.9e9, 5.0e9]


def test_local_gains_from_a_known_table():
    gains = measure.local_gains(BAND_CONTROLS, BAND_FREQUENCIES)
    assert gains == pytest.approx([4e9, 6e9, 8e9, 2e9])
    assert measure.gain_ratio(gains) == pytest.approx(4.0)


def test_gain_at_a_point_spans_its_neighbours():
    assert measure.gain_at(BAND_CONTROLS, BAND_FREQUENCIES, 2) == pytest.approx(7e9)
    assert measure.gain_at(BAND_CONTROLS, BAND_FREQUENCIES, 0) == pytest.approx(4e9)
    assert measure.gain_at(BAND_CONTROLS, BAND_FREQUENCIES, 4) == pytest.approx(2e9)


def test_gain_ratio_in_either_order_and_sign():
    assert measure.gain_ratio([2e9, 8e9, 4e9]) == pytest.approx(4.0)
    assert measure.gain_ratio([8e9, 4e9, 2e9]) == pytest.approx(4.0)
    assert measure.gain_ratio([-2e9, -8e9]) == pytest.approx(4.0)


@pytest.mark.parametrize("controls, frequencies", [
    ([0.25, 0.30], [4e9]),
    ([0.25], [4e9]),
    ([0.30, 0.25], [4e9, 4.2e9]),
    ([0.25, 0.25], [4e9, 4.2e9]),
    ([0.25, 0.30], [4e9, NAN]),
])
def test_local_gains_reject_bad_tables(controls, frequencies):
    with pytest.raises(ValueError):
        measure.local_gains(controls, frequencies)


def test_gain_at_and_ratio_reject_bad_input():
    with pytest.raises(ValueError):
        measure.gain_at(BAND_CONTROLS, BAND_FREQUENCIES, 5)
    with pytest.raises(ValueError):
        measure.gain_ratio([])
    with pytest.raises(ValueError):
        measure.gain_ratio([1e9, 0.0])


# overlap with silent bands

def test_overlap_with_a_silent_neighbour_is_zero():
    bands = [(1.0, 2.0), (1.8, 3.0), None, (3.5, 4.5)]
    assert measure.overlap_with_silent_pct(bands) == 0.0
    assert measure.overlap_with_silent_pct(bands[:2]) == pytest.approx(20.0)


def test_overlap_with_silent_picks_the_least_in_either_order():
    rising = [(1.0, 2.0), (1.8, 3.0), (2.5, 4.0)]
    falling = [(2.5, 4.0), (1.8, 3.0), (1.0, 2.0)]
    assert measure.overlap_with_silent_pct(rising) == pytest.approx(20.0)
    assert measure.overlap_with_silent_pct(falling) == pytest.approx(20.0)


def test_overlap_with_silent_rejects_bad_bands():
    with pytest.raises(ValueError):
        measure.overlap_with_silent_pct([(1.0, 2.0)])
    with pytest.raises(ValueError):
        measure.overlap_with_silent_pct([(2.0, 1.0), (1.5, 3.0)])


# held level and divided frequency

def test_held_level_reads_a_steady_level_under_ripple():
    times, values = sampled(sine(1e9, 0.5e-3, offset=0.42), 0.0, 20 * NS, 4001)
    assert measure.held_level(times, values, 0.0, 20 * NS, 1e-3) == pytest.approx(0.42, abs=2e-5)


@pytest.mark.parametrize("rate", [0.5e-3 / NS, -0.5e-3 / NS])
def test_held_level_refuses_a_drift_of_either_sign(rate):
    times, values = sampled(lambda moment: 0.42 + rate * moment, 0.0, 10 * NS, 101)
    with pytest.raises(ValueError, match="drifts"):
        measure.held_level(times, values, 0.0, 10 * NS, 1e-3)
    assert measure.held_level(times, values, 0.0, 10 * NS, 6e-3) == pytest.approx(0.42 + rate * 5 * NS)


def test_held_level_rejects_bad_input():
    times, values = sampled(lambda moment: 0.4, 0.0, 10 * NS, 11)
    with pytest.raises(ValueError):
        measure.held_level(times, values, 0.0, 10 * NS, 0.0)
    with pytest.raises(ValueError):
        measure.held_level(times, values[:-1], 0.0, 10 * NS, 1e-3)
    with pytest.raises(ValueError):
        measure.held_level(times, values[:5] + [NAN] + values[6:], 0.0, 10 * NS, 1e-3)


def test_divided_frequency_of_known_edges():
    edges = [30 * NS + k * 3.2 * NS for k in range(21)]
    assert measure.divided_frequency(edges, 16, 20) == pytest.approx(5e9)
    assert measure.divided_frequency(edges, 8, 20) == pytest.approx(2.5e9)


def test_divided_frequency_needs_its_periods():
    edges = [k * 3.2 * NS for k in range(20)]
    with pytest.raises(ValueError, match="19 divider periods"):
        measure.divided_frequency(edges, 16, 20)


@pytest.mark.parametrize("edges", [[], [1 * NS, 1 * NS, 2 * NS], [2 * NS, 1 * NS], [1 * NS, NAN]])
def test_divided_frequency_rejects_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.divided_frequency(edges, 16, 1)


# correction steps

def drift_with_step(step, drift=5e3, at=30 * NS, rise=2.5 * NS, ripple=0.0):
    """vtail drifting at drift V/s with one step of size step spread over rise, and a 5 GHz ripple."""
    def level(moment):
        share = min(max((moment - at) / rise, 0.0), 1.0)
        return 0.45 + drift * moment + step * share + ripple * math.sin(2 * math.pi * 5e9 * moment)
    return sampled(level, 0.0, 60 * NS, 12001)


def test_correction_step_reads_a_known_step_with_the_drift_taken_out():
    times, values = drift_with_step(-0.12e-3, ripple=20e-6)
    step, drift = measure.correction_step(times, values, 5 * NS, 55 * NS, 10 * NS)
    assert step == pytest.approx(-0.12e-3, rel=0.05)
    assert drift == pytest.approx(5e3, rel=0.05)


def test_correction_step_shows_a_doubled_step_and_a_swapped_sign():
    times, values = drift_with_step(-0.24e-3)
    assert measure.correction_step(times, values, 5 * NS, 55 * NS, 10 * NS)[0] == pytest.approx(-0.24e-3, rel=0.05)
    times, values = drift_with_step(0.12e-3)
    assert measure.correction_step(times, values, 5 * NS, 55 * NS, 10 * NS)[0] == pytest.approx(0.12e-3, rel=0.05)


@pytest.mark.parametrize("first, second", [(-0.1e-3, -0.2e-3), (-0.2e-3, -0.1e-3)])
def test_correction_step_takes_the_larger_of_two(first, second):
    def level(moment):
        return 0.45 + 5e3 * moment + first * min(max((moment - 15 * NS) / (2 * NS), 0), 1) \
            + second * min(max((moment - 40 * NS) / (2 * NS), 0), 1)
    times, values = sampled(level, 0.0, 60 * NS, 12001)
    assert measure.correction_step(times, values, 5 * NS, 55 * NS, 10 * NS)[0] == pytest.approx(-0.2e-3, rel=0.05)


def test_correction_step_without_a_step_reads_next_to_nothing():
    times, values = drift_with_step(0.0)
    assert abs(measure.correction_step(times, values, 5 * NS, 55 * NS, 10 * NS)[0]) < 1e-7


def test_correction_step_refuses_a_window_outside_the_waveform():
    times, values = drift_with_step(-0.12e-3)
    with pytest.raises(ValueError):
        measure.correction_step(times, values, 5 * NS, 70 * NS, 10 * NS)


def test_correction_step_refuses_a_garbled_waveform():
    times, values = drift_with_step(-0.12e-3)
    values[100] = NAN
    with pytest.raises(ValueError):
        measure.correction_step(times, values, 5 * NS, 55 * NS, 10 * NS)


# start hand-over

def start_trace(remainder, settle, handover=40 * NS):
    """vtail reaching final + remainder at the hand-over, then straight to final over settle."""
    final = 0.45

    def level(moment):
        if moment < handover:
            return final + remainder * moment / handover
        share = min((moment - handover) / settle, 1.0)
        return final + remainder * (1 - share)
    times, values = sampled(level, 0.0, 120 * NS, 24001)
    flag = [0.7 if moment > handover else 0.0 for moment in times]
    return times, values, flag, final


def test_handover_reads_remainder_and_settling():
    times, values, flag, final = start_trace(2e-3, 20 * NS)
    moment, remainder, settling = measure.handover(times, values, flag, 0.35, final, 0.25e-3, times[-1])
    assert moment == pytest.approx(40 * NS, abs=0.01 * NS)
    assert remainder == pytest.approx(2e-3, rel=0.01)
    # within 0.25 mV of 2 mV after seven eighths of the 20 ns
    assert settling == pytest.approx(17.5 * NS, rel=0.01)


def test_handover_keeps_the_remainder_sign():
    times, values, flag, final = start_trace(-4e-3, 20 * NS)
    _, remainder, settling = measure.handover(times, values, flag, 0.35, final, 0.25e-3, times[-1])
    assert remainder == pytest.approx(-4e-3, rel=0.01)
    assert settling == pytest.approx(18.75 * NS, rel=0.01)


def test_handover_without_the_flag_fails():
    times, values, flag, final = start_trace(2e-3, 20 * NS)
    with pytest.raises(ValueError):
        measure.handover(times, values, [0.0] * len(times), 0.35, final, 0.25e-3, times[-1])


def test_handover_still_outside_at_the_end_fails():
    times, values, flag, final = start_trace(2e-3, 200 * NS)
    with pytest.raises(ValueError):
        measure.handover(times, values, flag, 0.35, final, 0.25e-3, times[-1])


# departure after wake

@pytest.mark.parametrize("rise, fall", [(1e-3, -2e-3), (2e-3, -1e-3)])
def test_largest_departure_is_signed_and_the_larger_either_way(rise, fall):
    def level(moment):
        if moment < 10 * NS:
            return 0.4
        if moment < 20 * NS:
            return 0.4 + rise
        return 0.4 + fall
    times, values = sampled(level, 0.0, 40 * NS, 4001)
    found = measure.largest_departure(times, values, 5 * NS, 35 * NS)
    assert found == pytest.approx(fall if abs(fall) > abs(rise) else rise)


def test_largest_departure_refuses_a_window_outside_the_waveform():
    times, values = sampled(lambda moment: 0.4, 0.0, 40 * NS, 401)
    with pytest.raises(ValueError):
        measure.largest_departure(times, values, 30 * NS, 50 * NS)


# cycle_counts

def ring_and_feedback(ratio, cycles, period=0.2 * NS):
    ring = [index * period for index in range(ratio * cycles + 2)]
    feedback = [(index * ratio + 0.5) * period for index in range(cycles + 1)]
    return ring, feedback


def test_cycle_counts_read_the_ratio():
    ring, feedback = ring_and_feedback(16, 10)
    assert measure.cycle_counts(ring, feedback) == [16] * 10


def test_cycle_counts_show_a_wrong_ratio():
    ring, feedback = ring_and_feedback(15, 4)
    assert measure.cycle_counts(ring, feedback) == [15] * 4


def test_cycle_counts_show_a_skipped_feedback_edge():
    ring, feedback = ring_and_feedback(16, 4)
    assert measure.cycle_counts(ring, feedback[:2] + feedback[3:]) == [16, 32, 16]


def test_cycle_counts_refuse_a_ring_that_stops():
    ring, feedback = ring_and_feedback(16, 4)
    with pytest.raises(ValueError, match="span"):
        measure.cycle_counts(ring[:40], feedback)


@pytest.mark.parametrize("ring, feedback", [
    ([], [1.0, 2.0]),
    ([0.0, 1.0, 2.0, 3.0], []),
    ([0.0, 1.0, 2.0, 3.0], [1.5]),
    ([0.0, NAN, 2.0, 3.0], [0.5, 2.5]),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 2.5]),
])
def test_cycle_counts_refuse_missing_or_garbled_edges(ring, feedback):
    with pytest.raises(ValueError):
        measure.cycle_counts(ring, feedback)


# step_correction

STEP_REFERENCE = [(1 + 3.2 * index) * NS for index in range(11)]


def control_after_step(drop, trend=0.0, step_index=3):
    """vctrl on a steady trend that falls by drop per cycle from the step edge on."""
    step = STEP_REFERENCE[step_index]

    def level(moment):
        cycles = max(0.0, (moment - step) / (3.2 * NS))
        return 0.4 + trend * moment / NS - drop * cycles

    return sampled(level, 0.0, 40 * NS, 4001)


def test_step_correction_reads_a_fall_as_demanded():
    times, values = control_after_step(0.1e-3, trend=0.02e-3)
    move, sign = measure.step_correction(times, values, STEP_REFERENCE, 3, -1, 0.1e-3)
    assert move == pytest.approx(-0.65e-3, rel=1e-3)
    assert sign == 1


def test_step_correction_shows_a_swapped_sign():
    times, values = control_after_step(-0.1e-3, trend=-0.02e-3)
    move, sign = measure.step_correction(times, values, STEP_REFERENCE, 3, -1, 0.1e-3)
    assert move == pytest.approx(0.65e-3, rel=1e-3)
    assert sign == -1


def test_step_correction_removes_the_trend_before_the_step():
    times, values = control_after_step(0.0, trend=0.5e-3)
    move, sign = measure.step_correction(times, values, STEP_REFERENCE, 3, -1, 0.1e-3)
    assert move == pytest.approx(0.0, abs=1e-9)
    assert sign == 0


@pytest.mark.parametrize("reference, step_index", [
    (STEP_REFERENCE, 1),
    (STEP_REFERENCE, 10),
    (STEP_REFERENCE[:3], 3),
    ([], 3),
    (STEP_REFERENCE[:5] + [NAN] + STEP_REFERENCE[6:], 3),
    ([edge + 30 * NS for edge in STEP_REFERENCE], 3),
])
def test_step_correction_refuses_missing_or_garbled_input(reference, step_index):
    times, values = control_after_step(0.1e-3)
    with pytest.raises(ValueError):
        measure.step_correction(times, values, reference, step_index, -1, 0.1e-3)


def test_step_correction_refuses_a_garbled_waveform():
    times, values = control_after_step(0.1e-3)
    values[100] = NAN
    with pytest.raises(ValueError):
        measure.step_correction(times, values, STEP_REFERENCE, 3, -1, 0.1e-3)
    with pytest.raises(ValueError):
        measure.step_correction(times, values[:-1], STEP_REFERENCE, 3, -1, 0.1e-3)


@pytest.mark.parametrize("demanded, least", [(0, 0.1e-3), (-1, 0.0), (1, NAN)])
def test_step_correction_refuses_bad_settings(demanded, least):
    times, values = control_after_step(0.1e-3)
    with pytest.raises(ValueError):
        measure.step_correction(times, values, STEP_REFERENCE, 3, demanded, least)
