"""loop_phase bench: the loop at N = 16 and 5 GHz, preset in lock, after a 100 ps reference step."""
import concurrent.futures
import math
import os
import sys
import time

import measure
import oscillator
from ngspice_run import BenchError, ROOT, collect, corner_value, environment, kit_cells, need, read_columns, report, run
from oscillator import WORKERS, oscillator_run

REFERENCE_HZ = 312.5e6
RATIO = 16
TARGET_HZ = REFERENCE_HZ * RATIO
PHASE_STEP_S = 100e-12
CYCLES_BEFORE_STEP = 3
SETTLE_NS = 400
FULL_RUN_CORNERS = ("tt",)
START_NS = 30
HOLD_NS = 20
# The first settling run starts with the amplitude pump's start mode armed, which takes vtail to its
# level at the start slew within about 30 ns; its vtail holds the band runs, whose frequencies only
# place the band and a first vctrl, since the trim corrects vctrl in the whole deck.
FIRST_SETTLE_NS = 80
# band runs hold vtail for the whole run and are read over their last BAND_WINDOW_NS, once the ring has settled
BAND_STOP_NS = 14
BAND_WINDOW_NS = 8
# Outside tt the uic start disturbs the ring for longer: at ss a held band 13 run at vctrl 0.35 V and vtail
# 0.5424 V read 4.75 GHz and 224 mV until 16 ns and came to 5.21 GHz and 198.6 mV only after 34 ns, and at ff
# its 14 ns reading was 1.7% below the settled one (scratch runs, schematic); so the band runs there stop at 40 ns.
SETTLED_BAND_STOP_NS = 40


def band_stop_ns(corner):
    """Stop of a band run at this corner, past the start's disturbance of the ring."""
    return BAND_STOP_NS if corner in FULL_RUN_CORNERS else SETTLED_BAND_STOP_NS
VTAIL_WINDOW_NS = 10
VTAIL_DRIFT_V = 1e-3
# The trim runs the whole deck open loop at the lock band and vctrl with the start mode armed again, so
# the amplitude loop settles there after vtail's release at HOLD_NS; it counts whole feedback periods from
# TRIM_FROM_NS, and its settled vtail over the last VTAIL_WINDOW_NS presets the loop decks.
TRIM_FROM_NS = 40
TRIM_PERIODS = 20
STEP_PS = float(os.environ.get("LOOP_STEP_PS", 2.5))
LOOP_ZERO_CAP = 14e-12
LOOP_POLE_CAP = 0.7e-12
CROSSOVER_HZ = 5.4e6
KIT_CELLS = oscillator.KIT_CELLS + ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R",
                                   "NOR2xp33_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"]
SOURCE_OHMS = float(os.environ.get("LOOP_SOURCE_OHMS", 1000))
WIRE_FF = 10
EDGE_PS = 15
# about 10 CPU seconds a nanosecond on a loaded machine, with room for a slower one
LOOP_SECONDS_PER_NS = 20
# two-run form
TEN_CYCLES = 10
TEN_TRIM_PERIODS = 4
# the edges before the step must lie within this of the reference for the run to count as started in lock
TEN_START_PS = 25
# a correction smaller than this share of the step's charge over the cycles after it is no correction
LEAST_CORRECTION_SHARE = 0.25


def pump_code(kvco_hz_per_v, cscale):
    """Pump code from Icp = N wc^2 (Cz + Cp) / (Kvco sqrt(1 + Cz/Cp)), 4 uA plus 2 uA a step."""
    zero, pole = LOOP_ZERO_CAP * cscale, LOOP_POLE_CAP * cscale
    omega = 2 * math.pi * CROSSOVER_HZ
    current = RATIO * omega ** 2 * (zero + pole) / (kvco_hz_per_v * math.sqrt(1 + zero / pole))
    return min(31, max(0, round((current - 4e-6) / 2e-6))), current


