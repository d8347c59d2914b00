import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

spec = importlib.util.spec_from_file_location("amp_threshold", os.path.join(ROOT, "bench", "amp_threshold.py"))
amp_threshold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(amp_threshold)
BenchError = amp_threshold.BenchError

VDD = 0.7
TURN = amp_threshold.SETTLE + amp_threshold.RAMP
STOP = amp_threshold.SETTLE + 2 * amp_threshold.RAMP


def envelope(moment):
    low, high = amp_threshold.AMP_LOW, amp_threshold.AMP_HIGH
    if moment <= amp_threshold.SETTLE:
        return low
    if moment <= TURN:
        return low + (high - low) * (moment - amp_threshold.SETTLE) / amp_threshold.RAMP
    return high - (high - low) * (moment - TURN) / amp_threshold.RAMP


def ramp_waveforms(rise_at, fall_at, count=4001, high_first=False):
    """dec goes high when the envelope passes rise_at going up and low when it passes fall_at going down."""
    times = [STOP * index / (count - 1) for index in range(count)]
    values = [envelope(moment) for moment in times]
    dec = []
    for moment, value in zip(times, values):
        going_up = moment <= TURN
        above = value >= rise_at if going_up else value > fall_at
        if high_first:
            above = not above
        dec.append(VDD if above else 0.0)
    return times, dec, values


# crossing measurement

def test_threshold_reads_both_ramps():
    times, dec, values = ramp_waveforms(0.210, 0.190)
    rising, falling = amp_threshold.threshold(times, dec, values, VDD, "known")
    assert rising == pytest.approx(0.210, abs=0.0005)
    assert falling == pytest.approx(0.190, abs=0.0005)


def test_delay_of_a_known_ramp():
    times, dec, values = ramp_waveforms(0.2025, 0.1975)
    rising, falling = amp_threshold.threshold(times, dec, values, VDD, "known")
    slope = (amp_threshold.AMP_HIGH - amp_threshold.AMP_LOW) / amp_threshold.RAMP
    assert amp_threshold.delay(rising, falling) == pytest.approx(0.0025 / slope, rel=0.02)


def test_flips_in_the_wrong_order_fail():
    with pytest.raises(BenchError, match="run nominal"):
        amp_threshold.delay(0.195, 0.205)


def test_threshold_keeps_the_ramp_direction_apart():
    times, dec, values = ramp_waveforms(0.195, 0.185)
    rising, falling = amp_threshold.threshold(times, dec, values, VDD, "known")
    assert rising > falling
    assert (rising + falling) / 2 == pytest.approx(0.190, abs=0.0005)


def test_start_up_edges_are_left_out():
    times, dec, values = ramp_waveforms(0.210, 0.190)
    for index, moment in enumerate(times):
        if 0.2 * amp_threshold.SETTLE < moment < 0.4 * amp_threshold.SETTLE:
            dec[index] = VDD
    rising, falling = amp_threshold.threshold(times, dec, values, VDD, "start")
    assert rising == pytest.approx(0.210, abs=0.0005)
    assert falling == pytest.approx(0.190, abs=0.0005)


def test_swapped_decision_fails():
    times, dec, values = ramp_waveforms(0.210, 0.190, high_first=True)
    with pytest.raises(BenchError, match="run swapped"):
        amp_threshold.threshold(times, dec, values, VDD, "swapped")


def test_ramp_that_never_crosses_fails():
    times, _, values = ramp_waveforms(0.210, 0.190)
    with pytest.raises(BenchError, match="run flat"):
        amp_threshold.threshold(times, [0.0] * len(times), values, VDD, "flat")


def test_chattering_decision_fails():
    times, dec, values = ramp_waveforms(0.210, 0.190)
    index = len(times) // 4
    dec[index] = VDD
    with pytest.raises(BenchError, match="run chatter"):
        amp_threshold.threshold(times, dec, values, VDD, "chatter")


