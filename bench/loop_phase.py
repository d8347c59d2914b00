"""loop_phase bench: the loop at N = 16 and 5 GHz, started in lock, after a 100 ps reference step."""
import concurrent.futures
import os
import re
import sys
import time

import charge
import measure
import model
import model_step
import oscillator
from ngspice_run import RUN_CPU, BenchError, ROOT, collect, corner_value, environment, kit_cells, read_columns, report, run

REFERENCE_HZ = 312.5e6
RATIO = int(os.environ.get("LOOP_RATIO", 16))
TARGET_HZ = REFERENCE_HZ * RATIO
PERIOD_S = 1 / REFERENCE_HZ
PHASE_STEP_S = 100e-12
CYCLES_BEFORE_STEP = 3
SETTLE_NS = 400
HOLD_NS = 20
PUMP_TABLE = os.path.join(ROOT, "model", "pump_table.txt")

# The preset is drawn from the corner's model parameter file (make model-params, from the model bench's
# block runs): the band that the search picks, the quadratic through its three tuned points with vtail held
# at the calibrated level, and the calibration run's settled lift gate and common mode. The trim corrects
# vctrl in the whole deck.
STEP_PS = float(os.environ.get("LOOP_STEP_PS", 2.5))
_, LOOP_ZERO_CAP, LOOP_POLE_CAP = charge.passives()
KIT_CELLS = oscillator.KIT_CELLS + ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R",
                                   "NOR2xp33_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"]
SOURCE_OHMS = float(os.environ.get("LOOP_SOURCE_OHMS", 1000))
WIRE_FF = 10
EDGE_PS = 15
# about 10 CPU seconds a nanosecond on a loaded machine, with room for a slower one
LOOP_SECONDS_PER_NS = 20

# start in lock
# Devices' internal nodes start at 0 V under uic and take their charge from vctrl in the first step, so
# vctrl is clamped to its preset until just before the pump is enabled, and the bias lines and the ring's
# lift gate are held for the first START_HOLD_NS. Without holds on the varactor taps the varactors' first
# charge lifted the taps by 17 mV, which decayed over about 7 ns, and the divided period of the whole deck
# at tt still moved 2 ps a cycle 26 ns in.
CLAMP_OHMS = 10
START_HOLD_NS = 3
# The taps are held longer and the varactor gates not at all. A gate held at its tap's level is cut from the
# ring's swing, so at its release its coupling capacitor keeps the output's instantaneous level at that
# moment, and at ss the gates' mean jumped 80 mV and pushed the taps, whose divider takes about 20 ns to
# recover; the ring then still sped up 3 MHz a feedback period at the step. With the gates free and the
# taps held until the gates have settled onto them (about 3.7 ns for 10 kohm and the gate's capacitance),
# the taps leave their hold at their divider level (failure note: Ten-cycle ring still settling at ss).
TAP_HOLD_NS = 12
CLAMP_LEAD_NS = 0.5
PUMP_LEAD_NS = 1.0
SETTLE_START_NS = 8
WHOLE_START_NS = 12
REFERENCE_PULSE_NS = 2
PRESET_DEV_MV = 2
PRE_STEP_PS = 5

# open-loop runs of the whole deck
# The first runs at the preset vctrl and trims it by the local gain. The align run at the trimmed vctrl
# is the closed-loop deck's own start, identical up to the pump's enable, so its divider edges place the
# reference. A deck restarted from a saved state was tried and drifted, because the devices' internal
# nodes start at 0 V again (failure note: Loop deck started out of lock).
# With vtail clamped the runs close after CLAMPED_CLOSE_NS. At ss the divided period still fell by 3 and
# 2 ps a cycle at 11 and 14 ns and held within 0.3 ps from 18 ns, while at tt and ff it held from 9 ns;
# a close at 12 ns left that drift in the cycles before the step, and the correction read against their
# trend came out with the wrong sign. With the amplitude loop running the first run lets vtail settle
# from the start mode at the lock point, and the loop closes later.
CLAMPED_OPEN_NS = 24
CLAMPED_CLOSE_NS = 20
OPEN_NS = 30
SETTLED_OPEN_NS = 80
OPEN_WINDOW_NS = 10
# the pump is enabled ahead of the first divider edge after this
CLOSE_NS = 26
VTAIL_RELEASE_NS = 8

# two-run form
TEN_CYCLES = 10
RETAKE_SHARE = 0.8
OFFSET_CYCLES = 12
# a correction smaller than this share of the step's charge over the cycles after it is no correction
LEAST_CORRECTION_SHARE = 0.25


def pump_table(path=PUMP_TABLE):
    """Pump codes of the register table, keyed by (ratio, band); only the entry in use must be there."""
    try:
        return charge.read_table(path, ratios=(), bands=())
    except BenchError as error:
        raise BenchError(f"pump table: {error}; it is written by tools/pump_table.py")


def table_code(codes, ratio, band):
    if (ratio, band) not in codes:
        raise BenchError(f"pump table {PUMP_TABLE}: no entry code_n{ratio}_b{band}")
    return codes[(ratio, band)]


def pump_current(code):
    return 4e-6 + 2e-6 * code


