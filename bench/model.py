#!/usr/bin/env python3
"""model bench: the block figures that the loop model needs, measured at this corner, then the model's sweep
over every ratio in the band that the search picks, and cold lock and relock through the Verilated control."""
import concurrent.futures
import fcntl
import glob
import hashlib
import math
import os
import re
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amp_pump  # noqa: E402
import amp_threshold  # noqa: E402
import charge  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import pfd  # noqa: E402
from ngspice_run import (ROOT, VALUE, BenchError, collect, corner_value, environment, kit_cells, need,  # noqa: E402
                         read_columns, report, run, run_deck)

REFERENCE_HZ = 312.5e6
RATIOS = range(8, 17)
BANDS = 16
VMID = 0.35
WINDOW = (0.25, 0.45)
TUNING_POINTS = (0.30, 0.35, 0.40)
# four slots, because the bench is a chain of rounds of up to five block runs each
WORKERS = max(1, int(os.environ.get("BENCH_WORKERS", 4)))
DECK = os.path.join(ROOT, "bench", "model_ring.sp")
TABLE = os.path.join(ROOT, "model", "pump_table.txt")
BINARY = os.path.join(ROOT, "build", "model", "konringlock-model")
SILENT_V = 0.020

# step control: a share of the fastest period expected in the run, as in the vco bench
POINTS_PER_CYCLE = float(os.environ.get("MODEL_POINTS_PER_CYCLE", 50))
STEP_CAP_PS = 5.0 * 50 / POINTS_PER_CYCLE
# a run whose fastest level reads fewer points a cycle than this share of the aim is refused
LEAST_POINTS_SHARE = 0.8

# calibration run: the first level is long, because the lift gate settles for about 15 ns once the
# ring oscillates; then vtail moves by the secant toward the amplitude band's centre
CALIBRATION_BAND = 13
CALIBRATION_VTAIL = 0.50
CALIBRATION_FIRST_NS = 10.0
CALIBRATION_LEVEL_NS = 2.5
CALIBRATION_STEPS = 6
CALIBRATION_TOLERANCE_V = 0.5e-3
# a calibration whose last amplitude is farther than this from the aim has not found the level
CALIBRATION_LIMIT_V = 2e-3
SLOPE_GUESS = 1.0
LARGEST_MOVE_V = 0.06
TAIL_FLOOR_V = 0.2
TAIL_HEADROOM_V = 0.02

# staircases: every level is read over its last MEASURE_NS
FIRST_NS = 5.0
LEVEL_NS = 2.5
MEASURE_NS = 1.5
TAIL_STEP_V = 0.005
# A staircase ends on its first level again. The repeat must read within a limit of the first reading,
# which bounds what the slow nodes moved the frequency while the run went on. At ss the vmid scan's
# repeats read up to 0.57% (the lift gate and the varactor taps still drift there after 25 ns), which
# the band pick tolerates, since the search itself decides to 1%; a tuning run's three points of a band
# share their drift, and its repeat must stay within half of that.
SCAN_REPEAT_LIMIT = 0.01
TUNING_REPEAT_LIMIT = 0.005

# fb later than ref by this is the error that must still give charge for no dead zone
DEAD_ZONE_PROBE_S = 1e-12
# errors either way, beside the probe's, at which the model's charge curve is measured
CURVE_ERRORS_S = (30e-12, 100e-12)
# The curve's cases run in a deck of their own beside the charge run, with a zero case of their own, and stop
# after the third reference cycle: at tt the third cycle's differences from zero read within 0.004 fC of the
# fourth's (signoff sim runs of the model bench with both decks at three and at four cycles).
CURVE_CYCLES = 3
DEAD_ZONE_STEPS_S = (3e-12, 10e-12, 30e-12)
# The skew window is a nand of the two pulses, alike either way, so it is read with the feedback late only.
SKEW_OFFSETS_PS = (8, 14, 20, 26, 32, 45)
DIVIDER_GHZ = (5.0, 4.0)
DIVIDER_RATIO = 16
DIVIDER_EDGE = 3

# A run that stops on a time step too small is retaken at these shares of its step. At ff a staircase
# stopped at 1.05 ns at the bias cell's enable node.
STOPPED_TEXT = "timestep too small"
FINE_SHARES = (0.8, 0.5)
RETAKEN = {}

SLOTS = threading.Semaphore(WORKERS)
# failure text of make -s model, or None once it has built
BUILD = []


STOPPED = threading.Event()


def limited(function, *arguments):
    """Runs function with one of the WORKERS ngspice slots held, unless another run has failed."""
    with SLOTS:
        if STOPPED.is_set():
            raise BenchError("not run, since another run failed")
        return function(*arguments)


def gather(jobs):
    """Results of a dict of futures; the first failure stops the runs still going or waiting."""
    try:
        return collect(jobs)
    except BaseException:
        STOPPED.set()
        raise


# ring runs

def step_for(frequency):
    return min(1e12 / (POINTS_PER_CYCLE * frequency), STEP_CAP_PS)


def staircase(values, first_ns, level_ns):
    return oscillator.staircase(values, first_ns, level_ns, ".5f")


def seed_nodes():
    nodes = ["lift"]
    for stage in range(3):
        for tap in range(4):
            nodes += [f"xstage{stage}.{node}{tap}" for node in ("tap", "gatep", "gaten")]
    return nodes


def initial_words(vdd, seeds):
    """The ring's slow nodes at their divider levels, or at the levels a calibration run read."""
    words = []
    for word in oscillator.ring_initial(vdd, "xring"):
        if word.startswith("v(xring.xstage"):
            words.append(word.replace("xring.", ""))
        elif word.startswith("v(o"):
            words.append(word)
    if seeds:
        levels = {f"v({node})": level for node, level in seeds.items()}
        words = [word for word in words if word.split("=")[0] not in levels]
        words += [f"{node}={level:.5f}" for node, level in levels.items()]
    return words