def preset(folder, context):
    """Band, vctrl, vtail and local gain for 5 GHz from short oscillator runs at this corner."""
    _, _, vtail, _, _ = oscillator_run(folder, "preset_settle", FIRST_SETTLE_NS, context=context, band=12,
                                       vctrl=0.35, vtail=0.5, step_ps=STEP_PS, hold_ns=HOLD_NS, started=False)

    stop_ns = band_stop_ns(os.environ.get("SIGNOFF_CORNER"))

    def sweep(runs):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = {key: pool.submit(oscillator_run, folder, f"preset_band{key[0]}_v{int(key[1] * 100)}", stop_ns,
                                     window_ns=BAND_WINDOW_NS, context=context, band=key[0], vctrl=key[1],
                                     vtail=vtail, step_ps=STEP_PS, hold=True)
                    for key in runs}
            return collect(jobs)

    # the frequency rises with the band code, so a bisection at vmid finds the two bands around 5 GHz
    coarse = {}
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        coarse.update(sweep([(middle, 0.35)]))
        if coarse[(middle, 0.35)][0] < TARGET_HZ:
            low = middle
        else:
            high = middle
    coarse.update(sweep([(edge, 0.35) for edge in (low, high) if (edge, 0.35) not in coarse]))
    band = min(coarse, key=lambda key: abs(coarse[key][0] - TARGET_HZ))[0]
    fine = sweep([(band, 0.30), (band, 0.40)])
    points = [(0.30, fine[(band, 0.30)][0]), (0.35, coarse[(band, 0.35)][0]), (0.40, fine[(band, 0.40)][0])]

    # quadratic through the three points, solved for the target
    (x0, y0), (x1, y1), (x2, y2) = points
    slope_low = (y1 - y0) / (x1 - x0)
    slope_high = (y2 - y1) / (x2 - x1)
    curvature = (slope_high - slope_low) / (x2 - x0)
    vctrl = x1 + (TARGET_HZ - y1) / ((slope_low + slope_high) / 2)
    for _ in range(20):
        frequency = y1 + (slope_low + slope_high) / 2 * (vctrl - x1) + curvature * (vctrl - x1) ** 2
        gain = (slope_low + slope_high) / 2 + 2 * curvature * (vctrl - x1)
        if gain <= 0:
            raise BenchError(f"run preset_band{band}: frequency does not rise with vctrl")
        vctrl -= (frequency - TARGET_HZ) / gain
    if not 0.25 <= vctrl <= 0.45:
        raise BenchError(f"run preset_band{band}: 5 GHz needs vctrl = {vctrl:.3f} V, outside the window")
    return band, vctrl, gain, vtail, (y1, x1, (slope_low + slope_high) / 2, curvature)


def digital(name, value, vdd):
    return f"v{name} {name} 0 {vdd if value else 0}"


def reference_source(first_edge, stop, vdd):
    """PWL reference: 50% duty, 15 ps edges, 100 ps later from the step on."""
    period = 1 / REFERENCE_HZ
    step_time = first_edge + CYCLES_BEFORE_STEP * period
    points = [(0.0, 0.0)]
    edge = EDGE_PS * 1e-12
    k = 0
    while True:
        rise = first_edge + k * period
        if rise >= step_time - period / 4:
            rise += PHASE_STEP_S
        if rise > stop:
            break
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        k += 1
    pairs = [f"{t * 1e9:.6f}n {v:.4f}" for t, v in points]
    body = "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
    return f"vreference source 0 pwl({body})", step_time


def pump_and_reference(pump_on_ns, reference, vdd):
    """pump_en, low throughout or rising at pump_on_ns, and the reference source (still when none is given) with its
    source resistance and wire."""
    if pump_on_ns is None:
        pump = digital("pump_en", 0, vdd)
    else:
        pump = f"vpump_en pump_en 0 pwl(0 0 {pump_on_ns:.4f}n 0 {pump_on_ns + 0.02:.4f}n {vdd})"
    return [pump, reference if reference else "vreference source 0 0", f"Rsource source ref {SOURCE_OHMS}",
            f"Cwire_ref ref 0 {WIRE_FF}f"]