def lock_preset(entries, target=None):
    """Band, vctrl, local gain, vtail, quadratic and start seeds for the target from the model's parameters.

    The band is the one that the search picks (the nearer of the two whose vmid frequencies bracket the
    target), the vctrl solves that band's quadratic through its three tuned points, vtail is the level at
    which the ring's amplitude sits at the comparator band's centre at the ratio-16 lock point, and the
    seeds are the calibration run's settled lift gate, common-mode reference and outputs.
    """
    target = TARGET_HZ if target is None else target
    try:
        vmid = [entries[f"tuning_b{band}_v350_hz"] for band in range(16)]
        band = model.pick_band(vmid, target)
        points = [(vctrl, entries[f"tuning_b{band}_v{round(vctrl * 1000)}_hz"]) for vctrl in (0.30, 0.35, 0.40)]
        vtail = entries["vtail_v"]
        seeds = {"xdut.xvco.lift": entries["ring_lift_v"], "xdut.xvco.cm": entries["ring_cm_v"]}
        outputs = entries["ring_outputs_v"]
    except KeyError as error:
        raise BenchError(f"model parameters: {error} is missing for the preset") from None

    # quadratic through the three points, solved for the target
    (x0, y0), (x1, y1), (x2, y2) = points
    slope_low = (y1 - y0) / (x1 - x0)
    slope_high = (y2 - y1) / (x2 - x1)
    curvature = (slope_high - slope_low) / (x2 - x0)
    vctrl = x1 + (target - y1) / ((slope_low + slope_high) / 2)
    for _ in range(20):
        frequency = y1 + (slope_low + slope_high) / 2 * (vctrl - x1) + curvature * (vctrl - x1) ** 2
        gain = (slope_low + slope_high) / 2 + 2 * curvature * (vctrl - x1)
        if gain <= 0:
            raise BenchError(f"band {band}: frequency does not rise with vctrl")
        vctrl -= (frequency - target) / gain
    if not 0.25 <= vctrl <= 0.45:
        raise BenchError(f"band {band}: the target needs vctrl = {vctrl:.3f} V, outside the window")
    # outputs at their settled common mode, one pair set apart
    seeds.update({f"xdut.o{k}": outputs + {0: 0.05, 3: -0.05}.get(k, 0.0) for k in range(6)})
    return band, vctrl, gain, vtail, (y1, x1, (slope_low + slope_high) / 2, curvature), seeds


def preset(folder, context):
    """The lock preset drawn from the model's parameter file of this corner, which make model-params writes
    from the model bench's block runs and which must have been measured on this tree's sources and corner.

    Returns the preset and the file's entries, which the comparison after the two runs reuses."""
    header = context[0]
    path = model.parameter_file(os.environ.get("SIGNOFF_CORNER", "unknown"))
    entries, measured_on = model.read_parameters(path)
    own = model.fingerprint(header)
    if measured_on != own:
        raise BenchError(f"{os.path.relpath(path, ROOT)} was measured on other sources or another corner "
                         f"({measured_on or 'no fingerprint'}, this tree {own}); make model-params writes it anew")
    return lock_preset(entries), entries


def digital(name, value, vdd):
    return f"v{name} {name} 0 {vdd if value else 0}"


def reference_source(first_edge, stop, vdd):
    """PWL reference: 50% duty, 15 ps edges, 100 ps later from the step on."""
    step_time = first_edge + CYCLES_BEFORE_STEP * PERIOD_S
    points = [(0.0, 0.0)]
    edge = EDGE_PS * 1e-12
    k = 0
    while True:
        rise = first_edge + k * PERIOD_S
        if rise >= step_time - PERIOD_S / 4:
            rise += PHASE_STEP_S
        if rise > stop:
            break
        fall = rise + PERIOD_S / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        k += 1
    pairs = [f"{t * 1e9:.6f}n {v:.4f}" for t, v in points]
    body = "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
    return f"vreference source 0 pwl({body})", step_time


def reference_pulse(vdd):
    """One reference pulse while the pump is off, from which the reference input's delay is read."""
    start = REFERENCE_PULSE_NS
    edge = EDGE_PS * 1e-3
    fall = start + PERIOD_S * 1e9 / 2
    return f"vreference source 0 pwl(0 0 {start}n 0 {start + edge}n {vdd} {fall}n {vdd} {fall + edge}n 0)"


def pump_and_reference(pump_on_ns, reference, vdd):
    """pump_en, low throughout or rising at pump_on_ns, and the reference source (still when none is given) with its
    source resistance and wire."""
    if pump_on_ns is None:
        pump = digital("pump_en", 0, vdd)
    else:
        pump = f"vpump_en pump_en 0 pwl(0 0 {pump_on_ns:.4f}n 0 {pump_on_ns + 0.02:.4f}n {vdd})"
    return [pump, reference if reference else "vreference source 0 0", f"Rsource source ref {SOURCE_OHMS}",
            f"Cwire_ref ref 0 {WIRE_FF}f"]