def test_farthest_seed_either_side_and_order():
    assert amp_threshold.farthest([199.0, 203.5, 197.0], 200.0) == 203.5
    assert amp_threshold.farthest([203.5, 197.0, 199.0], 200.0) == 203.5
    assert amp_threshold.farthest([201.0, 196.0], 200.0) == 196.0
    assert amp_threshold.farthest([196.0, 201.0], 200.0) == 196.0
    with pytest.raises(BenchError, match="run seeds"):
        amp_threshold.farthest([], 200.0)


def test_settled_mean_weights_by_time():
    # dense samples of zero before the settling time, then 1 and 3 over equal spans
    times = [index * 1e-12 for index in range(1000)]
    times += [amp_threshold.SETTLE, amp_threshold.SETTLE + 1e-9, amp_threshold.SETTLE + 2e-9]
    values = [0.0] * 1000 + [1.0, 1.0, 3.0]
    assert amp_threshold.settled_mean(times, values, "mean") == pytest.approx(1.5)


# seeds and mismatch

def test_seed_list_of_the_wrong_length_fails():
    with pytest.raises(BenchError, match="run seeds"):
        amp_threshold.check_seeds(tuple(range(19)))
    assert len(amp_threshold.check_seeds(amp_threshold.SEEDS)) == 20


def test_garbled_seed_list_fails(monkeypatch):
    monkeypatch.setenv("AMP_THRESHOLD_SEEDS", "1 2 three")
    with pytest.raises(BenchError, match="run seeds"):
        amp_threshold.seeds_from_environment()


NETLIST = """.subckt norm_detector a b vdd vss
Nbig vdd a b vss nmos_lvt nfin=400 l=20n ; large
Rload b vss {10k*rscale}
.ends norm_detector
.subckt amp_pump a vdd vss
Nsmall a a vss vss nmos_lvt nfin=1 l=20n
.ends amp_pump
"""


def test_mismatch_goes_on_the_named_cells_only():
    text = amp_threshold.mismatched_netlist(NETLIST, 3)
    lines = text.splitlines()
    big = next(line for line in lines if line.startswith("Nbig"))
    small = next(line for line in lines if line.startswith("Nsmall"))
    assert "delvtrand=" in big and big.endswith("; large")
    assert "delvtrand" not in small
    assert text == amp_threshold.mismatched_netlist(NETLIST, 3)
    assert text != amp_threshold.mismatched_netlist(NETLIST, 4)


def test_mismatch_sigma_falls_with_the_root_of_the_fins():
    draws = []
    for seed in range(400):
        line = next(line for line in amp_threshold.mismatched_netlist(NETLIST, seed).splitlines()
                    if line.startswith("Nbig"))
        draws.append(float(line.split("delvtrand=")[1].split()[0]))
    sigma = (sum(value * value for value in draws) / len(draws)) ** 0.5
    assert sigma == pytest.approx(0.015 / 20, rel=0.15)


def test_netlist_without_the_cells_fails():
    with pytest.raises(BenchError, match="run seed5"):
        amp_threshold.mismatched_netlist(".subckt other a\nNx a a a a nmos_lvt nfin=1 l=20n\n.ends other\n", 5)


# bad input to the whole bench

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(BenchError, match="run lost"):
        amp_threshold.waveforms(str(tmp_path / "amp_threshold.data"), "lost")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "amp_threshold.data"
    path.write_text("0 0 0.185 -1e-4\n1e-12 0 0.185 nan?\n")
    with pytest.raises(BenchError, match="run garbled"):
        amp_threshold.waveforms(str(path), "garbled")


def test_data_file_with_missing_columns_fails(tmp_path):
    path = tmp_path / "amp_threshold.data"
    path.write_text("".join(f"{index}e-12 0 0 0.185\n" for index in range(200)))
    with pytest.raises(BenchError, match="run short"):
        amp_threshold.waveforms(str(path), "short")


