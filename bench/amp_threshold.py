#!/usr/bin/env python3
"""Amplitude thresholds and delay of the detector, target pair and comparator's two decisions at 5 GHz, nominal
and over 20 seeds."""
import bisect
import concurrent.futures
import math
import os
import random
import re
import statistics
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import crossings, worst as measure_worst
from ngspice_run import BenchError, ROOT, collect, corner_value, environment, need, read_columns, report, run

DECK = os.path.join(ROOT, "bench", "amp_threshold.sp")
LOAD_DECK = os.path.join(ROOT, "bench", "amp_threshold_load.sp")
PARAMETERS = "amp_threshold_param.sp"
DATA = "amp_threshold.data"
TARGET_MV = 200.0
COMMON_MODE = 0.55
CODE = 4
AMP_LOW = 0.185
AMP_HIGH = 0.215
SETTLE = 5e-9
RAMP = 10e-9
MISMATCHED = ("norm_detector", "amp_reference", "current_comparator")
SIGMA_ONE_FIN = 0.015
SEEDS = tuple(range(1, 21))
SILENT_COMMON_MODES = (0.35, 0.45, 0.55, 0.65)
SILENT_RAMP = 6e-9
SILENT_TAIL = 4e-9
WORKERS = max(1, int(os.environ.get("BENCH_WORKERS", 2)))


def check_seeds(seeds):
    if len(seeds) != 20:
        raise BenchError(f"run seeds: {len(seeds)} seeds given, the bench takes exactly 20")
    if len(set(seeds)) != len(seeds):
        raise BenchError("run seeds: the seed list repeats a seed")
    return tuple(seeds)