def start_holds(vdd, vctrl, clamp_ns, held, taps=()):
    """Bench switches: vctrl clamped to its preset until clamp_ns (None: the whole run, False: never), each
    (node, level) of held tied to its level for the first START_HOLD_NS, and each of taps for the first
    TAP_HOLD_NS."""
    lines = [f".model bench_switch sw(vt={vdd / 2} vh=0 ron={CLAMP_OHMS} roff=1e12)"]
    if clamp_ns is not False:
        lines.append(f"vclamp_level clamp_level 0 {vctrl:.6f}")
        if clamp_ns is None:
            lines.append(f"vclamp_on clamp_on 0 {vdd}")
        else:
            lines.append(f"vclamp_on clamp_on 0 pwl(0 {vdd} {clamp_ns:.4f}n {vdd} {clamp_ns + 0.02:.4f}n 0)")
        lines.append("Sclamp vctrl clamp_level clamp_on 0 bench_switch")
    if held:
        lines.append(f"vstart_on start_on 0 pwl(0 {vdd} {START_HOLD_NS}n {vdd} {START_HOLD_NS + 0.02}n 0)")
    for k, (node, level) in enumerate(held):
        lines += [f"vheld{k} held{k} 0 {level:.6f}", f"Sheld{k} {node} held{k} start_on 0 bench_switch"]
    if taps:
        lines.append(f"vtap_on tap_on 0 pwl(0 {vdd} {TAP_HOLD_NS}n {vdd} {TAP_HOLD_NS + 0.02}n 0)")
    for k, (node, level) in enumerate(taps):
        lines += [f"vtap{k} tap{k} 0 {level:.6f}", f"Stap{k} {node} tap{k} tap_on 0 bench_switch"]
    return lines


def varactor_holds(vdd, vco):
    """(node, level) of every varactor tap of the vco instance at its divider voltage."""
    holds = []
    for word in oscillator.ring_initial(vdd, vco, started=True):
        node, level = word[2:].split(")=")
        if re.fullmatch(r".*\.xstage\d\.tap\d", node):
            holds.append((node, float(level)))
    return holds


def seeded_initial(vdd, started, seeds):
    """The ring's initial conditions, with every seeded node at its given level."""
    words, placed = [], set()
    for word in oscillator.ring_initial(vdd, "xdut.xvco", "xdut.", started=started):
        node = word[2:word.index(")")]
        words.append(f"v({node})={seeds[node]:.5f}" if node in seeds else word)
        placed.add(node)
    return words + [f"v({node})={level:.5f}" for node, level in seeds.items() if node not in placed]


