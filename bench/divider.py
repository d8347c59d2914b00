#!/usr/bin/env python3
"""Divider bench: every ratio at its own frequency and at both ends of the corner's input range, the highest
input frequency for N = 8 and 16, power and clk input capacitance."""
import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice_run as ng  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RATIOS = list(range(8, 17))
RATIOS_PER_RUN = 3
REFERENCE_GHZ = 0.3125
FREQUENCIES_GHZ = [5.0, 6.0, 6.6, 7.3, 8.0, 9.0, 10.0]
EDGE = 20e-12
# Half the oscillator benches' 50 points a cycle, since the clk edges set most of the steps here and
# every figure read the same at 50.
POINTS_PER_CYCLE = int(os.environ.get("DIVIDER_POINTS_PER_CYCLE", 25))
# The charge tolerance is set near a divider node's own charge, because at the default 1e-14 C the
# 1.2 GHz runs took steps of 10 ps and more across switching edges and the Newton iterate turned NaN.
# A run that still stops so is retaken once at half its step, and each run holds three ratios to keep
# a retake short.
CHARGE_TOLERANCE = 1e-17
EN_RISE_PERIODS = 5.25
START_PERIODS = 8
WINDOW_OUTPUTS = 4
CHECKED_PERIODS = 2
TOLERANCE_PERIODS = 0.25

# input range of the band search, below band 0 at every corner and up to 1.1 times band 15 at that corner
LOW_GHZ = 1.2
TOP_GHZ = {"tt": 7.29, "ss": 8.57, "ff": 7.34}

# The 1.2 GHz runs keep their 50 points a cycle, because at 20 ps and more the first of them stopped at
# ff with a NaN iterate before the first clk edge. The cap scales with the points a cycle, so a step
# check's half run halves every step.
LARGEST_STEP = 1e-9 / LOW_GHZ / (2 * POINTS_PER_CYCLE)


class Window:
    def __init__(self, ratio, period, start, cycles):
        self.ratio = ratio
        self.period = period
        self.start = start
        self.cycles = cycles
        self.stop = start + cycles * period

    @property
    def frequency_ghz(self):
        return 1e-9 / self.period


def schedule(ratios, periods):
    """Each ratio holds its own input period for whole input cycles, so that at least two full output
    periods follow its transient; the first window also holds the enable's rise."""
    windows = []
    start = 0.0
    for index, (ratio, period) in enumerate(zip(ratios, periods)):
        cycles = ratio * WINDOW_OUTPUTS + (START_PERIODS if index == 0 else 0)
        windows.append(Window(ratio, period, start, cycles))
        start = windows[-1].stop
    return windows


def clock_points(windows, vdd):
    """Each input cycle is low for its first half and high for its second, as the windows' periods say."""
    points = [(0.0, 0.0)]
    for window in windows:
        for cycle in range(window.cycles):
            rise = window.start + (cycle + 0.5) * window.period
            fall = window.start + (cycle + 1) * window.period
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def bit_points(bit, windows, vdd):
    points = []
    for window in windows:
        level = vdd if (window.ratio >> bit) & 1 else 0.0
        if points:
            points += [(window.start, points[-1][1]), (window.start + EDGE, level)]
        else:
            points.append((0.0, level))
    return points


def pwl(name, node, points):
    return f"{name} {node} 0 pwl({' '.join(f'{moment:.6e} {level:g}' for moment, level in points)})"


def largest_step(windows):
    return min(min(window.period for window in windows) / POINTS_PER_CYCLE, LARGEST_STEP)