def test_truncated_data_file_fails(tmp_path):
    path = tmp_path / "amp_threshold.data"
    path.write_text("".join(f"{index}e-12 0 0 0.185 -1e-4\n" for index in range(10)))
    with pytest.raises(BenchError, match="run cut"):
        amp_threshold.waveforms(str(path), "cut")


def test_parameter_file_names_its_inputs():
    text = amp_threshold.parameter_file("/h.sp", "/n.sp", 0.55)
    assert ".include /h.sp" in text and ".include /n.sp" in text
    assert "cm=0.55" in text and "code=4" in text


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(amp_threshold, "DECK", str(tmp_path / "missing.sp"))
    with pytest.raises(BenchError, match="run nominal"):
        amp_threshold.run_case(str(tmp_path), "nominal", "/h.sp", NETLIST, 0.55, VDD)


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* no models\n.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15\n")
    with pytest.raises(BenchError, match="run broken"):
        amp_threshold.run_case(str(tmp_path), "broken", str(header), NETLIST, 0.55, VDD)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "none.sp"), SIGNOFF_NETLIST=str(tmp_path / "none.sp"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "amp_threshold.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_band_centre_and_half_width_of_known_thresholds():
    top, bottom = (0.205, 0.199), (0.199, 0.193)
    assert amp_threshold.centre(top, bottom) == pytest.approx(0.199)
    # the band runs from 196 to 202 mV: 3 mV either side of 199
    assert amp_threshold.half_width_pct(top, bottom) == pytest.approx(100 * 3 / 199)


def test_top_below_bottom_leaves_no_band_and_fails():
    with pytest.raises(BenchError, match="not above the bottom"):
        amp_threshold.half_width_pct((0.199, 0.193), (0.205, 0.199))


def test_two_decisions_read_from_one_data_file(tmp_path):
    path = tmp_path / "amp_threshold.data"
    path.write_text("".join(f"{index}e-12 0.7 0 0.185 -1e-4\n" for index in range(200)))
    times, top, bottom, envelope, supply = amp_threshold.waveforms(str(path), "two")
    assert top[0] == 0.7 and bottom[0] == 0.0 and envelope[0] == 0.185


def seed_results(widths):
    """Thresholds of seeds 1 to 20 whose bands have the given half-widths (mV) about 200 mV."""
    return {seed: ((0.2 + width / 1e3,) * 2, (0.2 - width / 1e3,) * 2)
            for seed, width in zip(range(1, 21), widths)}


def test_a_turned_over_band_gives_a_negative_half_width():
    # the top threshold 3 mV below the bottom one about 199 mV
    assert amp_threshold.signed_half_width_pct((0.199, 0.193), (0.205, 0.199)) == pytest.approx(-100 * 3 / 199)


def test_least_half_width_over_the_seeds_in_both_orders():
    widths = [1.6] * 20
    widths[3], widths[15] = 0.8, -0.4
    seeds = amp_threshold.SEEDS
    least = min(amp_threshold.seed_half_widths(seed_results(widths), seeds))
    assert least == pytest.approx(-0.2, abs=1e-6)
    reordered = min(amp_threshold.seed_half_widths(seed_results(widths[::-1]), seeds))
    assert reordered == pytest.approx(-0.2, abs=1e-6)
    widths[15] = 0.4
    assert min(amp_threshold.seed_half_widths(seed_results(widths), seeds)) == pytest.approx(0.2, abs=1e-6)


def test_a_missing_seed_fails():
    results = seed_results([1.6] * 20)
    del results[7]
    with pytest.raises(BenchError, match="no thresholds for seed 7"):
        amp_threshold.seed_half_widths(results, amp_threshold.SEEDS)


def test_half_widths_of_a_short_seed_list_fail():
    with pytest.raises(BenchError, match="19 seeds given, the bench takes exactly 20"):
        amp_threshold.seed_half_widths(seed_results([1.6] * 20), tuple(range(1, 20)))