def ring_text(context, name, levels, first_ns, level_ns, step_ps, seeds=None):
    """ring_run.sp for one staircase of (band, vctrl, vtail) levels."""
    header, netlist, kit, vdd, bias = context
    sources = []
    for label, values in (("vcontrol vctrl", [level[1] for level in levels]),
                          ("vtailsrc vtail", [level[2] for level in levels])):
        text, windows = staircase(values, first_ns, level_ns)
        sources.append(f"{label} 0 {text}")
    for bit in range(4):
        text, _ = staircase([vdd * (level[0] >> bit & 1) for level in levels], first_ns, level_ns)
        sources.append(f"vband{bit} b{bit} 0 {text}")
    stop = windows[-1][1]
    lines = [f"* {name}", f".include {header}", f".include {netlist}", f".include {kit}",
             f".param vbn_start={bias[0]:.5f} vbp_start={bias[1]:.5f}", steps_line()] + sources
    lines += oscillator.ic_lines(initial_words(vdd, seeds))
    lines += [".save v(o0) v(o3)", f".tran 0.2p {stop}n 0 {step_ps:.4g}p", ""]
    return "\n".join(lines), windows


def steps_line(aim=0.0, vtail=0.0, vdd=0.0):
    """The calibration's parameters, with calibrate 0 for a staircase."""
    calibrate = int(aim > 0)
    return (f".param calibrate={calibrate} first={CALIBRATION_FIRST_NS * 1e-9:g} level={CALIBRATION_LEVEL_NS * 1e-9:g} "
            f"window={MEASURE_NS * 1e-9:g} aim={aim:.6g} tolerance={CALIBRATION_TOLERANCE_V:g} "
            f"steps={CALIBRATION_STEPS} slope_guess={SLOPE_GUESS} largest_move={LARGEST_MOVE_V} "
            f"tail_low={TAIL_FLOOR_V} tail_high={max(vdd - TAIL_HEADROOM_V, 0.0):.4f} vtail_start={vtail:.5f}")


def calibration_text(context, aim, vtail, share=1.0):
    header, netlist, kit, vdd, bias = context
    stop = CALIBRATION_FIRST_NS + CALIBRATION_LEVEL_NS * (CALIBRATION_STEPS + 1)
    lines = ["* calibration", f".include {header}", f".include {netlist}", f".include {kit}",
             f".param vbn_start={bias[0]:.5f} vbp_start={bias[1]:.5f}", steps_line(aim, vtail, vdd),
             f"vcontrol vctrl 0 {VMID}", f"vtailsrc vtail 0 {vtail:.5f}"]
    lines += [f"vband{bit} b{bit} 0 {vdd * (CALIBRATION_BAND >> bit & 1)}" for bit in range(4)]
    lines += oscillator.ic_lines(initial_words(vdd, None))
    lines += [".save v(o0) v(o3) " + " ".join(f"v({node})" for node in seed_nodes() + ["cm"]),
              f".tran 0.2p {stop}n 0 {step_for(6e9) * share:.4g}p", ""]
    return "\n".join(lines)


def retaken(workdir, name, allowed):
    """Runs the deck in workdir; False when it stopped on a time step too small, so that it is retaken at a
    finer step, as the vco bench does."""
    log = os.path.join(workdir, "ring.log")
    try:
        run_deck(workdir, name, DECK, log, allowed=allowed)
        return True
    except BenchError:
        with open(log) as source:
            stopped = STOPPED_TEXT in source.read().lower()
        if not stopped or name in RETAKEN and RETAKEN[name] >= len(FINE_SHARES):
            raise
        RETAKEN[name] = RETAKEN.get(name, 0) + 1
        os.replace(log, os.path.join(workdir, f"ring_stopped{RETAKEN[name]}.log"))
        print(f"model: run {name} stopped on a time step too small and is retaken at a finer step", file=sys.stderr)
        return False


def calibration(folder, context, aim):
    """vtail at which the ring's amplitude in CALIBRATION_BAND at vmid meets aim, the ring's frequency there,
    its slow nodes' levels, the staircase's levels and the common-mode reference and outputs' mean levels,
    from one run that moves vtail by the secant."""
    name = "calibration"
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    for share in (1.0,) + FINE_SHARES:
        with open(os.path.join(workdir, "ring_run.sp"), "w") as out:
            out.write(calibration_text(context, aim, CALIBRATION_VTAIL, share))
        for stale in ("ring.txt", "calibration.txt"):
            if os.path.exists(os.path.join(workdir, stale)):
                os.remove(os.path.join(workdir, stale))
        # the run's own pauses print "simulation interrupted"
        if retaken(workdir, name, ("simulation interrupted",)):
            break
    path = os.path.join(workdir, "calibration.txt")
    if not os.path.isfile(path):
        raise BenchError(f"run {name}: {path} was not written")
    with open(path) as source:
        try:
            levels = calibration_levels(source.read())
            vtail = secant_level(levels, aim, CALIBRATION_LIMIT_V)
        except ValueError as error:
            raise BenchError(f"run {name}: {error}")
    columns = read_columns(os.path.join(workdir, "ring.txt"), name)
    nodes = seed_nodes()
    if len(columns) != 2 * (3 + len(nodes)):
        raise BenchError(f"run {name}: ring.txt holds {len(columns)} columns, {2 * (3 + len(nodes))} are expected")
    end = levels[-1][0]
    begin = end - MEASURE_NS * 1e-9
    try:
        frequency, _ = measure.oscillation(columns[0], columns[1], columns[3], begin, end, SILENT_V)
        seeds = {node: measure.mean_value(columns[0], columns[5 + 2 * index], begin, end)
                 for index, node in enumerate(nodes)}
        common = {"cm": measure.mean_value(columns[0], columns[-1], begin, end),
                  "outputs": (measure.mean_value(columns[0], columns[1], begin, end)
                              + measure.mean_value(columns[0], columns[3], begin, end)) / 2}
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    if frequency is None:
        raise BenchError(f"run {name}: the ring is silent in band {CALIBRATION_BAND} with vtail at {levels[-1][1]:.4f} V")
    return vtail, frequency, seeds, levels, common


def calibration_levels(text):
    """(end time, vtail, amplitude) of each calibration level from its levelK = time vtail amplitude lines."""
    levels = []
    for line in text.splitlines():
        fields = line.replace("=", " ").split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] != f"level{len(levels)}":
            raise ValueError(f"unparsed calibration line '{line.strip()}'")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"unparsed calibration line '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"calibration line '{line.strip()}' holds a value that is not a number")
        levels.append(values)
    if not levels:
        raise ValueError("no calibration level was read")
    return levels