def deck(name, windows, header, netlist, cells, vdd, step):
    en_time = EN_RISE_PERIODS * windows[0].period
    lines = [
        f"* {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {os.path.join(ROOT, 'spice', 'divider.sp')}",
        f".option method=trap chgtol={CHARGE_TOLERANCE:g}",
        f"vsupply vdd 0 {vdd}",
        f"vdivider vdd_divider 0 {vdd}",
        pwl("vsource", "source", clock_points(windows, vdd)),
        "rsource source drive 100",
        "vclk drive clk 0",
        f"ven en 0 pwl(0 0 {en_time:.4e} 0 {en_time + EDGE:.4e} {vdd})",
    ]
    lines += [pwl(f"vr{bit}", f"r{bit}", bit_points(bit, windows, vdd)) for bit in range(5)]
    lines += [
        "xdivider clk r0 r1 r2 r3 r4 en fb vdd_divider 0 divider",
        "xload 0 vdd fb fbload INVx1_ASAP7_75t_R",
        # every node starts at zero and the supplies step on at once, because the operating point of the
        # dynamic nodes does not converge
        f".tran 1p {windows[-1].stop:.6e} 0 {step:.4e} uic",
        ".control",
        "run",
        f"wrdata {name}.txt v(fb) i(vdivider) i(vclk) v(clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wrong_periods(fb_edges, windows):
    """(ratio, frequency in GHz, period index, input periods read) for every output period that is not the
    ratio's, after each window's first, which holds the change of ratio; a period that is missing from
    the least checked is read as None."""
    if any(not math.isfinite(edge) for edge in fb_edges):
        raise ValueError("fb edges hold a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(fb_edges, fb_edges[1:])):
        raise ValueError("fb edges do not strictly increase")
    wrong = []
    for window in windows:
        inside = [edge for edge in fb_edges if window.start < edge < window.stop]
        readings = [(later - earlier) / window.period for earlier, later in zip(inside, inside[1:])][1:]
        for index, reading in enumerate(readings, 1):
            if abs(reading - window.ratio) > TOLERANCE_PERIODS:
                wrong.append((window.ratio, window.frequency_ghz, index, reading))
        for index in range(len(readings) + 1, CHECKED_PERIODS + 1):
            wrong.append((window.ratio, window.frequency_ghz, index, None))
    return wrong


def describe(name, wrong):
    ratio, frequency_ghz, index, reading = wrong
    read = "no edge" if reading is None else f"{reading:.2f} input periods"
    return f"run {name}: ratio {ratio} at {frequency_ghz:.4g} GHz, output period {index} read {read}"


def run_with_retake(folder, name, windows, header, netlist, cells, vdd):
    """Runs the deck at its largest step and, if it stops with timestep too small, once more at half that
    step as NAME_fine; returns the name of the run that finished."""
    def deck_at(run_name, step):
        return deck(run_name, windows, header, netlist, cells, vdd, step)

    return ng.run_retaken(folder, name, deck_at, largest_step(windows))[0]


def simulate(folder, name, windows, header, netlist, cells, vdd, named=True):
    name = run_with_retake(folder, name, windows, header, netlist, cells, vdd)
    columns = ng.read_columns(os.path.join(folder, name + ".txt"), name)
    try:
        edges = measure.crossings(columns[0], columns[1], vdd / 2, "rise")
        wrong = wrong_periods(edges, windows)
    except ValueError as error:
        raise ng.BenchError(f"run {name}: {error}")
    if named:
        for item in wrong:
            print(describe(name, item), file=sys.stderr)
    return wrong, edges, columns


def integrate(time_points, values, start, stop):
    total = 0.0
    for index in range(1, len(time_points)):
        left, right = time_points[index - 1], time_points[index]
        if right <= start or left >= stop:
            continue
        total += 0.5 * (values[index - 1] + values[index]) * (min(right, stop) - max(left, start))
    return total


def power_and_capacitance(name, window, edges, columns, vdd):
    """Supply power in uW over the window's whole output periods after its first, and the charge drawn
    at each clk rising edge over vdd in fF."""
    inside = [edge for edge in edges if window.start < edge < window.stop]
    if len(inside) < 3:
        raise ng.BenchError(f"run {name}: fb gave {len(inside)} rising edges at N = {window.ratio}, too few for power")
    time_points = columns[0]
    start, stop = inside[1], inside[-1]
    power_uw = -vdd * integrate(time_points, columns[3], start, stop) / (stop - start) * 1e6
    try:
        clk_edges = [edge for edge in measure.crossings(time_points, columns[7], vdd / 2, "rise")
                     if start <= edge <= stop]
    except ValueError as error:
        raise ng.BenchError(f"run {name}: clk {error}")
    if not clk_edges:
        raise ng.BenchError(f"run {name}: no clk edges for the input capacitance")
    charges = [integrate(time_points, columns[5], edge - window.period / 4, edge + window.period / 4)
               for edge in clk_edges]
    return power_uw, sum(charges) / len(charges) / vdd * 1e15


def groups(ratios):
    return [ratios[start:start + RATIOS_PER_RUN] for start in range(0, len(ratios), RATIOS_PER_RUN)]


def top_ghz(corner):
    if corner not in TOP_GHZ:
        raise ng.BenchError(f"no input range for corner {corner!r}")
    return TOP_GHZ[corner]


def highest_passing(frequencies, passes):
    """The highest of the ascending frequencies at which passes holds, or 0.0 if it holds at none. The top is
    tried first, since a divider that counts right there needs no search, and below it a binary search
    assumes that a divider which fails at one frequency fails at every higher one."""
    if passes(frequencies[-1]):
        return frequencies[-1]
    low, high = -1, len(frequencies) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if passes(frequencies[middle]):
            low = middle
        else:
            high = middle
    return frequencies[low] if low >= 0 else 0.0


def main():
    header, netlist, folder = ng.environment()
    vdd = ng.corner_value("vdd")
    top = top_ghz(os.environ.get("SIGNOFF_CORNER", ""))
    cells = ng.kit_cells(folder, ["INVx1_ASAP7_75t_R"])

    # each run starts at its lowest ratio, so that a fault which depends on the ratios run before shows
    # right after release, as the loop starts the divider at its programmed ratio
    ratio_errors = 0
    for index, ratios in enumerate(groups(RATIOS), 1):
        windows = schedule(ratios, [1e-9 / (ratio * REFERENCE_GHZ) for ratio in ratios])
        wrong, edges, columns = simulate(folder, f"own_{index}", windows, header, netlist, cells, vdd)
        ratio_errors += len(wrong)
    power_uw, cin_ff = power_and_capacitance(f"own_{index}", windows[-1], edges, columns, vdd)

    for name, frequency in (("low", LOW_GHZ), ("top", top)):
        for index, ratios in enumerate(groups(RATIOS), 1):
            windows = schedule(ratios, [1e-9 / frequency] * len(ratios))
            ratio_errors += len(simulate(folder, f"{name}_{index}", windows, header, netlist, cells, vdd)[0])

    def counts_right(frequency):
        name = f"fmax_{frequency:g}".replace(".", "p")
        windows = schedule([16, 8], [1e-9 / frequency] * 2)
        return not simulate(folder, name, windows, header, netlist, cells, vdd, named=False)[0]

    fmax_ghz = highest_passing(FREQUENCIES_GHZ, counts_right)

    ng.report("ratio_errors", ratio_errors)
    ng.report("fmax_ghz", fmax_ghz)
    ng.report("power_uw", power_uw)
    ng.report("cin_ff", cin_ff)
    children = os.times()
    ng.report("cpu_s", time.process_time() + children.children_user + children.children_system)


if __name__ == "__main__":
    try:
        main()
    except ng.BenchError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