def seeds_from_environment():
    text = os.environ.get("AMP_THRESHOLD_SEEDS")
    if text is None:
        return check_seeds(SEEDS)
    try:
        seeds = [int(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise BenchError(f"run seeds: AMP_THRESHOLD_SEEDS is not a list of integers: {text!r}")
    return check_seeds(seeds)


def mismatched_netlist(text, seed):
    """The netlist with delvtrand on every device of the mismatched cells, from one seed."""
    draw = random.Random(seed)
    lines = []
    inside = False
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] in MISMATCHED
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "Nn":
            found = re.search(r"\bnfin=(\d+)\b", line)
            if not found:
                raise BenchError(f"run seed{seed}: device without a fin count: {line.strip()}")
            sigma = SIGMA_ONE_FIN / math.sqrt(int(found.group(1)))
            code, sep, comment = line.partition(";")
            line = f"{code.rstrip()} delvtrand={draw.gauss(0.0, sigma):.6g}" + (" ;" + comment if sep else "")
            count += 1
        lines.append(line)
    if count == 0:
        raise BenchError(f"run seed{seed}: no device of {', '.join(MISMATCHED)} found in the netlist")
    return "\n".join(lines) + "\n"


def parameter_file(header, netlist, common_mode, code=CODE, low=AMP_LOW, high=AMP_HIGH, ramp=RAMP):
    return "\n".join([
        "* amp_threshold parameters",
        f".include {header}",
        f".include {netlist}",
        f".param cm={common_mode} code={code}",
        f".param amp_low={low} amp_high={high} settle={SETTLE} ramp={ramp}",
        "",
    ])


def threshold(times, dec, envelope, vdd, name, turn=None):
    """Differential peaks where dec rises on the rising ramp and falls on the falling ramp (volts).

    Edges before the settling time belong to the supply's start and are left out."""
    if turn is None:
        turn = SETTLE + RAMP
    level = vdd / 2
    rises = [t for t in crossings(times, dec, level, "rise") if SETTLE < t < turn]
    falls = [t for t in crossings(times, dec, level, "fall") if t > turn]
    if len(rises) != 1 or len(falls) != 1:
        raise BenchError(f"run {name}: dec crossed {len(rises)} times rising before the turn and "
                         f"{len(falls)} times falling after it, exactly one of each is needed")

    def envelope_at(moment):
        index = bisect.bisect_left(times, moment)
        if index == 0 or index >= len(times):
            raise BenchError(f"run {name}: crossing at {moment} s lies outside the waveform")
        before, after = times[index - 1], times[index]
        fraction = (moment - before) / (after - before)
        return envelope[index - 1] + fraction * (envelope[index] - envelope[index - 1])

    return envelope_at(rises[0]), envelope_at(falls[0])


def delay(rising, falling, slope=(AMP_HIGH - AMP_LOW) / RAMP, name="nominal"):
    """Seconds from the amplitude passing the threshold to dec, half the split of the two flips over the slope.

    A falling flip above the rising one means dec leads the ramp, which no causal comparison does."""
    if rising < falling:
        raise BenchError(f"run {name}: the rising flip at {1e3 * rising:.2f} mV lies below the falling flip "
                         f"at {1e3 * falling:.2f} mV")
    return (rising - falling) / 2 / slope


def farthest(values, target):
    """The value farthest from target, either side."""
    if not values:
        raise BenchError("run seeds: no thresholds to pick from")
    return max(values, key=lambda value: abs(value - target))


def settled_mean(times, values, name):
    """Time-weighted mean after the settling time (the start takes many short steps)."""
    total = 0.0
    for index in range(1, len(times)):
        if times[index - 1] >= SETTLE:
            total += (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2
    span = times[-1] - max(SETTLE, times[0])
    if span <= 0:
        raise BenchError(f"run {name}: the run ends before the settling time")
    return total / span


def waveforms(path, name):
    """time, top and bottom decisions, envelope and supply current from one run's data file."""
    columns = read_columns(path, name)
    if len(columns) != 5:
        raise BenchError(f"run {name}: {path} holds {len(columns)} columns, 5 expected")
    if len(columns[0]) < 100:
        raise BenchError(f"run {name}: {path} holds only {len(columns[0])} samples")
    return columns


def prepare(folder, name, deck_path, header, netlist_text, common_mode, seed=None, **ramp):
    if not os.path.isfile(deck_path):
        raise BenchError(f"run {name}: the deck {deck_path} does not exist")
    with open(deck_path) as source:
        deck = source.read()
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    netlist = os.path.join(path, "netlist.sp")
    with open(netlist, "w") as out:
        out.write(netlist_text if seed is None else mismatched_netlist(netlist_text, seed))
    with open(os.path.join(path, PARAMETERS), "w") as out:
        out.write(parameter_file(header, netlist, common_mode, **ramp))
    return path, deck


def run_case(folder, name, header, netlist_text, common_mode, vdd, seed=None):
    """One deck in its own folder; returns the top decision's (rising, falling), the bottom one's, and the
    supply current."""
    path, deck = prepare(folder, name, DECK, header, netlist_text, common_mode, seed)
    run(path, name, deck)
    times, top, bottom, envelope, supply = waveforms(os.path.join(path, DATA), name)
    return (threshold(times, top, envelope, vdd, f"{name} top"), threshold(times, bottom, envelope, vdd, f"{name} bottom"),
            -settled_mean(times, supply, name))


def centre(top, bottom):
    """The middle of the band between the two decisions' thresholds, each the mean of its two flips (volts)."""
    return (sum(top) + sum(bottom)) / 4


def signed_half_width_pct(top, bottom):
    """Half the band between the bottom and top thresholds, as a share of its centre.

    A band that a part's offsets turn over (top threshold below the bottom one) gives a negative half-width."""
    upper, lower = sum(top) / 2, sum(bottom) / 2
    return 100 * (upper - lower) / (upper + lower)


def half_width_pct(top, bottom, name="nominal"):
    """The nominal part's half-width, which must leave a band."""
    upper, lower = sum(top) / 2, sum(bottom) / 2
    if not upper > lower:
        raise BenchError(f"run {name}: the top decision's threshold {1e3 * upper:.2f} mV is not above the bottom "
                         f"one's {1e3 * lower:.2f} mV")
    return signed_half_width_pct(top, bottom)


def seed_half_widths(results, seeds):
    """Signed half-width of every seed's band, in the order of the seed list."""
    check_seeds(seeds)
    missing = [seed for seed in seeds if seed not in results]
    if missing:
        raise BenchError(f"run seeds: no thresholds for seed {', '.join(str(seed) for seed in missing)}")
    return [signed_half_width_pct(results[seed][0], results[seed][1]) for seed in seeds]


def run_silent(folder, name, header, netlist_text, common_mode):
    """A ring with no swing at one common mode; returns the highest dec over the run's last 4 ns.

    The detector's node falls only through its resistor after the supplies start, which takes up
    to 10 ns at -40 C and a 0.35 V common mode, so the first part of the run is left out."""
    path, deck = prepare(folder, name, DECK, header, netlist_text, common_mode, low=0.0, high=0.0,
                         ramp=SILENT_RAMP)
    run(path, name, deck)
    times, top, bottom, _, _ = waveforms(os.path.join(path, DATA), name)
    start = SETTLE + 2 * SILENT_RAMP - SILENT_TAIL
    settled = [max(high, low) for moment, high, low in zip(times, top, bottom) if moment > start]
    if not settled:
        raise BenchError(f"run {name}: no samples after {start} s")
    return max(settled)


def run_load(folder, header, netlist_text):
    """Capacitance on one ring output at 5 GHz, at the common mode (farad)."""
    path, deck = prepare(folder, "load", LOAD_DECK, header, netlist_text, COMMON_MODE)
    load = need(run(path, "load", deck), "load", "load")
    if not 0 < load < 1e-12:
        raise BenchError(f"run load: {load} F on o0 is not a gate load")
    return load


def main():
    started = time.process_time()
    header, netlist_path, folder = environment()
    vdd = corner_value("vdd")
    seeds = seeds_from_environment()
    with open(netlist_path) as source:
        netlist_text = source.read()

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {"nominal": pool.submit(run_case, folder, "nominal", header, netlist_text, COMMON_MODE, vdd),
                "load": pool.submit(run_load, folder, header, netlist_text)}
        for seed in seeds:
            jobs[seed] = pool.submit(run_case, folder, f"seed{seed:02d}", header, netlist_text, COMMON_MODE,
                                     vdd, seed)
        for common_mode in SILENT_COMMON_MODES + (vdd,):
            jobs[common_mode] = pool.submit(run_silent, folder, f"silent{1000 * common_mode:.0f}", header,
                                            netlist_text, common_mode)
        results = collect(jobs)

    top, bottom, supply = results["nominal"]
    report("common_mode_v", COMMON_MODE)
    report("threshold_mv", 1e3 * centre(top, bottom))
    report("threshold_top_mv", 1e3 * sum(top) / 2)
    report("threshold_bottom_mv", 1e3 * sum(bottom) / 2)
    report("deadband_pct", half_width_pct(top, bottom))
    report("threshold_top_rise_mv", 1e3 * top[0])
    report("threshold_bottom_fall_mv", 1e3 * bottom[1])
    report("ramp_mv_per_ns", 1e-6 * (AMP_HIGH - AMP_LOW) / RAMP)
    report("delay_ns", 1e9 * max(delay(*top), delay(*bottom)))
    report("supply_ua", 1e6 * supply)
    report("power_uw", 1e6 * supply * vdd)
    report("load_ff", 1e15 * results["load"])
    spread = [1e3 * centre(results[seed][0], results[seed][1]) for seed in seeds]
    report("threshold_sigma_pct", 100 * statistics.stdev(spread) / TARGET_MV)
    report("threshold_seed_worst_mv", farthest(spread, TARGET_MV))
    widths = seed_half_widths(results, seeds)
    report("deadband_min_pct", measure_worst(widths, "min"))
    report("deadband_max_pct", measure_worst(widths, "max"))
    report("deadband_turned_over_count", sum(width < 0 for width in widths))
    report("delay_seed_worst_ns", 1e9 * max(delay(*results[seed][part], name=f"seed{seed:02d}")
                                            for seed in seeds for part in (0, 1)))
    silent = [results[common_mode] for common_mode in SILENT_COMMON_MODES + (vdd,)]
    report("silent_dec_max_v", max(silent))
    report("silent_high_count", sum(value > vdd / 2 for value in silent))
    children = os.times()
    report("cpu_s", time.process_time() - started + children.children_user + children.children_system)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"amp_threshold: {error}", file=sys.stderr)
        sys.exit(1)