def secant_level(levels, aim, limit):
    """vtail for aim from the last two levels' secant, refused when the last amplitude lies farther than limit."""
    _, vtail, amplitude = levels[-1]
    if abs(amplitude - aim) > limit:
        raise ValueError(f"the amplitude reads {amplitude * 1e3:.2f} mV at vtail {vtail:.4f} V after "
                         f"{len(levels)} levels, {abs(amplitude - aim) * 1e3:.2f} mV from the aim")
    if len(levels) < 2:
        return vtail
    _, previous_vtail, previous = levels[-2]
    if vtail == previous_vtail or not (amplitude - previous) / (vtail - previous_vtail) > 0:
        return vtail
    return vtail + (aim - amplitude) * (vtail - previous_vtail) / (amplitude - previous)


def ring_run(folder, name, context, levels, first_ns=FIRST_NS, level_ns=LEVEL_NS, seeds=None, fastest_hz=None):
    """Frequency and amplitude of every level of one held-vtail staircase.

    The run holds its first level for first_ns before the staircase, unread, because at ss the ring
    still drifted by 0.2% between 3.5 and 5 ns after the start even with its slow nodes seeded."""
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    step_ps = step_for(fastest_hz) if fastest_hz else STEP_CAP_PS
    wave = os.path.join(workdir, "ring.txt")
    for share in (1.0,) + FINE_SHARES:
        text, windows = ring_text(context, name, levels[:1] + list(levels), first_ns, level_ns, step_ps * share,
                                  seeds)
        with open(os.path.join(workdir, "ring_run.sp"), "w") as out:
            out.write(text)
        if os.path.exists(wave):
            os.remove(wave)
        if retaken(workdir, name, ()):
            break
    step_ps *= share
    windows = windows[1:]
    columns = read_columns(wave, name)
    if len(columns) != 4:
        raise BenchError(f"run {name}: {wave} holds {len(columns)} columns, 4 are expected")
    times, plus, minus = columns[0], columns[1], columns[3]
    readings = []
    for (band, vctrl, vtail), (_, end) in zip(levels, windows):
        try:
            frequency, amplitude = measure.oscillation(times, plus, minus, (end - MEASURE_NS) * 1e-9, end * 1e-9,
                                                       SILENT_V)
        except ValueError as error:
            raise BenchError(f"run {name}: {error}")
        if frequency is None:
            raise BenchError(f"run {name}: the ring is silent in band {band} at vctrl {vctrl:.3f} V and vtail "
                             f"{vtail:.4f} V")
        readings.append((frequency, amplitude))
    points = 1 / (step_ps * 1e-12 * max(frequency for frequency, _ in readings))
    if points < LEAST_POINTS_SHARE * POINTS_PER_CYCLE:
        raise BenchError(f"run {name}: its fastest level ran at {points:.0f} points a cycle at a {step_ps:.3g} ps "
                         f"step, under {LEAST_POINTS_SHARE * POINTS_PER_CYCLE:.0f}")
    return readings


def repeat_error(readings):
    """Relative difference of a staircase's last reading from its first, which hold the same level."""
    if len(readings) < 2:
        raise ValueError("a staircase needs its first level and its repeat")
    first, last = readings[0][0], readings[-1][0]
    if not (math.isfinite(first) and math.isfinite(last)) or first <= 0:
        raise ValueError("the first and repeated frequencies must be positive numbers")
    return (last - first) / first


def pick_band(vmid, target):
    """The band that the search picks: the nearer of the two bands whose vmid frequencies bracket the target."""
    if len(vmid) != BANDS:
        raise ValueError(f"{len(vmid)} bands given, {BANDS} are needed")
    if target <= vmid[0]:
        return 0
    for band in range(BANDS - 1):
        low, high = vmid[band], vmid[band + 1]
        if low <= target <= high:
            return band if target - low <= high - target else band + 1
    return BANDS - 1


def rising(frequencies):
    return all(later > earlier for earlier, later in zip(frequencies, frequencies[1:]))


def lock_point(points, target):
    """vctrl and df/dvctrl where the quadratic through three (vctrl, frequency) points reaches target."""
    if len(points) != 3:
        raise ValueError(f"{len(points)} points given, 3 are needed")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    if not (y0 < y1 < y2):
        raise ValueError("the frequency does not rise with vctrl")
    slope_low = (y1 - y0) / (x1 - x0)
    slope_high = (y2 - y1) / (x2 - x1)
    curvature = (slope_high - slope_low) / (x2 - x0)

    def frequency(v):
        return y1 + slope_low * (v - x1) + curvature * (v - x1) * (v - x0)

    def gain(v):
        return slope_low + curvature * (2 * v - x1 - x0)

    vctrl = x1 + (target - y1) / ((slope_low + slope_high) / 2)
    for _ in range(30):
        local = gain(vctrl)
        if local <= 0:
            raise ValueError(f"the tuning turns over at {vctrl:.3f} V")
        vctrl -= (frequency(vctrl) - target) / local
    if abs(frequency(vctrl) - target) > 1e-6 * target:
        raise ValueError("the lock point did not converge")
    return vctrl, gain(vctrl)


def between(x, points):
    """Linear interpolation (and extrapolation) through two (x, y) points."""
    (x0, y0), (x1, y1) = points
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# block decks

def skew_window(folder, header, netlist, vdd):
    """The pfd's reset delay and the error above which the skew bit is set, with the feedback late."""
    name = "pfd_skew"
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    cells = kit_cells(workdir, pfd.CELLS)
    cases = [("0", 0)] + [(f"p{offset}", offset) for offset in SKEW_OFFSETS_PS]
    stop = pfd.DELAY + (pfd.CYCLE - 0.4) * pfd.PERIOD + 0.1e-9
    lines = ["* pfd reset and skew window", f".include {header}", f".include {cells}", f".include {netlist}",
             ".option method=trap", f"Ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})"]
    for label, offset in cases:
        lines += pfd.instance(label, offset, vdd)
    for label, _ in cases:
        lines += pfd.measures(label, vdd)
    lines += [".control", f"tran 2p {stop} uic", ".endc", ".end", ""]
    values = run(workdir, name, "\n".join(lines))
    reset = min(need(values, "up_0", name), need(values, "dn_0", name))
    if need(values, "skew_0", name) > vdd / 2:
        raise BenchError(f"run {name}: the skew bit is set with aligned inputs")
    flags = [(offset * 1e-12, need(values, f"skew_p{offset}", name) > vdd / 2) for offset in SKEW_OFFSETS_PS]
    try:
        return reset, threshold_between(flags)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")