def loop_deck(header, netlist, kit, vdd, bias, band, code, vctrl, vtail, stop_ns, waveform, pump_on_ns=None,
              reference=None, step_ps=STEP_PS, started=True, extra=()):
    lines = [
        "* loop_phase",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {os.path.join(ROOT, 'spice', 'vco.sp')}",
        f".include {os.path.join(ROOT, 'spice', 'divider.sp')}",
        f".include {os.path.join(ROOT, 'spice', 'konringlock.sp')}",
        f"vsupply vdd 0 {vdd}",
        f"vlane lane_vdd 0 {vdd}",
    ]
    for k, level in enumerate(oscillator.bits(band, 4, vdd)):
        lines.append(f"vb{k} b{k} 0 {level}")
    for k, level in enumerate(oscillator.bits(code, 5, vdd)):
        lines.append(f"vc{k} c{k} 0 {level}")
    for k, level in enumerate(oscillator.bits(RATIO, 5, vdd)):
        lines.append(f"vr{k} r{k} 0 {level}")
    for k, level in enumerate(oscillator.bits(oscillator.AMPLITUDE_CODE, 3, vdd)):
        lines.append(f"va{k} a{k} 0 {level}")
    lines += [
        digital("bias_en", 1, vdd),
        digital("osc_en", 1, vdd),
        digital("arm", 1, vdd),
        f"vdiv_en div_en 0 pwl(0 0 0.5n 0 0.52n {vdd})",
        digital("preset", 0, vdd),
        oscillator.hold_source(vdd, hold_ns=HOLD_NS),
    ]
    lines += pump_and_reference(pump_on_ns, reference, vdd)
    lines += [
        "Xdut ref ph0 ph1 ph2 ph3 ph4 ph5 fb skew hi lo vctrl b0 b1 b2 b3 c0 c1 c2 c3 c4 r0 r1 r2 r3 r4 a0 a1 a2",
        "+ bias_en osc_en arm div_en pump_en preset hold vdd 0 konringlock",
    ]
    for k in range(6):
        lines.append(f"Xlane{k} 0 lane_vdd ph{k} lane{k} {oscillator.LANE_LOAD}")
        lines.append(f"Cwire{k} ph{k} 0 5f")
    lines.append(f".ic v(vctrl)={vctrl:.5f} v(xdut.xfilter.nz)={vctrl:.5f} v(xdut.vtail)={vtail:.5f} "
                 f"v(xdut.vbn)={bias[0]:.5f} v(xdut.vbp)={bias[1]:.5f}")
    lines += oscillator.ic_lines(oscillator.ring_initial(vdd, "xdut.xvco", "xdut.", started=started))
    lines += [
        ".option klu",
        " ".join([".save v(ref) v(fb) v(vctrl) v(xdut.vtail) i(vsupply)", *extra]),
        # 0.2 ps first step: a uic start from the preset nodes failed at 5 ps
        f".tran 0.2p {stop_ns}n 0 {step_ps}p uic",
        ".control",
        "run",
        " ".join([f"wrdata {waveform} v(ref) v(fb) v(vctrl) v(xdut.vtail)", *extra]),
        f"meas tran supply avg i(vsupply) from={max(0.0, stop_ns - 16 / REFERENCE_HZ * 1e9):.3f}n to={stop_ns}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def feedback_after(folder, name, deck, after_ns, vdd):
    """Runs an open-loop deck and returns the divider's rising edges after after_ns."""
    waveform = os.path.join(folder, name + ".txt")
    run(folder, name, deck(waveform))
    columns = read_columns(waveform, name)
    return [edge for edge in measure.crossings(columns[2], columns[3], vdd / 2, "rise") if edge > after_ns * 1e-9]


def trimmed_vctrl(name, vctrl, deck_hz, kvco):
    """vctrl moved by the whole deck's frequency error at the local gain, within the control window."""
    trimmed = vctrl + (TARGET_HZ - deck_hz) / kvco
    if not 0.25 <= trimmed <= 0.45:
        raise BenchError(f"run {name}: 5 GHz needs vctrl = {trimmed:.3f} V in the whole deck, outside the window")
    return trimmed


def aligned_edge(folder, name, context, band, code, vctrl, vtail):
    """The divider's first rising edge after START_NS in an open-loop run of the whole deck."""
    header, netlist, kit, vdd, bias = context
    feedback = feedback_after(folder, name, lambda waveform: loop_deck(
        header, netlist, kit, vdd, bias, band, code, vctrl, vtail, START_NS + 5, waveform), START_NS, vdd)
    if not feedback:
        raise BenchError(f"run {name}: the divider gave no feedback edge after {START_NS} ns")
    return feedback[0]


def write_transient(path, errors, step_time):
    """Edge errors against the time from the step, as a table for the lock transient plot."""
    with open(path, "w") as table:
        table.write("time_ns,error_ps\n")
        for edge, error in errors:
            table.write(f"{(edge - step_time) * 1e9:.3f},{error * 1e12:.2f}\n")


def settle_deck(header, netlist, kit, vdd, bias, code, vctrl, curve, stop_ns, waveform, pump_on_ns=None,
                reference=None, step_ps=STEP_PS):
    """Settling run of the two-run form: oscillator and divider stood in, transistor pfd, pump and filter."""
    frequency, control, gain, curvature = curve
    lines = [
        "* loop_phase settling run",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {os.path.join(ROOT, 'bench', 'behavioural.sp')}",
        f"vsupply vdd 0 {vdd}",
    ]
    for k, level in enumerate(oscillator.bits(code, 5, vdd)):
        lines.append(f"vc{k} c{k} 0 {level}")
    lines += [
        digital("bias_en", 1, vdd),
        digital("osc_en", 1, vdd),
        digital("preset", 0, vdd),
        oscillator.hold_source(vdd, hold_ns=HOLD_NS),
    ]
    lines += pump_and_reference(pump_on_ns, reference, vdd)

    # The stand-in follows the preset's quadratic through the band runs at this corner. It adds no divider
    # delay, because a fixed delay in the feedback path moves no settled edge error and a few hundred ps
    # would add under a degree of phase at the crossover.
    lines += [
        "Xbias bias_en vbn vbp vdd 0 bias",
        f"Xoscillator vctrl fb vdd 0 oscillator_divided_behavioural f0={frequency:.7g} kv={gain:.7g} "
        f"v0={control:.5f} kq={curvature:.7g} ratio={RATIO}",
        "Xpfd ref fb pump_en up dn upb dnb skew vdd 0 pfd",
        "Xpump up upb dn dnb c0 c1 c2 c3 c4 pump_en vbn vbp vcp vdd 0 charge_pump",
        "Xfilter vcp vctrl preset hold vdd 0 loop_filter",
        "Xmonitor vctrl osc_en vbn hi lo vdd 0 vctrl_monitor",
    ]
    for node in ("vbn", "vbp", "up", "dn", "upb", "dnb", "vcp"):
        lines.append(f"Cw_{node} {node} 0 {{cwire}}")
    lines += [
        f".ic v(vctrl)={vctrl:.5f} v(xfilter.nz)={vctrl:.5f} v(vbn)={bias[0]:.5f} v(vbp)={bias[1]:.5f}",
        ".option klu",
        ".save v(ref) v(fb) v(vctrl)",
        f".tran 0.2p {stop_ns}n 0 {step_ps}p uic",
        ".control",
        "run",
        f"wrdata {waveform} v(ref) v(fb) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def settling_run(folder, context, code, vctrl, curve):
    """lock_err_ps and the step's peak error from the settling run of the two-run form."""
    header, netlist, kit, vdd, bias = context
    feedback = feedback_after(folder, "settle_align", lambda waveform: settle_deck(
        header, netlist, kit, vdd, bias, code, vctrl, curve, START_NS + 5, waveform), START_NS, vdd)
    if not feedback:
        raise BenchError(f"run settle_align: the behavioural divider gave no feedback edge after {START_NS} ns")
    first_edge = feedback[0]

    stop_ns = (first_edge + CYCLES_BEFORE_STEP / REFERENCE_HZ) * 1e9 + SETTLE_NS
    reference, step_time = reference_source(first_edge, stop_ns * 1e-9, vdd)

    # A Newton iterate can turn NaN at a pfd reset release and end the run at any largest step. The run
    # is then retaken once at half the step, which moves the time points past the event.
    name, step_ps = "settle", STEP_PS
    while True:
        waveform = os.path.join(folder, name + ".txt")
        try:
            run(folder, name, settle_deck(header, netlist, kit, vdd, bias, code, vctrl, curve, stop_ns, waveform,
                                          pump_on_ns=first_edge * 1e9 - 1.0, reference=reference, step_ps=step_ps),
                timeout=LOOP_SECONDS_PER_NS * stop_ns * STEP_PS / step_ps)
            break
        except BenchError as error:
            with open(os.path.join(folder, name + ".log")) as log:
                stopped = "timestep too small" in log.read().lower()
            if name != "settle" or not stopped:
                raise
            print(f"loop_phase: {error}; the settling run is retaken at {STEP_PS / 2:g} ps as settle_fine",
                  file=sys.stderr)
            name, step_ps = "settle_fine", STEP_PS / 2
    print(f"loop_phase: lock_err_ps from run {name} at a {step_ps:g} ps largest step", file=sys.stderr)
    columns = read_columns(waveform, name)
    try:
        reference_edges = measure.crossings(columns[0], columns[1], vdd / 2, "rise")
        feedback_edges = measure.crossings(columns[0], columns[3], vdd / 2, "rise")
        errors = measure.edge_errors(reference_edges, feedback_edges)
        lock_error = measure.lock_error(reference_edges, feedback_edges, 16)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    write_transient(os.path.join(folder, "settle_transient.csv"), errors, step_time)
    peak = max(abs(error) for edge, error in errors if edge > step_time)
    return lock_error, peak, stop_ns, step_ps


def ten_cycle_run(folder, context, band, code, vctrl, kvco, vtail, cscale):
    """Count and correction from ten reference cycles of the whole transistor deck."""
    header, netlist, kit, vdd, bias = context
    period = 1 / REFERENCE_HZ

    # open-loop run of the whole deck at the preset trims vctrl
    trim_ns = START_NS + (TEN_TRIM_PERIODS + 1.5) * RATIO / TARGET_HZ * 1e9
    waveform = os.path.join(folder, "ten_trim.txt")
    run(folder, "ten_trim", loop_deck(header, netlist, kit, vdd, bias, band, code, vctrl, vtail, trim_ns, waveform),
        timeout=LOOP_SECONDS_PER_NS * trim_ns)
    columns = read_columns(waveform, "ten_trim")
    try:
        settled = [edge for edge in measure.crossings(columns[0], columns[3], vdd / 2, "rise")
                   if edge > START_NS * 1e-9]
        deck_hz = measure.divided_frequency(settled, RATIO, TEN_TRIM_PERIODS)
        drift = measure.slope(columns[0], columns[7], START_NS * 1e-9, columns[0][-1]) * (
            columns[0][-1] - START_NS * 1e-9)
    except ValueError as error:
        raise BenchError(f"run ten_trim: {error}")
    trimmed = trimmed_vctrl("ten_trim", vctrl, deck_hz, kvco)

    # open-loop run at the trimmed vctrl places the reference on the divider's own edges
    first_edge = aligned_edge(folder, "ten_align", (header, netlist, kit, vdd, bias), band, code, trimmed, vtail)

    # the step comes after CYCLES_BEFORE_STEP cycles, so seven of the ten follow it
    stop_ns = (first_edge + (TEN_CYCLES + 0.25) * period) * 1e9
    reference, step_time = reference_source(first_edge, stop_ns * 1e-9, vdd)
    waveform = os.path.join(folder, "ten_cycle.txt")
    run(folder, "ten_cycle", loop_deck(header, netlist, kit, vdd, bias, band, code, trimmed, vtail, stop_ns, waveform,
                                       pump_on_ns=first_edge * 1e9 - 1.0, reference=reference, extra=("v(ph0)",)),
        timeout=LOOP_SECONDS_PER_NS * stop_ns)
    columns = read_columns(waveform, "ten_cycle")
    if len(columns) < 10:
        raise BenchError(f"run ten_cycle: {len(columns)} columns in {waveform}, 10 expected")

    # a later reference leaves the feedback early, so the pump must slow the ring
    demanded = -1 if PHASE_STEP_S * kvco > 0 else 1
    try:
        reference_edges = measure.crossings(columns[0], columns[1], vdd / 2, "rise")
        feedback_edges = measure.crossings(columns[0], columns[3], vdd / 2, "rise")
        ring_edges = measure.crossings(columns[0], columns[9], vdd / 2, "rise")
        counted = [edge for edge in feedback_edges if edge > reference_edges[0] - period / 2]
        counts = measure.cycle_counts(ring_edges, counted)
        errors = measure.edge_errors(reference_edges, feedback_edges)
        after = len(reference_edges) - 1 - CYCLES_BEFORE_STEP
        current = 4e-6 + 2e-6 * code
        least = (LEAST_CORRECTION_SHARE * current * PHASE_STEP_S * after
                 / ((LOOP_ZERO_CAP + LOOP_POLE_CAP) * cscale))
        move, sign = measure.step_correction(columns[0], columns[5], reference_edges, CYCLES_BEFORE_STEP, demanded,
                                             least)
        start_error = max(abs(error) for edge, error in errors if edge < step_time)
        step_error = next(error for edge, error in errors if edge > step_time)
    except (ValueError, IndexError, StopIteration) as error:
        raise BenchError(f"run ten_cycle: {error or 'no reference edge after the step'}")
    return {
        "trim_mhz": (TARGET_HZ - deck_hz) / 1e6,
        "vtail_drift_mv": drift * 1e3,
        "counts": counts,
        "start_err_ps": start_error * 1e12,
        "step_err_ps": step_error * 1e12,
        "errors": errors,
        "step_time": step_time,
        "move": move,
        "least": least,
        "sign": sign,
        "stop_ns": stop_ns,
    }


def two_run(folder, context, band, code, current, vctrl, kvco, vtail, curve, cscale, started):
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"loop_phase: two-run form at {corner}: lock_err_ps from the settling run (behavioural oscillator and "
          "divider fitted here, transistor bias, pfd, pump and filter); count and correction from run ten_cycle "
          "(whole transistor deck)", file=sys.stderr)
    report("two_run", 1)
    report("preset_band", band)
    report("preset_vctrl_v", vctrl)
    report("preset_kvco_ghz_per_v", kvco / 1e9)
    report("pump_code", code)
    report("pump_ua", current * 1e6)

    before = children_cpu()
    lock_error, peak, settle_stop, settle_step = settling_run(folder, context, code, vctrl, curve)
    report("lock_err_ps", lock_error * 1e12)
    report("settle_step_ps", settle_step)
    report("settle_step_peak_ps", peak * 1e12)
    report("settle_sim_ns", settle_stop)
    report("settle_cpu_s", children_cpu() - before)

    before = children_cpu()
    ten = ten_cycle_run(folder, context, band, code, vctrl, kvco, vtail, cscale)
    for edge, error in ten["errors"]:
        print(f"run ten_cycle: edge at {(edge - ten['step_time']) * 1e9:.2f} ns from the step, feedback minus "
              f"reference {error * 1e12:.1f} ps", file=sys.stderr)
    print(f"run ten_cycle: ring cycles per feedback cycle {ten['counts']}", file=sys.stderr)
    counts = ten["counts"]
    report("ten_trim_mhz", ten["trim_mhz"])
    report("ten_vtail_drift_mv", ten["vtail_drift_mv"])
    report("ten_ratio", sum(counts) / len(counts))
    report("ten_count_min", min(counts))
    report("ten_count_max", max(counts))
    report("ten_start_err_ps", ten["start_err_ps"])
    report("ten_step_err_ps", ten["step_err_ps"])
    report("correction_mv", ten["move"] * 1e3)
    report("correction_sign", ten["sign"])
    report("ten_sim_ns", ten["stop_ns"])
    report("ten_cpu_s", children_cpu() - before)
    report("cpu_s", time.process_time() - started + children_cpu())

    if min(counts) != RATIO or max(counts) != RATIO:
        raise BenchError(f"run ten_cycle: the ring ran {counts} cycles per feedback cycle, not {RATIO}")
    if ten["start_err_ps"] > TEN_START_PS:
        raise BenchError(f"run ten_cycle: an edge before the step lay {ten['start_err_ps']:.1f} ps from the "
                         f"reference, over the {TEN_START_PS} ps of a start in lock, so no correction is judged")
    if ten["sign"] == 0:
        raise BenchError(f"run ten_cycle: vctrl moved {ten['move'] * 1e3:.3f} mV after the step, under the "
                         f"{ten['least'] * 1e3:.3f} mV that a correction gives")
    if ten["sign"] < 0:
        raise BenchError(f"run ten_cycle: vctrl moved {ten['move'] * 1e3:+.3f} mV after the step, against the "
                         "correction it needs")

def main():
    started = time.process_time()
    header, netlist, folder = environment()
    vdd = corner_value("vdd")
    cscale = corner_value("cscale")
    kit = kit_cells(folder, KIT_CELLS)
    bias = oscillator.bias_point(folder, header, netlist, vdd, step_ps=STEP_PS)
    context = (header, netlist, kit, vdd, bias)

    band, vctrl, kvco, vtail, curve = preset(folder, context)
    code, current = pump_code(kvco, cscale)
    if os.environ.get("SIGNOFF_CORNER") not in FULL_RUN_CORNERS:
        two_run(folder, context, band, code, current, vctrl, kvco, vtail, curve, cscale, started)
        return

    # open-loop run of the whole deck trims vctrl, because the oscillator runs read about 1% fast, and its
    # settled vtail presets the loop decks
    trim_ns = TRIM_FROM_NS + (TRIM_PERIODS + 1.5) * RATIO / TARGET_HZ * 1e9
    waveform = os.path.join(folder, "trim.txt")
    run(folder, "trim", loop_deck(header, netlist, kit, vdd, bias, band, code, vctrl, vtail, trim_ns, waveform,
                                  started=False))
    columns = read_columns(waveform, "trim")
    try:
        measure.held_level(columns[0], columns[7], TRIM_FROM_NS * 1e-9, columns[0][-1], VTAIL_DRIFT_V)
        vtail = measure.held_level(columns[0], columns[7], columns[0][-1] - VTAIL_WINDOW_NS * 1e-9, columns[0][-1],
                                   VTAIL_DRIFT_V)
        settled = [edge for edge in measure.crossings(columns[0], columns[3], vdd / 2, "rise")
                   if edge > TRIM_FROM_NS * 1e-9]
        deck_hz = measure.divided_frequency(settled, RATIO, TRIM_PERIODS)
    except ValueError as error:
        raise BenchError(f"run trim: {error}")
    vctrl = trimmed_vctrl("trim", vctrl, deck_hz, kvco)

    # open-loop run places the reference on the divider's own edges
    first_edge = aligned_edge(folder, "align", (header, netlist, kit, vdd, bias), band, code, vctrl, vtail)

    settle_ns = float(os.environ.get("LOOP_SETTLE_NS", SETTLE_NS))
    if settle_ns != SETTLE_NS:
        print(f"loop_phase: {settle_ns:g} ns slice after the step for its CPU time; no lock figure is judged "
              "from it", file=sys.stderr)
    stop_ns = (first_edge + CYCLES_BEFORE_STEP / REFERENCE_HZ) * 1e9 + settle_ns
    reference, step_time = reference_source(first_edge, stop_ns * 1e-9, vdd)
    waveform = os.path.join(folder, "loop.txt")
    before = os.times()
    values = run(folder, "loop", loop_deck(header, netlist, kit, vdd, bias, band, code, vctrl, vtail, stop_ns, waveform,
                                           pump_on_ns=first_edge * 1e9 - 1.0, reference=reference),
                 timeout=LOOP_SECONDS_PER_NS * stop_ns)
    after = os.times()
    loop_cpu = after.children_user + after.children_system - before.children_user - before.children_system
    supply = need(values, "supply", "loop")
    columns = read_columns(waveform, "loop")
    children = os.times()
    if settle_ns != SETTLE_NS:
        edges = measure.crossings(columns[0], columns[1], vdd / 2, "rise")
        for edge, error in measure.edge_errors(edges, measure.crossings(columns[0], columns[3], vdd / 2, "rise")):
            print(f"edge at {edge * 1e9:.2f} ns, feedback minus reference {error * 1e12:.1f} ps", file=sys.stderr)
        report("slice_ns", settle_ns)
        report("loop_cpu_s", loop_cpu)
        report("slice_cpu_s", time.process_time() - started + children.children_user + children.children_system)
        return
    try:
        reference_edges = measure.crossings(columns[0], columns[1], vdd / 2, "rise")
        feedback_edges = measure.crossings(columns[0], columns[3], vdd / 2, "rise")
        errors = measure.edge_errors(reference_edges, feedback_edges)
        lock_error = measure.lock_error(reference_edges, feedback_edges, 16)
        # the start in lock: vctrl against its preset and the edges against the settled error before the step
        settled_error = measure.settled_error(reference_edges, feedback_edges, 16)
        pre_step_error = measure.pre_step_error(errors, step_time, settled_error)
        preset_departure = measure.departure_from(columns[0], columns[5], vctrl, columns[0][0], step_time)
    except ValueError as error:
        raise BenchError(f"run loop: {error}")
    write_transient(os.path.join(folder, "lock_transient.csv"), errors, step_time)

    report("lock_err_ps", lock_error * 1e12)
    report("power_mw", -supply * vdd * 1e3)
    report("preset_band", band)
    report("preset_vctrl_v", vctrl)
    report("trim_mhz", (TARGET_HZ - deck_hz) / 1e6)
    report("preset_kvco_ghz_per_v", kvco / 1e9)
    report("pump_code", code)
    report("pump_ua", current * 1e6)
    report("step_peak_ps", max(abs(error) for edge, error in errors if edge > step_time) * 1e12)
    report("settled_err_ps", settled_error * 1e12)
    report("pre_step_err_ps", pre_step_error * 1e12)
    report("preset_dev_mv", preset_departure * 1e3)
    report("sim_ns", stop_ns)
    report("settle_ns", settle_ns)
    report("loop_cpu_s", loop_cpu)
    children = os.times()
    report("cpu_s", time.process_time() - started + children.children_user + children.children_system)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"loop_phase bench: {error}")