def loop_deck(header, netlist, kit, vdd, bias, band, code, vctrl, vtail, stop_ns, waveform, pump_on_ns=None,
              reference=None, step_ps=STEP_PS, started=True, extra=(), clamp_ns=None, seeds=None,
              hold_ns=START_HOLD_NS, vtail_clamp=True):
    """The whole transistor deck.

    hold (the amplitude pump's hold and the filter's isolation) is released at hold_ns. With vtail_clamp
    vtail is also tied to its preset for the whole run, as the amplitude loop is idle in lock.
    """
    seeds = seeds or {}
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
        oscillator.hold_source(vdd, hold_ns=hold_ns),
    ]
    lines += pump_and_reference(pump_on_ns, reference, vdd)
    lines += [
        "Xdut ref ph0 ph1 ph2 ph3 ph4 ph5 fb skew hi lo vctrl b0 b1 b2 b3 c0 c1 c2 c3 c4 r0 r1 r2 r3 r4 a0 a1 a2",
        "+ bias_en osc_en arm div_en pump_en preset hold vdd 0 konringlock",
    ]
    for k in range(6):
        lines.append(f"Xlane{k} 0 lane_vdd ph{k} lane{k} {oscillator.LANE_LOAD}")
        lines.append(f"Cwire{k} ph{k} 0 5f")
    held = [("xdut.vbn", bias[0]), ("xdut.vbp", bias[1])]
    if "xdut.xvco.lift" in seeds:
        held.append(("xdut.xvco.lift", seeds["xdut.xvco.lift"]))
    taps = [(node, seeds.get(node, level)) for node, level in varactor_holds(vdd, "xdut.xvco")]
    lines += start_holds(vdd, vctrl, clamp_ns, held, taps)
    if vtail_clamp:
        lines += [f"vtail_level tail_level 0 {vtail:.6f}", "Stail xdut.vtail tail_level tail_on 0 bench_switch",
                  f"vtail_on tail_on 0 {vdd}"]
    lines.append(f".ic v(vctrl)={vctrl:.5f} v(xdut.xfilter.nz)={vctrl:.5f} v(xdut.vtail)={vtail:.5f} "
                 f"v(xdut.vbn)={bias[0]:.5f} v(xdut.vbp)={bias[1]:.5f}")
    lines += oscillator.ic_lines(seeded_initial(vdd, started, seeds))
    kept = "v(ref) v(fb) v(vctrl) v(xdut.vtail) i(vsupply)"
    lines += [
        ".option klu",
        " ".join([f".save {kept}", *extra]),
        # 0.2 ps first step: a uic start from the preset nodes failed at 5 ps
        f".tran 0.2p {stop_ns}n 0 {step_ps}p uic",
        ".control",
        "run",
        " ".join([f"wrdata {waveform} {kept}", *extra]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, kit, vdd, bias, code, vctrl, curve, stop_ns, waveform, pump_on_ns=None,
                reference=None, step_ps=STEP_PS, clamp_ns=None, extra=()):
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
        oscillator.hold_source(vdd, hold_ns=START_HOLD_NS),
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
    lines += start_holds(vdd, vctrl, clamp_ns, [("vbn", bias[0]), ("vbp", bias[1])])
    lines += [
        f".ic v(vctrl)={vctrl:.5f} v(xfilter.nz)={vctrl:.5f} v(vbn)={bias[0]:.5f} v(vbp)={bias[1]:.5f}",
        ".option klu",
        " ".join([".save v(ref) v(fb) v(vctrl)", *extra]),
        f".tran 0.2p {stop_ns}n 0 {step_ps}p uic",
        ".control",
        "run",
        " ".join([f"wrdata {waveform} v(ref) v(fb) v(vctrl)", *extra]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def runs_cpu(prefix):
    """CPU seconds of the finished runs whose names start with prefix."""
    return sum(seconds for name, seconds in RUN_CPU.items() if name.startswith(prefix))


def edges_of(columns, name, vdd):
    """Reference and feedback rising edges of a wrdata table whose first two vectors are v(ref) and v(fb)."""
    try:
        return (measure.crossings(columns[0], columns[1], vdd / 2, "rise"),
                measure.crossings(columns[0], columns[3], vdd / 2, "rise"))
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")


def reference_delay(columns, name, vdd):
    """Delay from the pulse's start at the source to the reference input's vdd/2 crossing."""
    reference, _ = edges_of(columns, name, vdd)
    if not reference:
        raise BenchError(f"run {name}: the reference input never crossed vdd/2")
    return reference[0] - REFERENCE_PULSE_NS * 1e-9


def fixed_charge_error(times, vctrl, zero, errors, skip, capacitors, current):
    """Edge error at which the pump's fixed charge is balanced, and that charge a cycle.

    The filter's charge is read halfway between reference edges, where the pump is idle, from the
    skip-th edge on. Each cycle's change less the charge of its edge error (feedback late by e gives
    Icp e) is the fixed charge q, and the loop settles with the feedback early by q/Icp.
    errors are the (reference edge, error) pairs of the run and capacitors (Cz, Cp).
    """
    edges = [edge for edge, _ in errors]
    if len(edges) < skip + 4:
        raise ValueError(f"{max(0, len(edges) - skip - 1)} whole reference cycles after edge {skip}, "
                         "at least 3 are needed")
    half = (edges[-1] - edges[0]) / (len(edges) - 1) / 8
    middles = [(begin + end) / 2 for begin, end in zip(edges[skip:], edges[skip + 1:])]
    charges = [capacitors[0] * measure.mean_value(times, zero, middle - half, middle + half)
               + capacitors[1] * measure.mean_value(times, vctrl, middle - half, middle + half)
               for middle in middles]
    fixed = [after - before - current * errors[skip + 1 + k][1]
             for k, (before, after) in enumerate(zip(charges, charges[1:]))]
    charge = sum(fixed) / len(fixed)
    return -charge / current, charge


def stopped_on_step(folder, name):
    """Whether a run's log shows it stopped on a time step too small."""
    log = os.path.join(folder, name + ".log")
    if not os.path.isfile(log):
        return False
    with open(log) as text:
        return "timestep too small" in text.read().lower()


def run_settle_deck(folder, name, deck, stop_ns, step_ps):
    """A settling-run deck; one that stops with "timestep too small" is retaken once at half the step."""
    # A Newton iterate can turn NaN at a pfd reset release and end the run at any largest step. The run
    # is then retaken at half the step, which moves the time points past the event.
    timeout = LOOP_SECONDS_PER_NS * stop_ns * STEP_PS / step_ps
    try:
        run(folder, name, deck(name, step_ps), timeout=timeout)
        return name, step_ps
    except BenchError as error:
        if not stopped_on_step(folder, name):
            raise
        print(f"loop_phase: {error}; retaken at {step_ps / 2:g} ps as {name}_fine", file=sys.stderr)
    run(folder, name + "_fine", deck(name + "_fine", step_ps / 2), timeout=2 * timeout)
    return name + "_fine", step_ps / 2


def fixed_charge(folder, context, code, vctrl, curve, cscale):
    """The reference input's delay, the stand-in's first feedback edge after SETTLE_START_NS, and the pump's
    fixed charge a cycle with the edge error that balances it, from two short runs of the settling deck."""
    header, netlist, kit, vdd, bias = context

    # open-loop run: the reference input's delay and the stand-in's feedback edges
    waveform = os.path.join(folder, "settle_align.txt")
    run(folder, "settle_align", settle_deck(header, netlist, kit, vdd, bias, code, vctrl, curve,
                                            SETTLE_START_NS + 4, waveform, reference=reference_pulse(vdd)))
    columns = read_columns(waveform, "settle_align")
    delay = reference_delay(columns, "settle_align", vdd)
    feedback = [edge for edge in edges_of(columns, "settle_align", vdd)[1] if edge > SETTLE_START_NS * 1e-9]
    if not feedback:
        raise BenchError(f"run settle_align: the stand-in gave no feedback edge after {SETTLE_START_NS} ns")
    first_edge = feedback[0]
    pump_on_ns = first_edge * 1e9 - PUMP_LEAD_NS
    clamp_ns = pump_on_ns - CLAMP_LEAD_NS

    # closed loop at zero error: the pump's fixed charge a cycle and the error that balances it
    stop_ns = (first_edge + (OFFSET_CYCLES + 0.25) * PERIOD_S) * 1e9
    period_edges = [first_edge - delay + k * PERIOD_S for k in range(OFFSET_CYCLES + 1)]
    reference = pulse_train(period_edges, vdd)
    name, _ = run_settle_deck(folder, "settle_offset", lambda name, step: settle_deck(
        header, netlist, kit, vdd, bias, code, vctrl, curve, stop_ns, os.path.join(folder, name + ".txt"),
        pump_on_ns=pump_on_ns, reference=reference, step_ps=step, clamp_ns=clamp_ns, extra=("v(xfilter.nz)",)),
        stop_ns, STEP_PS)
    columns = read_columns(os.path.join(folder, name + ".txt"), name)
    if len(columns) != 8:
        raise BenchError(f"run {name}: {len(columns)} columns, 8 expected")
    try:
        errors = measure.edge_errors(*edges_of(columns, name, vdd))
        offset, charge = fixed_charge_error(columns[0], columns[5], columns[7], errors, 1,
                                            (LOOP_ZERO_CAP * cscale, LOOP_POLE_CAP * cscale), pump_current(code))
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    return delay, first_edge, offset, charge


def settling_run(folder, context, code, vctrl, curve, fixed):
    """Settling run of the two-run form, started in lock at the pump's fixed-charge error."""
    header, netlist, kit, vdd, bias = context
    delay, first_edge, offset, charge = fixed
    pump_on_ns = first_edge * 1e9 - PUMP_LEAD_NS
    clamp_ns = pump_on_ns - CLAMP_LEAD_NS

    # settling run, its reference placed at that error
    stop_ns = (first_edge + CYCLES_BEFORE_STEP * PERIOD_S) * 1e9 + SETTLE_NS
    reference, step_time = reference_source(first_edge - delay - offset, stop_ns * 1e-9, vdd)
    name, step_ps = run_settle_deck(folder, "settle", lambda name, step: settle_deck(
        header, netlist, kit, vdd, bias, code, vctrl, curve, stop_ns, os.path.join(folder, name + ".txt"),
        pump_on_ns=pump_on_ns, reference=reference, step_ps=step, clamp_ns=clamp_ns), stop_ns, STEP_PS)
    print(f"loop_phase: lock_err_ps from run {name} at a {step_ps:g} ps largest step", file=sys.stderr)
    columns = read_columns(os.path.join(folder, name + ".txt"), name)
    reference_edges, feedback_edges = edges_of(columns, name, vdd)
    try:
        errors = measure.edge_errors(reference_edges, feedback_edges)
        lock_error = measure.lock_error(reference_edges, feedback_edges, 16)
        settled = measure.settled_error(reference_edges, feedback_edges, 16)
        pre_step = measure.pre_step_error(errors, step_time, settled)
        departure = measure.departure_from(columns[0], columns[5], vctrl, 1e-9, step_time)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    write_transient(os.path.join(folder, "settle_transient.csv"), errors, step_time)
    return {
        "name": name,
        "lock_error": lock_error,
        "settled": settled,
        "pre_step": pre_step,
        "departure": departure,
        "peak": max(abs(error) for edge, error in errors if edge > step_time),
        "offset": offset,
        "charge": charge,
        "delay": delay,
        "stop_ns": stop_ns,
        "step_ps": step_ps,
    }


def pulse_train(rises, vdd):
    """PWL reference with 50% duty and 15 ps edges rising at the given times."""
    points = [(0.0, 0.0)]
    edge = EDGE_PS * 1e-12
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + PERIOD_S / 2, vdd), (rise + PERIOD_S / 2 + edge, 0.0)]
    pairs = [f"{t * 1e9:.6f}n {v:.4f}" for t, v in points]
    body = "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
    return f"vreference source 0 pwl({body})"


def write_transient(path, errors, step_time):
    """Edge errors against the time from the step, as a table for the lock transient plot."""
    with open(path, "w") as table:
        table.write("time_ns,error_ps\n")
        for edge, error in errors:
            table.write(f"{(edge - step_time) * 1e9:.3f},{error * 1e12:.2f}\n")


def open_loop(folder, name, context, band, code, vctrl, vtail, stop_ns, settings):
    """Open-loop run of the whole deck with vctrl clamped; returns its divider edges over its last
    OPEN_WINDOW_NS and its mean vtail there."""
    header, netlist, kit, vdd, bias = context
    waveform = os.path.join(folder, name + ".txt")
    run(folder, name, loop_deck(header, netlist, kit, vdd, bias, band, code, vctrl, vtail, stop_ns, waveform,
                                **settings),
        timeout=LOOP_SECONDS_PER_NS * stop_ns)
    columns = read_columns(waveform, name)
    feedback = [edge for edge in edges_of(columns, name, vdd)[1] if edge > (stop_ns - OPEN_WINDOW_NS) * 1e-9]
    if len(feedback) < 3:
        raise BenchError(f"run {name}: {len(feedback)} feedback edges in its last {OPEN_WINDOW_NS} ns, 3 are needed")
    periods = [end - begin for begin, end in zip(feedback, feedback[1:])]
    print(f"run {name}: vctrl {vctrl:.5f} V, divided periods over its last {OPEN_WINDOW_NS} ns "
          f"{', '.join(f'{period * 1e12:.2f}' for period in periods)} ps", file=sys.stderr)
    try:
        level = measure.mean_value(columns[0], columns[7], (stop_ns - OPEN_WINDOW_NS) * 1e-9, columns[0][-1])
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    return {"feedback": feedback, "period": (feedback[-1] - feedback[-3]) / 2, "vtail": level}


def trimmed_vctrl(name, vctrl, period, kvco):
    """vctrl moved by the divided period's frequency error at the local gain, within the control window."""
    trimmed = vctrl + (TARGET_HZ - RATIO / period) / kvco
    if not 0.25 <= trimmed <= 0.45:
        raise BenchError(f"run {name}: the target needs vctrl = {trimmed:.3f} V in the whole deck, outside the "
                         "window")
    return trimmed


def whole_runs(folder, context, band, code, vctrl, kvco, vtail, start_seeds, placement, cycles_after,
               amplitude_loop, name):
    """The whole deck trimmed open loop, then closed from a start in lock, with the step after three cycles.

    placement() gives the reference input's delay and the target error, and is called once the align run
    has ended, so that the open-loop runs go on beside the settling deck's runs that find them. The
    reference is placed so that its input crosses the target error ahead of the align run's divider edges.
    """
    header, netlist, kit, vdd, bias = context
    start = {"seeds": start_seeds, "vtail_clamp": not amplitude_loop,
             "hold_ns": VTAIL_RELEASE_NS if amplitude_loop else START_HOLD_NS}
    open_ns, close_ns = (OPEN_NS, CLOSE_NS) if amplitude_loop else (CLAMPED_OPEN_NS, CLAMPED_CLOSE_NS)
    if amplitude_loop:
        first = open_loop(folder, name + "_open", context, band, code, vctrl, vtail, SETTLED_OPEN_NS,
                          dict(start, started=False, hold_ns=HOLD_NS))
        vtail = first["vtail"]
    else:
        first = open_loop(folder, name + "_open", context, band, code, vctrl, vtail, open_ns, start)
    trimmed = trimmed_vctrl(name + "_open", vctrl, first["period"], kvco)

    def closed(run_name, step_ps):
        """The align run and the closed deck that it starts, both at step_ps."""
        # the align run is the closed-loop deck's start, so its edges are that deck's edges up to the pump's
        # enable
        align = open_loop(folder, run_name + "_align", context, band, code, trimmed, vtail, open_ns,
                          dict(start, step_ps=step_ps))
        try:
            first_edge = next(edge for edge in align["feedback"] if edge > close_ns * 1e-9)
        except StopIteration:
            raise BenchError(f"run {run_name}_align: no feedback edge after {close_ns} ns") from None
        pump_on_ns = first_edge * 1e9 - PUMP_LEAD_NS
        stop_ns = (first_edge + cycles_after * PERIOD_S) * 1e9
        delay, target_error = placement()
        reference, step_time = reference_source(first_edge - delay - target_error, stop_ns * 1e-9, vdd)
        run(folder, run_name, loop_deck(header, netlist, kit, vdd, bias, band, code, trimmed, vtail, stop_ns,
                                        os.path.join(folder, run_name + ".txt"), pump_on_ns=pump_on_ns,
                                        reference=reference, step_ps=step_ps, extra=("v(ph0)",),
                                        clamp_ns=pump_on_ns - CLAMP_LEAD_NS, **start),
            timeout=LOOP_SECONDS_PER_NS * stop_ns * STEP_PS / step_ps)
        return align, stop_ns, step_time, run_name, step_ps

    # A Newton iterate can turn NaN at a pfd event and stop the closed deck at its largest step. The align
    # run and the closed deck are then retaken together at a smaller step, so that the closed deck's edges
    # before the pump's enable stay those of its own align run; a closed deck retaken alone at half the
    # step started 48 ps off its settled error at ff.
    try:
        align, stop_ns, step_time, run_name, step_ps = closed(name, STEP_PS)
    except BenchError as error:
        if not stopped_on_step(folder, name):
            raise
        print(f"loop_phase: {error}; retaken with its align run at {STEP_PS * RETAKE_SHARE:g} ps", file=sys.stderr)
        align, stop_ns, step_time, run_name, step_ps = closed(name + "_retake", STEP_PS * RETAKE_SHARE)
    waveform = os.path.join(folder, run_name + ".txt")
    columns = read_columns(waveform, name)
    if len(columns) != 12:
        raise BenchError(f"run {name}: {len(columns)} columns in {waveform}, 12 expected")
    reference_edges, feedback_edges = edges_of(columns, name, vdd)
    try:
        errors = measure.edge_errors(reference_edges, feedback_edges)
        pre_step = measure.pre_step_error(errors, step_time, placement()[1])
        departure = measure.departure_from(columns[0], columns[5], trimmed, 1e-9, step_time)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    return {"columns": columns, "reference_edges": reference_edges, "feedback_edges": feedback_edges,
            "errors": errors, "step_time": step_time, "pre_step": pre_step, "departure": departure,
            "vctrl": trimmed, "stop_ns": stop_ns, "preset_hz": RATIO / first["period"],
            "align_hz": RATIO / align["period"], "vtail": vtail, "step_ps": step_ps}


def supply_power(columns, start, stop, vdd):
    """Supply power over whole reference cycles from the saved supply current."""
    try:
        return -measure.mean_value(columns[0], columns[9], start, stop) * vdd
    except ValueError as error:
        raise BenchError(f"supply current: {error}")


def ten_cycle_run(folder, context, band, code, vctrl, kvco, vtail, start_seeds, fixed, cscale):
    """Count, correction and power from ten reference cycles of the whole transistor deck, started in lock.

    fixed is the future of the fixed charge's runs, whose reference delay and error place the reference."""
    vdd = context[3]
    ten = whole_runs(folder, context, band, code, vctrl, kvco, vtail, start_seeds,
                     lambda: (fixed.result()[0], fixed.result()[2]), TEN_CYCLES + 0.25, False, "ten_cycle")
    columns, reference_edges, feedback_edges = ten["columns"], ten["reference_edges"], ten["feedback_edges"]

    # a later reference leaves the feedback early, so the pump must slow the ring
    demanded = -1 if PHASE_STEP_S * kvco > 0 else 1
    try:
        ring_edges = measure.crossings(columns[0], columns[11], vdd / 2, "rise")
        counted = [edge for edge in feedback_edges if edge > reference_edges[0] - PERIOD_S / 2]
        counts = measure.cycle_counts(ring_edges, counted)
        after = len(reference_edges) - 1 - CYCLES_BEFORE_STEP
        least = (LEAST_CORRECTION_SHARE * pump_current(code) * PHASE_STEP_S * after
                 / ((LOOP_ZERO_CAP + LOOP_POLE_CAP) * cscale))
        move, sign = measure.step_correction(columns[0], columns[5], reference_edges, CYCLES_BEFORE_STEP, demanded,
                                             least)
        step_error = next(error for edge, error in ten["errors"] if edge > ten["step_time"])
    except (ValueError, StopIteration) as error:
        raise BenchError(f"run ten_cycle: {error or 'no reference edge after the step'}")
    ten.update(counts=counts, move=move, least=least, sign=sign, step_error=step_error,
               power=supply_power(columns, reference_edges[0], reference_edges[-1], vdd))
    return ten


def start_failures(name, departure, pre_step):
    """Named failures of a run whose start is off."""
    failures = []
    if abs(departure) > PRESET_DEV_MV * 1e-3:
        failures.append(f"run {name}: vctrl left its preset by {departure * 1e3:+.2f} mV before the step, over "
                        f"{PRESET_DEV_MV} mV")
    if abs(pre_step) > PRE_STEP_PS * 1e-12:
        failures.append(f"run {name}: an edge before the step lay {pre_step * 1e12:+.2f} ps from the settled "
                        f"error, over {PRE_STEP_PS} ps")
    return failures


def two_run(folder, context, band, code, vctrl, kvco, vtail, start_seeds, curve, cscale, started, entries):
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"loop_phase: two-run form at {corner}: lock_err_ps from the settling run (behavioural oscillator and "
          "divider fitted here, transistor bias, pfd, pump and filter); count, correction and power_mw from run "
          "ten_cycle (whole transistor deck)", file=sys.stderr)
    report("two_run", 1)
    report("preset_band", band)
    report("preset_vtail_v", vtail)
    report("preset_vctrl_v", vctrl)
    report("preset_kvco_ghz_per_v", kvco / 1e9)
    report("pump_code", code)
    report("pump_ua", pump_current(code) * 1e6)

    # The settling run and the whole deck's ten cycles share only the fixed charge's figures, so they run
    # side by side, and the ten cycles start at the fixed charge's error rather than the settled one. The
    # ten cycles' open-loop runs need neither, so they start beside the fixed charge's runs.
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        fixed = pool.submit(fixed_charge, folder, context, code, vctrl, curve, cscale)
        jobs = {"ten": pool.submit(ten_cycle_run, folder, context, band, code, vctrl, kvco, vtail, start_seeds,
                                   fixed, cscale),
                "settle": pool.submit(lambda: settling_run(folder, context, code, vctrl, curve, fixed.result()))}
        results = collect(jobs)
    settle, ten = results["settle"], results["ten"]

    report("lock_err_ps", settle["lock_error"] * 1e12)
    report("settle_settled_err_ps", settle["settled"] * 1e12)
    report("settle_preset_dev_mv", settle["departure"] * 1e3)
    report("settle_pre_step_err_ps", settle["pre_step"] * 1e12)
    report("settle_charge_fc", settle["charge"] * 1e15)
    report("settle_start_err_ps", settle["offset"] * 1e12)
    report("reference_delay_ps", settle["delay"] * 1e12)
    report("settle_step_ps", settle["step_ps"])
    report("settle_step_peak_ps", settle["peak"] * 1e12)
    report("settle_sim_ns", settle["stop_ns"])
    report("settle_cpu_s", runs_cpu("settle"))
    write_transient(os.path.join(folder, "ten_transient.csv"), ten["errors"], ten["step_time"])
    print(f"run ten_cycle: ring cycles per feedback cycle {ten['counts']}", file=sys.stderr)
    counts = ten["counts"]
    report("power_mw", ten["power"] * 1e3)
    report("ten_trim_mhz", (TARGET_HZ - ten["preset_hz"]) / 1e6)
    report("ten_align_err_mhz", (ten["align_hz"] - TARGET_HZ) / 1e6)
    report("ten_vctrl_v", ten["vctrl"])
    report("ten_preset_dev_mv", ten["departure"] * 1e3)
    report("ten_pre_step_err_ps", ten["pre_step"] * 1e12)
    report("ten_ratio", sum(counts) / len(counts))
    report("ten_count_min", min(counts))
    report("ten_count_max", max(counts))
    report("ten_step_err_ps", ten["step_error"] * 1e12)
    report("correction_mv", ten["move"] * 1e3)
    report("correction_sign", ten["sign"])
    report("ten_sim_ns", ten["stop_ns"])
    report("ten_step_ps", ten["step_ps"])
    report("ten_cpu_s", runs_cpu("ten_cycle"))

    # the model on the same step, with the parameters that placed the preset
    failures = model_step.compare(folder, entries, band, code, vctrl, settle, {
        "ratio": RATIO, "phase_step": PHASE_STEP_S, "before": CYCLES_BEFORE_STEP, "length": SETTLE_NS * 1e-9,
        "period": PERIOD_S})
    report("cpu_s", time.process_time() - started + children_cpu())

    # a run that did not start in lock shows nothing about the step
    failures += start_failures(settle["name"], settle["departure"], settle["pre_step"])
    failures += start_failures("ten_cycle", ten["departure"], ten["pre_step"])
    if min(counts) != RATIO or max(counts) != RATIO:
        failures.append(f"run ten_cycle: the ring ran {counts} cycles per feedback cycle, not {RATIO}")
    if ten["sign"] == 0:
        failures.append(f"run ten_cycle: vctrl moved {ten['move'] * 1e3:.3f} mV after the step, under the "
                        f"{ten['least'] * 1e3:.3f} mV that a correction gives")
    if ten["sign"] < 0:
        failures.append(f"run ten_cycle: vctrl moved {ten['move'] * 1e3:+.3f} mV after the step, against the "
                        "correction it needs")
    if failures:
        raise BenchError("; ".join(failures))