def threshold_between(flags):
    """Midpoint between the largest clear and the least set error of (error, set) pairs, set above and clear below."""
    ordered = sorted(flags)
    states = [state for _, state in ordered]
    if not any(states):
        raise ValueError(f"the skew bit is never set up to {ordered[-1][0] * 1e12:g} ps")
    first = states.index(True)
    if not all(states[first:]):
        raise ValueError("the skew bit is not set at every error above the least that sets it")
    if first == 0:
        raise ValueError(f"the skew bit is set already at {ordered[0][0] * 1e12:g} ps")
    return (ordered[first - 1][0] + ordered[first][0]) / 2


def divider_delay(folder, header, netlist, vdd):
    """Delay from the divider's clock edge to the feedback edge that it makes, from two input frequencies.

    Both dividers start counting at the same clock edge, so one feedback edge of each follows the same
    clock edge count n, and n comes from the two edges' difference."""
    name = "divider_delay"
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    cells = kit_cells(workdir, ["INVx1_ASAP7_75t_R"])
    periods = [1e-9 / frequency for frequency in DIVIDER_GHZ]
    stop = (5.25 + DIVIDER_RATIO * (DIVIDER_EDGE + 1.5)) * max(periods)
    lines = ["* divider delay", f".include {header}", f".include {netlist}", f".include {cells}",
             f".include {os.path.join(ROOT, 'spice', 'divider.sp')}", ".option method=trap", f"vsupply vdd 0 {vdd}"]
    lines += [f"vr{bit} r{bit} 0 {vdd * (DIVIDER_RATIO >> bit & 1)}" for bit in range(5)]
    for index, period in enumerate(periods):
        lines += [
            f"vsource{index} source{index} 0 pulse(0 {vdd} {period / 2:.5e} 20p 20p {period / 2 - 20e-12:.5e} "
            f"{period:.5e})",
            f"rsource{index} source{index} clk{index} 100",
            f"ven{index} en{index} 0 pwl(0 0 {5.25 * period:.5e} 0 {5.25 * period + 20e-12:.5e} {vdd})",
            f"xdivider{index} clk{index} r0 r1 r2 r3 r4 en{index} fb{index} vdd 0 divider",
            f"xload{index} 0 vdd fb{index} fbload{index} INVx1_ASAP7_75t_R",
        ]
    lines += [f".tran 1p {stop:.5e} 0 {min(periods) / 50:.4e} uic", ".control", "run",
              "wrdata divider.txt v(clk0) v(fb0) v(clk1) v(fb1)", ".endc", ".end", ""]
    run(workdir, name, "\n".join(lines))
    columns = read_columns(os.path.join(workdir, "divider.txt"), name)
    try:
        clocks = [measure.crossings(columns[0], columns[1 + 4 * index], vdd / 2, "rise") for index in range(2)]
        feedback = [measure.crossings(columns[0], columns[3 + 4 * index], vdd / 2, "rise") for index in range(2)]
        return edge_delay(clocks, feedback, periods, DIVIDER_EDGE)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")


def edge_delay(clocks, feedback, periods, edge):
    """Delay from clock edge n to feedback edge number edge, n being the same in two runs of different periods."""
    if any(len(edges) <= edge for edges in feedback):
        raise ValueError(f"fewer than {edge + 1} feedback edges")
    difference = feedback[0][edge] - feedback[1][edge]
    count = difference / (periods[0] - periods[1])
    # the clock edge n lies half a period after n periods, so count is n + 0.5
    n = round(count - 0.5)
    if abs(count - 0.5 - n) > 0.25:
        raise ValueError(f"the feedback edges give {count:.2f} clock periods, not a whole count")
    delays = []
    for index in range(2):
        if len(clocks[index]) <= n:
            raise ValueError(f"fewer than {n + 1} clock edges")
        delays.append(feedback[index][edge] - clocks[index][n])
    return sum(delays) / 2


PRESET_STEP_V = 0.01


def preset_strength(folder, header, netlist, vdd):
    """The vctrl preset's level and its resistance from a discharged filter, from a dc sweep of vctrl."""
    name = "preset"
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    lines = ["* vctrl preset", f".include {header}", f".include {netlist}", f"vsupply vdd 0 {vdd}",
             f"vpreset preset 0 {vdd}", "vhold hold 0 0", "vforce vctrl 0 0",
             "xfilter vcp vctrl preset hold vdd 0 loop_filter", ".control",
             f"dc vforce 0 {vdd} {PRESET_STEP_V}", "wrdata preset.txt i(vforce)", ".endc", ".end", ""]
    run(workdir, name, "\n".join(lines))
    columns = read_columns(os.path.join(workdir, "preset.txt"), name)
    try:
        return thevenin(columns[0], columns[1])
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")


def thevenin(voltages, currents):
    """Level at which the current into the node crosses zero and the resistance from 0 V to it, the
    current being positive into the node below the level."""
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise ValueError("the sweep needs two or more points")
    if voltages[0] != 0 or not currents[0] > 0:
        raise ValueError("the sweep must start at 0 V with current into the node")
    for (v0, i0), (v1, i1) in zip(zip(voltages, currents), zip(voltages[1:], currents[1:])):
        if i0 > 0 >= i1:
            level = v0 + (v1 - v0) * i0 / (i0 - i1)
            return level, level / currents[0]
    raise ValueError("the current never crosses zero")


AMP_READ_NS = (7.0, 8.0)
AMP_STOP_NS = 30.0
AMP_WAKE_NS = 1.0
# decisions, arm and the start latch's state of each copy of the amplitude pump
AMP_MODES = {
    "trickleup": ("0", "0", "0", "high", "0", None),
    "trickledown": ("high", "high", "0", "high", "0", None),
    "landingup": ("0", "0", "0", "high", "high", "landing"),
    "landingdown": ("high", "high", "0", "high", "high", "landing"),
    "startup": ("0", "0", "0", "high", "high", "start"),
    "startdown": ("high", "high", "0", "high", "high", "start"),
    "heldlow": ("0", "0", "high", "high", "0", None),
    "heldhigh": ("high", "high", "high", "high", "0", None),
    "wake": ("0", "0", "0", "enwake", "0", "asleep"),
}


def amp_pump_deck(header, netlist, vdd, bias, vtail, largest_ps=50):
    """Copies of the amplitude pump with vtail forced at its settled level through sense sources, each copy
    started in one mode with its timers' nodes set, and one woken from a long sleep."""
    lines = ["* amplitude pump slews at the settled vtail", f".include {header}", f".include {netlist}",
             f"vsupply vdd 0 {vdd}", f"vhigh high 0 {vdd}", f"Vbn vbn 0 {bias[0]:.5f}", f"Vbp vbp 0 {bias[1]:.5f}",
             f"venwake enwake 0 pwl(0 0 {AMP_WAKE_NS}n 0 {AMP_WAKE_NS + 0.02}n {vdd})",
             f"vforce forced 0 {vtail:.5f}"]
    initial = []
    for name, (top, bottom, hold, enable, arm, state) in AMP_MODES.items():
        lines += [f"vsense{name} forced {name} 0",
                  f"X{name} {top} {bottom} {hold} {enable} {arm} vbn vbp {name} vdd 0 amp_pump",
                  amp_pump.tail_gates(name, name)]
        ramp, entered, land = {None: (vdd, 0.0, 0.0), "landing": (vdd, vdd, 0.0), "start": (vdd, 0.0, 0.0),
                               "asleep": (0.0, 0.0, 0.0)}[state]
        levels = {"ramp": ramp, "readyb": vdd - ramp, "entered": entered, "enteredb": vdd - entered,
                  "land": land, "landedb": vdd - land}
        initial += [f"v(x{name}.{node})={level:g}" for node, level in levels.items()]
        lines.append(f".meas tran i_{name} avg i(vsense{name}) from={AMP_READ_NS[0]}n to={AMP_READ_NS[1]}n")
    lines += [".ic " + " ".join(initial[k:k + 6]) for k in range(0, len(initial), 6)]
    lines += [f".meas tran wake_blank trig v(enwake) val={vdd / 2:.4f} rise=1 targ v(xwake.ready) "
              f"val={vdd / 2:.4f} rise=1",
              f".meas tran wake_landing find v(xwake.started) at={AMP_READ_NS[1]}n",
              f".meas tran landing_started find v(xlandingup.started) at={AMP_READ_NS[1]}n",
              f".meas tran start_entered find v(xstartup.entered) at={AMP_READ_NS[1]}n",
              ".control", f"tran 0.2p {AMP_STOP_NS}n 0 {largest_ps}p uic", ".endc", ".end", ""]
    return "\n".join(lines)


def amplitude_pump(folder, header, netlist, vdd, bias, vtail, cscale):
    """Trickle, landing and start slews in V/s, blanking after wake in s and the held droop in V/s (signed)."""
    name = "amp_pump"
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    # At ff the landing copies stopped at 30 ps and the woken copy at the end of its blanking with a 50 ps
    # largest step, as the pump bench's start deck did at 10 ps, so a stopped deck is retaken at 5 ps.
    try:
        values = run(workdir, name, amp_pump_deck(header, netlist, vdd, bias, vtail))
    except BenchError:
        with open(os.path.join(workdir, name + ".log")) as source:
            if STOPPED_TEXT not in source.read().lower():
                raise
        os.replace(os.path.join(workdir, name + ".log"), os.path.join(workdir, name + "_stopped.log"))
        print(f"model: run {name} stopped on a time step too small and is retaken at a 5 ps largest step",
              file=sys.stderr)
        values = run(workdir, name, amp_pump_deck(header, netlist, vdd, bias, vtail, largest_ps=5))
    if need(values, "landing_started", name) > vdd / 2:
        raise BenchError(f"run {name}: the landing copy's timer tripped before the read")
    if need(values, "start_entered", name) > vdd / 2:
        raise BenchError(f"run {name}: the start copy's latch set before the read")
    currents = {mode: need(values, f"i_{mode}", name) for mode in AMP_MODES if mode != "wake"}
    capacitance = amp_pump.CHOLD * cscale
    try:
        slews = pump_slews(currents, capacitance)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    slews["blanking"] = amp_pump.positive(need(values, "wake_blank", name), "wake_blank", name)
    slews["droop"] = held_droop([currents["heldlow"], currents["heldhigh"]], capacitance)
    return slews


def pump_slews(currents, capacitance):
    """Slews in V/s from the sensed currents. The sense source feeds vtail, so a pump that pumps up reads
    negative. Each slew must go its own way; the hold slew is the slower of the landing's two."""
    slews = {}
    for mode in ("trickle", "landing", "start"):
        up = -currents[f"{mode}up"] / capacitance
        down = currents[f"{mode}down"] / capacitance
        for direction, slew in (("up", up), ("down", down)):
            if not math.isfinite(slew) or slew <= 0:
                raise ValueError(f"the {mode} {direction} slew reads {slew:.4g} V/s, not a slew {direction}")
        slews[mode] = (up, down)
    return {
        "trickle_up": slews["trickle"][0],
        "trickle_down": slews["trickle"][1],
        "hold": min(slews["landing"]),
        "start": min(slews["start"]),
    }


def held_droop(currents, capacitance):
    """Slew of the held vtail in V/s from the largest sensed current; the sense source feeds vtail, so a
    positive current is one the pump sinks and the held vtail falls."""
    if not currents:
        raise ValueError("no held currents")
    for current in currents:
        if not math.isfinite(current):
            raise ValueError(f"a held current reads {current}")
    largest = max(currents, key=abs)
    return -largest / capacitance


def threshold_band(folder, header, netlist_path, vdd):
    """The detector and comparator's band edges and centre (differential peak, V) and their delay (s)."""
    with open(netlist_path) as source:
        text = source.read()
    top, bottom, _ = amp_threshold.run_case(folder, "threshold", header, text, amp_threshold.COMMON_MODE, vdd)
    delay = max(amp_threshold.delay(*top), amp_threshold.delay(*bottom, name="nominal bottom"))
    return sum(bottom) / 2, amp_threshold.centre(top, bottom), sum(top) / 2, delay


def build_model():
    """make -s model from the project root; returns its failure text or None.

    Benches that run at once share build/, so each build waits for the others' on a lock file."""
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "model.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return (result.stderr or result.stdout).strip().splitlines()[-1:] or [f"exit {result.returncode}"]
    return None


def sweep(parameters, mode="sweep"):
    """Runs one of the model's calls on the parameter file and returns its name = value lines."""
    result = subprocess.run([BINARY, mode, parameters, TABLE], capture_output=True, text=True)
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip() or f"exit {result.returncode}").splitlines()[-1]
        raise BenchError(f"model {mode} exited with {result.returncode}: {message}")
    return parse_lines(result.stdout, f"model {mode}")