def whole(folder, context, band, code, vctrl, kvco, vtail, start_seeds, curve, cscale, started):
    """The whole transistor loop from a start in lock through SETTLE_NS after the step."""
    report("preset_band", band)
    report("preset_kvco_ghz_per_v", kvco / 1e9)
    report("pump_code", code)
    report("pump_ua", pump_current(code) * 1e6)
    vdd = context[3]

    # the reference input's delay and the start's edge error, from the settling deck
    delay, _, offset, charge = fixed_charge(folder, context, code, vctrl, curve, cscale)
    report("settle_charge_fc", charge * 1e15)
    report("start_err_ps", offset * 1e12)

    loop = whole_runs(folder, context, band, code, vctrl, kvco, vtail, start_seeds, lambda: (delay, offset),
                      CYCLES_BEFORE_STEP + SETTLE_NS * 1e-9 / PERIOD_S, True, "loop")
    reference_edges, feedback_edges = loop["reference_edges"], loop["feedback_edges"]
    try:
        lock_error = measure.lock_error(reference_edges, feedback_edges, 16)
        settled = measure.settled_error(reference_edges, feedback_edges, 16)
        pre_step = measure.pre_step_error(loop["errors"], loop["step_time"], settled)
    except ValueError as error:
        raise BenchError(f"run loop: {error}")
    write_transient(os.path.join(folder, "lock_transient.csv"), loop["errors"], loop["step_time"])

    report("lock_err_ps", lock_error * 1e12)
    report("power_mw", supply_power(loop["columns"], reference_edges[-17], reference_edges[-1], vdd) * 1e3)
    report("preset_vctrl_v", loop["vctrl"])
    report("trim_mhz", (TARGET_HZ - loop["preset_hz"]) / 1e6)
    report("align_err_mhz", (loop["align_hz"] - TARGET_HZ) / 1e6)
    report("preset_vtail_v", loop["vtail"])
    report("reference_delay_ps", delay * 1e12)
    report("step_peak_ps", max(abs(error) for edge, error in loop["errors"] if edge > loop["step_time"]) * 1e12)
    report("settled_err_ps", settled * 1e12)
    report("pre_step_err_ps", pre_step * 1e12)
    report("preset_dev_mv", loop["departure"] * 1e3)
    report("sim_ns", loop["stop_ns"])
    report("cpu_s", time.process_time() - started + children_cpu())
    failures = start_failures("loop", loop["departure"], pre_step) if START_REFUSED else []
    if failures:
        raise BenchError("; ".join(failures))


def main(mode):
    started = time.process_time()
    header, netlist, folder = environment()
    vdd = corner_value("vdd")
    cscale = corner_value("cscale")
    codes = pump_table()
    kit = kit_cells(folder, KIT_CELLS)
    bias = oscillator.bias_point(folder, header, netlist, vdd, step_ps=STEP_PS)
    context = (header, netlist, kit, vdd, bias)

    (band, vctrl, kvco, vtail, curve, start_seeds), entries = preset(folder, context)
    report("preset_lift_v", start_seeds["xdut.xvco.lift"])
    report("preset_cpu_s", time.process_time() - started + children_cpu())
    code = table_code(codes, RATIO, band)
    if mode == "whole":
        whole(folder, context, band, code, vctrl, kvco, vtail, start_seeds, curve, cscale, started)
    else:
        two_run(folder, context, band, code, vctrl, kvco, vtail, start_seeds, curve, cscale, started, entries)


if __name__ == "__main__":
    if len(sys.argv) > 2 or sys.argv[1:] not in ([], ["whole"]):
        sys.exit(f"loop_phase bench: usage: loop_phase.py [whole], not {' '.join(sys.argv[1:])}")
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "two_run")
    except BenchError as error:
        sys.exit(f"loop_phase bench: {error}")