def parse_lines(text, name):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = VALUE.match(line)
        if not found:
            raise BenchError(f"{name}: unparsed line '{line.strip()}'")
        value = float(found.group(2))
        if not math.isfinite(value):
            raise BenchError(f"{name}: {found.group(1)} reads {value}")
        values[found.group(1)] = value
    return values


# What a parameter file was measured on: the corner's header and the sources that the measurement reads. A
# bench that takes a committed parameter file refuses one whose fingerprint is not its own.
FINGERPRINT_FILES = ("bench/model.py", "bench/model_ring.sp", "bench/charge.py", "bench/oscillator.py",
                     "bench/pfd.py", "bench/amp_pump.py", "bench/amp_threshold.py", "bench/amp_threshold.sp",
                     "bench/amp_threshold_load.sp", "bench/measure.py", "bench/ngspice_run.py", "bench/kitcells.py",
                     "model/pump_table.txt")
FINGERPRINT_TEXT = "measured on sources and corner sha256 "


def fingerprint(header):
    """sha256 over the corner's header, every block in spice/ and the measurement's own sources."""
    digest = hashlib.sha256()
    paths = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))
    paths += [os.path.join(ROOT, name) for name in FINGERPRINT_FILES]
    with open(header, "rb") as source:
        digest.update(source.read())
    for path in paths:
        digest.update(os.path.relpath(path, ROOT).encode() + b"\0")
        with open(path, "rb") as source:
            digest.update(source.read())
    return digest.hexdigest()


def parameter_file(corner):
    """The model's committed parameter file of a corner, written by make model-params."""
    return os.path.join(ROOT, "model", f"params_{corner}.txt")


def read_parameters(path):
    """Entries of a parameter file and the fingerprint that its comments give (None when there is none)."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} does not exist (make model-params writes it)")
    entries, found = {}, None
    with open(path) as source:
        for number, line in enumerate(source, 1):
            text = line.strip()
            if text.startswith("#"):
                if FINGERPRINT_TEXT in text:
                    found = text.split(FINGERPRINT_TEXT, 1)[1].strip()
                continue
            if not text:
                continue
            name, equals, value = text.partition("=")
            try:
                number_value = float(value)
            except ValueError:
                number_value = math.nan
            if not equals or not name.strip() or not math.isfinite(number_value):
                raise BenchError(f"{path}:{number}: unparsed line '{text}'")
            entries[name.strip()] = number_value
    return entries, found


def write_parameters(path, entries, comments):
    with open(path, "w") as out:
        for line in comments:
            out.write(f"# {line}\n")
        for key, value in entries.items():
            out.write(f"{key} = {value:.9g}\n")


def measured_parameters(folder, header, netlist, vdd, rscale, cscale):
    """Measures every entry of the model's parameter file at this corner and writes it to folder.

    Returns the file's path, its entries, the figures that the model bench prints and the staircases' repeat
    errors."""
    codes = charge.read_table(TABLE, RATIOS, range(BANDS))
    resistance, zero_cap, pole_cap = charge.passives()
    ring_folder = os.path.join(folder, "ring")
    os.makedirs(ring_folder, exist_ok=True)
    kit = kit_cells(ring_folder, oscillator.KIT_CELLS)
    bias = oscillator.bias_point(folder, header, netlist, vdd)
    context = (header, netlist, kit, vdd, bias)

    # the model builds while the blocks run
    builder = threading.Thread(target=lambda: BUILD.append(build_model()))
    builder.start()

    # the comparator's band first, since the calibration aims at its centre
    band_low, band_centre, band_high, amp_delay = threshold_band(folder, header, netlist, vdd)

    # calibration and the cheap block decks
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        jobs = {
            "calibration": pool.submit(limited, calibration, folder, context, band_centre),
            "levels": pool.submit(limited, charge.pump_levels, folder, header, netlist, vdd, bias),
            "skew": pool.submit(limited, skew_window, folder, header, netlist, vdd),
            "divider": pool.submit(limited, divider_delay, folder, header, netlist, vdd),
            "preset": pool.submit(limited, preset_strength, folder, header, netlist, vdd),
        }
        blocks = gather(jobs)
    vtail, guess, seeds, _, common = blocks["calibration"]
    currents, _, leak = blocks["levels"]
    reset, skew = blocks["skew"]

    # every band at vmid
    halves = [list(range(0, BANDS // 2)), list(range(BANDS // 2, BANDS))]
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        jobs = {index: pool.submit(limited, ring_run, folder, f"vmid{index}", context,
                                   [(band, VMID, vtail) for band in half + half[:1]], FIRST_NS, LEVEL_NS, seeds,
                                   guess * (0.9 if index == 0 else 1.35))
                for index, half in enumerate(halves)}
        jobs["amp_pump"] = pool.submit(limited, amplitude_pump, folder, header, netlist, vdd, bias, vtail, cscale)
        found = gather(jobs)
    blocks["amp_pump"] = found["amp_pump"]
    vmid = [reading[0] for index in range(2) for reading in found[index][:-1]]
    repeats = {f"vmid{index}": repeat_error(found[index]) for index in range(2)}
    if not rising(vmid):
        raise BenchError("runs vmid0 and vmid1: the band frequencies at vmid do not rise with the band code ("
                         + ", ".join(f"{frequency / 1e9:.3f}" for frequency in vmid) + " GHz)")
    picked = {ratio: pick_band(vmid, ratio * REFERENCE_HZ) for ratio in RATIOS}
    top_band = picked[max(RATIOS)]
    others = sorted(set(picked.values()) - {top_band})

    # Tuning of the picked bands at three points, each point a run of its own with the same history, so the
    # three points of a band share the drift that the vmid scan's repeats show. The runs either side of
    # vmid also hold the ratio-16 band at vtail +- TAIL_STEP_V.
    tuning_levels = {}
    for vctrl in TUNING_POINTS:
        levels = [(top_band, vctrl, vtail)]
        if vctrl != VMID:
            levels += [(top_band, vctrl, vtail + TAIL_STEP_V), (top_band, vctrl, vtail - TAIL_STEP_V)]
        levels += [(band, vctrl, vtail) for band in others] + [(top_band, vctrl, vtail)]
        tuning_levels[vctrl] = levels
    fastest = max(vmid[band] for band in picked.values()) * 1.2
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        jobs = {vctrl: pool.submit(limited, ring_run, folder, f"tune{round(vctrl * 1000)}", context, levels,
                                   FIRST_NS, LEVEL_NS, seeds, fastest)
                for vctrl, levels in tuning_levels.items()}
        found = gather(jobs)
    tuning = {(band, VMID): vmid[band] for band in range(BANDS)}
    tail = {}
    for vctrl, readings_at in found.items():
        repeats[f"tune{round(vctrl * 1000)}"] = repeat_error(readings_at)
        first = {}
        for (band, _, level), reading in zip(tuning_levels[vctrl], readings_at):
            if level == vtail:
                first.setdefault(band, reading[0])
        tuning.update({(band, vctrl): frequency for band, frequency in first.items()})
        if vctrl != VMID:
            (f_mid, a_mid), (f_up, a_up), (f_down, a_down) = readings_at[:3]
            tail[vctrl] = ((f_up - f_down) / (2 * TAIL_STEP_V), (a_up - a_down) / (2 * TAIL_STEP_V), a_mid)
    for band in sorted(set(picked.values())):
        points = [tuning[(band, vctrl)] for vctrl in TUNING_POINTS]
        if not rising(points):
            raise BenchError(f"band {band}: the tuning does not rise with vctrl ("
                             + ", ".join(f"{frequency / 1e9:.4f}" for frequency in points) + " GHz at "
                             + ", ".join(f"{vctrl:.2f}" for vctrl in TUNING_POINTS) + " V)")
    settled_vmid = [tuning[(band, VMID)] for band in range(BANDS)]
    for ratio in RATIOS:
        moved = pick_band(settled_vmid, ratio * REFERENCE_HZ)
        if moved != picked[ratio]:
            raise BenchError(f"run tune350: ratio {ratio} picks band {moved} with the tuning run's vmid readings "
                             f"and band {picked[ratio]} with the vmid scan's, and band {moved} was not tuned")

    # the ratio-16 lock point
    target = max(RATIOS) * REFERENCE_HZ
    try:
        lock_vctrl, kvco = lock_point([(vctrl, tuning[(top_band, vctrl)]) for vctrl in TUNING_POINTS], target)
    except ValueError as error:
        raise BenchError(f"band {top_band}: {error}")
    if not WINDOW[0] <= lock_vctrl <= WINDOW[1]:
        raise BenchError(f"band {top_band}: {target / 1e9:g} GHz needs vctrl = {lock_vctrl:.3f} V, outside the window")
    kvtail = between(lock_vctrl, [(vctrl, values[0]) for vctrl, values in sorted(tail.items())])
    amp_slope = between(lock_vctrl, [(vctrl, values[1]) for vctrl, values in sorted(tail.items())])
    amp_lock = between(lock_vctrl, [(vctrl, values[2]) for vctrl, values in sorted(tail.items())])
    if not amp_slope > 0:
        raise BenchError(f"runs tune300 and tune400: the amplitude does not rise with vtail ({amp_slope:.3g} V/V)")
    settled_vtail = vtail + (band_centre - amp_lock) / amp_slope

    # net charge at the lock code and vctrl, at a 1 ps error either way for the dead zone, and at the curve's errors
    lock_code = codes[(max(RATIOS), top_band)]
    lock_current = sum(currents[lock_code]) / 2
    charge_folder = os.path.join(folder, "charge")
    os.makedirs(charge_folder, exist_ok=True)
    cells = kit_cells(charge_folder, charge.PFD_CELLS)
    cases = [("zero", lock_code, lock_vctrl, 0.0), ("late", lock_code, lock_vctrl, DEAD_ZONE_PROBE_S),
             ("early", lock_code, lock_vctrl, -DEAD_ZONE_PROBE_S)]
    curve_cases = [("zero", lock_code, lock_vctrl, 0.0)]
    curve_cases += [(f"{side}{round(error * 1e12)}", lock_code, lock_vctrl, error if side == "late" else -error)
                    for error in CURVE_ERRORS_S for side in ("late", "early")]
    _, idle, _ = charge.pump_levels(folder, header, netlist, vdd, bias, [lock_code], vcp=lock_vctrl,
                                    name="lock_levels")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        probe = pool.submit(limited, charge.charges, folder, "charge", header, netlist, cells, vdd, bias, cases,
                            idle)
        far = pool.submit(limited, charge.charges, folder, "charge_curve", header, netlist, cells, vdd, bias,
                          curve_cases, idle, CURVE_CYCLES)
        done = gather({"charge": probe, "charge_curve": far})
    found, charge_change = done["charge"]
    far_found, _ = done["charge_curve"]
    try:
        curve = error_charges(found, (DEAD_ZONE_PROBE_S,))
        curve.update(error_charges(far_found, CURVE_ERRORS_S))
    except ValueError as error:
        raise BenchError(f"run charge: {error}")
    dead_zone = 0.0
    if not charge.resolves(found["zero"], found["early"], found["late"], lock_current, DEAD_ZONE_PROBE_S):
        cases = [(f"{sign}{int(error * 1e12)}", lock_code, lock_vctrl, error if sign == "late" else -error)
                 for error in DEAD_ZONE_STEPS_S for sign in ("late", "early")]
        wider, _ = charge.charges(folder, "dead_zone", header, netlist, cells, vdd, bias, cases, idle)
        resolved = [error for error in DEAD_ZONE_STEPS_S
                    if charge.resolves(found["zero"], wider[f"early{int(error * 1e12)}"],
                                       wider[f"late{int(error * 1e12)}"], lock_current, error)]
        if not resolved:
            raise BenchError(f"run dead_zone: a {DEAD_ZONE_STEPS_S[-1] * 1e12:g} ps error gives no charge")
        dead_zone = resolved[0]
    builder.join()

    if BUILD[0] is not None:
        raise BenchError("make -s model failed: " + " ".join(BUILD[0]))

    pumps = blocks["amp_pump"]
    entries = {
        "reference_hz": REFERENCE_HZ,
        "filter_r_ohm": resistance * rscale,
        "filter_cz_f": zero_cap * cscale,
        "filter_cp_f": pole_cap * cscale,
    }
    for code in range(charge.CODES):
        entries[f"pump_up_a_c{code}"] = currents[code][0]
        entries[f"pump_dn_a_c{code}"] = currents[code][1]
    entries.update({
        "pump_charge_c": found["zero"],
        "pump_error_charge_code": lock_code,
        **curve,
        "pump_leak_a": leak,
        "pfd_reset_s": reset,
        "pfd_skew_window_s": skew,
        "pfd_dead_zone_s": dead_zone,
        "divider_delay_s": blocks["divider"],
    })
    for (band, vctrl), frequency in sorted(tuning.items()):
        entries[f"tuning_b{band}_v{round(vctrl * 1000)}_hz"] = frequency
    entries.update({
        "vtail_v": settled_vtail,
        "kvtail_hz_per_v": kvtail,
        "amp_band_low_v": (band_low - band_centre) / amp_slope,
        "amp_band_high_v": (band_high - band_centre) / amp_slope,
        "amp_trickle_up_v_per_s": pumps["trickle_up"],
        "amp_trickle_down_v_per_s": pumps["trickle_down"],
        "amp_hold_slew_v_per_s": pumps["hold"],
        "amp_start_slew_v_per_s": pumps["start"],
        "amp_loop_delay_s": amp_delay,
        "amp_blanking_s": pumps["blanking"],
        "vtail_droop_v_per_s": pumps["droop"],
        "preset_v": blocks["preset"][0],
        "preset_r_ohm": blocks["preset"][1],
    })
    parameters = os.path.join(folder, "model_parameters.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    # the calibration run's settled ring, which the model does not read and the loop benches start from
    entries.update({"ring_lift_v": seeds["lift"], "ring_cm_v": common["cm"], "ring_outputs_v": common["outputs"]})
    write_parameters(parameters, entries, [
        f"loop model parameters at corner {corner}, written by bench/model.py from its own runs in this folder",
        FINGERPRINT_TEXT + fingerprint(header),
        f"tuning with vtail held at {vtail:.4f} V, the level at which the calibration run's amplitude met the "
        "comparator band's centre"])
    printed = [
        ("kvco_ghz_per_v", kvco / 1e9),
        ("lock_vctrl_v", lock_vctrl),
        ("lock_band", top_band),
        ("lock_code", lock_code),
        ("icp_ua", lock_current * 1e6),
        ("charge_fc", found["zero"] * 1e15),
        ("charge_late_fc", found["late"] * 1e15),
        ("charge_early_fc", found["early"] * 1e15),
        ("charge_cycle_change_fc", charge_change * 1e15),
        *[(name.removeprefix("pump_").removesuffix("_c") + "_fc", value * 1e15) for name, value in curve.items()],
        ("dead_zone_ps", dead_zone * 1e12),
        ("pfd_reset_ps", reset * 1e12),
        ("skew_window_ps", skew * 1e12),
        ("divider_delay_ps", blocks["divider"] * 1e12),
        ("leak_na", leak * 1e9),
        ("kvtail_ghz_per_v", kvtail / 1e9),
        ("amp_slope_v_per_v", amp_slope),
        ("vtail_held_v", vtail),
        ("vtail_v", settled_vtail),
        ("amp_band_low_mv", entries["amp_band_low_v"] * 1e3),
        ("amp_band_high_mv", entries["amp_band_high_v"] * 1e3),
        ("amp_trickle_up_mv_per_ns", pumps["trickle_up"] * 1e-6),
        ("amp_trickle_down_mv_per_ns", pumps["trickle_down"] * 1e-6),
        ("amp_hold_mv_per_ns", pumps["hold"] * 1e-6),
        ("amp_start_mv_per_ns", pumps["start"] * 1e-6),
        ("amp_delay_ns", amp_delay * 1e9),
        ("amp_blanking_ns", pumps["blanking"] * 1e9),
        ("vtail_droop_mv_per_us", pumps["droop"] * 1e-3),
        ("preset_v", blocks["preset"][0]),
        ("preset_r_kohm", blocks["preset"][1] * 1e-3),
    ]
    return parameters, entries, printed, repeats


def error_charges(found, errors):
    """The model's charge curve entries from the charge run's cases: at each error either way, the net charge a
    cycle less the zero case's. The probe's cases are labelled late and early, the others with their error in
    ps."""
    entries = {}
    for error in errors:
        picoseconds = round(error * 1e12)
        for side in ("late", "early"):
            label = side if error == DEAD_ZONE_PROBE_S else f"{side}{picoseconds}"
            if label not in found or "zero" not in found:
                raise ValueError(f"the case {label if 'zero' in found else 'zero'} was not run")
            value = found[label] - found["zero"]
            if not math.isfinite(value):
                raise ValueError(f"the case {label} reads {found[label]}")
            entries[f"pump_error_charge_{side}_{picoseconds}ps_c"] = value
    return entries


def repeat_failures(repeats):
    """Named failures of the staircases whose repeated first level moved past its limit."""
    failures = []
    for name, error in repeats.items():
        limit = SCAN_REPEAT_LIMIT if name.startswith("vmid") else TUNING_REPEAT_LIMIT
        if abs(error) > limit:
            failures.append(f"run {name}: its repeated first level read {error * 100:+.3f}% from the first reading, "
                            f"over the {limit * 100:g}% allowed")
    return failures


def main():
    started = time.process_time()
    header, netlist, folder = environment()
    vdd = corner_value("vdd")
    rscale = corner_value("rscale")
    cscale = corner_value("cscale")
    parameters, _, printed, repeats = measured_parameters(folder, header, netlist, vdd, rscale, cscale)
    figures = sweep(parameters)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        need(figures, name, "model sweep")

    # cold lock at N = 8, 12 and 16 and relock after 100 us of standby, through the Verilated control
    for mode, name in (("cold", "cold_lock_ns"), ("relock", "relock_ns")):
        found = sweep(parameters, mode)
        need(found, name, f"model {mode}")
        figures.update(found)

    for name, value in figures.items():
        report(name, value)
    for name, value in printed:
        report(name, value)
    for name, error in repeats.items():
        report(f"repeat_{name}_pct", error * 100)
    report("repeat_pct", max(repeats.values(), key=abs) * 100)
    children = os.times()
    report("retaken_runs", len(RETAKEN))
    report("cpu_s", time.process_time() - started + children.children_user + children.children_system)
    failures = repeat_failures(repeats)
    if failures:
        raise BenchError(failures[0])



if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"model: {error}")
