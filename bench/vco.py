"""vco bench: the tuning of every band with the amplitude loop running, and with the argument dynamics the
amplitude loop's starts, chatter, tail pull, correction, wake and pump figures, all through bench/vco.sp
and bench/vco_held.sp."""
import bisect
import concurrent.futures
import os
import re
import sys
import time

import amp_pump
import measure
import oscillator
from ngspice_run import (ROOT, BenchError, collect, corner_value, environment, kit_cells, need,
                         read_columns, report, run_deck)
from oscillator import WORKERS, staircase
from phases import read_state

DECK = os.path.join(ROOT, "bench", "vco.sp")
HELD_DECK = os.path.join(ROOT, "bench", "vco_held.sp")
PARENT = os.path.join(ROOT, "spice", "vco.sp")
POINTS = (0.25, 0.35, 0.45)
VMID = 0.35
TARGET = oscillator.TARGET_AMPLITUDE
SILENT_V = 0.020
BANDS = 16

# step control
# Every run's largest step is a share of the period it is expected to run at, so halving the share halves
# every step. The cap follows the share because at 7 ps and above a Newton iterate turned NaN in band 0.
POINTS_PER_CYCLE = float(os.environ.get("VCO_POINTS_PER_CYCLE", 50))
STEP_CAP_PS = 5.0 * 50 / POINTS_PER_CYCLE
PROBE_GHZ = 10.0

# held parent
# With vtail held by a source the comparator and the amplitude pump are idle, so the held deck's copy of
# the vco leaves them out, and the two decision nets with them, which would otherwise float.
HELD_NAME = "vco_held"
HELD_DROPPED = ("Xcomparator", "Xpump", "Cw_dectop", "Cw_decbottom")
WATCH_DROPPED = ("Xpump",)
HELD_ABSENT = ("xvco.xpump.", "xvco.xcomparator.", "xvco.dectop", "xvco.decbottom")

# nodes that a deck drives or sets itself, never taken from a saved state
DRIVEN = {"vdd", "bias_en", "en", "arm", "hold", "holdrelease", "vctrl", "vtail", "vbn", "vbp",
          "b0", "b1", "b2", "b3", "a0", "a1", "a2"}
BAND_NODES = ("xvco.xbands.", "xvco.d0", "xvco.d1", "xvco.d2", "xvco.d3")

# vtail preset, band 0 at vmid
# The held run at the level found starts from the watched staircase's last state, because from an
# operating point it took gmin stepping and 103 s at tt, and it lasts 12 ns, since the lift gates
# follow a step of vtail for about 10 ns. The start from there holds vtail for 4 ns first, because the
# held run's state has no comparator, and a start released at once at ss set its latch on the
# comparator's first reading and came down at the landing slew.
PRESET_BAND = 0
PRESET_STEP_V = 0.040
PRESET_FLOOR_V = 0.30
PRESET_FIRST_NS = 8.0
PRESET_LEVEL_NS = 5.0
PRESET_SETTLE_NS = 12.0
DECISION_NS = 1.0
PRESET_HOLD_NS = 4.0
PRESET_SLEW_V_PER_NS = 1.0e-3
PRESET_CHECK_NS = 4.0
PRESET_SPAN_NS = 8.0
PRESET_LIMIT_NS = 160.0

# band points (ns)
# Each point is a run of its own from the preset's state, because after a step of vctrl the varactor
# gates relax with a time constant of about 7 ns, and a staircase read 2 to 4 ns after the step was
# about 1% slow at 0.35 V in band 15 at tt. From the state the frequency moved by less than 0.03%
# after the first ns (study runs in /work/runs/s29/vco/exp, schematic).
POINT_HOLD_NS = 0.5
POINT_SETTLE_NS = 1.0
MEASURE_NS = 2.0
DRIFT_V = 0.0025
DRIFT_V_PER_NS = 0.25e-3

# vtail held at the start of a start run (ns)
HOLD_NS = 2.0

# start from a rail, band 0 only
START_BAND = 0
# From vtail at 0 at ss the start slew needs about 270 ns to reach the loop's level, and the start was
# quiet for 20 ns only at about 400 ns (clean-clone CI run of commit 500ae35), so it may run to 480 ns.
START_LIMIT_NS = 480
START_CHECK_NS = 10
# Near the band's edge the loop corrects in bursts up to about 10 ns apart at ss, so a start is settled
# only after 20 ns without one; with 10 ns the ss chatter window opened 5 ns before the last 0.39 mV step.
START_SPAN_NS = 20
START_WINDOW_NS = 2
TOLERANCE = 0.08
# A start has settled only once vtail drifts less than a tenth of the slowest hold slew (0.22 mV/ns at
# ss), because the loop holds inside its band and a loop still slewing at the hold slew passed the
# chatter read's 0.25 mV/ns and gave the band runs at ss a preset taken while vtail still slewed down.
START_DRIFT_V_PER_NS = 0.02e-3

# The end bands are first run briefly at vdd for the steps of the later runs. Started from the preset's
# state with vtail at vdd, the amplitude of band 15 fell from 316 to 276 mV over 10 ns at tt while the
# lift gates followed, and at ss it still fell by 0.5 mV in the 12th ns, so the headroom is read 14 to
# 16 ns after the start.
VDD_PROBE_NS = 2.0
VDD_PROBE_WINDOW_NS = 1.0
HEADROOM_NS = 16.0
PROBE_NS = POINT_SETTLE_NS + MEASURE_NS
PULL_V = 0.010
# the pulls keep the 16 ns that cm_feedback took to settle the lift gates from an operating point
PULL_NS = 16.0

# start hand-over: vtail counts as settled within this of its level at the end of the start
HANDOVER_TOLERANCE_V = 0.25e-3

# correction and standby cases after the chatter window (ns)
# The landing can leave vtail anywhere inside the band, which is about 3.3 mV of vtail wide at tt. At ss
# the ring nears its largest amplitude near its settled level (about 0.17 mV of amplitude a mV of vtail),
# so the band's top edge lay more than 30 mV above the landing and a drift up met no correction (signoff
# sim, run /work/runs/s25/vco/ss_up, schematic). The drift therefore runs down, towards the edge that
# every corner reaches, at twice the trickle, until the pump first trickles up, for at most 8 mV, and
# overshoots the edge by about 0.25 mV in a loop delay, which the trickle returns within the guard. A
# fast drift at six times the trickle overshot by about 1 mV at tt and its return, still running after
# the guard, read as a 0.31 mV correction (clean-clone CI run of commit 1fd075b). The corrections are read
# under the slow drift alone, a tenth of the trickle, which lengthens a correction by about a tenth, after
# the first one has ended.
DRIFT_SIGN = -1
FAST_DRIFT_NS = 80.0
SLOW_DRIFT_NS = 60.0
FAST_DRIFT_V_PER_NS = 0.1e-3
SLOW_DRIFT_V_PER_NS = 0.005e-3
CORRECTION_GUARD_NS = 10.0
CORRECTION_SPAN_NS = 10.0
CORRECTION_FLOOR_V = 0.01e-3
SETTLED_WINDOW_NS = 4.0
QUIET_NS = SETTLED_WINDOW_NS
SLEEP_NS = 100.0
WAKE_READ_NS = 50.0
WAKE_NS = WAKE_READ_NS + SETTLED_WINDOW_NS / 2 + 1.0
KICK_A = 10e-6
KICK_NS = 0.05

# chatter
CHATTER_WINDOW_NS = 200.0
DRIFT_V_PER_S = DRIFT_V_PER_NS * 1e9
TIMEOUT_S = 3600

# operating point methods, tried in turn on the runs whose operating point fails
# Each converged where another had failed on the same deck, and a run prints which it took.
# The fourth converged alone on the held band-0 probe at ss with the loop's settled vtail as preset.
# The fifth adds a first guess for each phase buffer's amplifier nodes to the shunt, because with the
# 160-fin buffers the held pull at tt lost its operating point at the other four and converged with it.
OPERATING_POINTS = ("", ".option noopiter gminsteps=50", ".option rshunt=1e10", ".option gminsteps=100 itl1=300",
                    ".option rshunt=1e10")
BUFFER_GUESS_METHOD = 4
BUFFER_GUESS = {"amp": 0.53, "diode": 0.53, "mid": 0.53, "tail": 0.24}
LOST_OPERATING_POINT = "operating point could not be simulated"

# a transient that stops at an edge is run again with the methods not yet tried, and then with the
# first method that stopped at four fifths of its step, then at a fifth
# The start from vdd at ff stopped 3 ns in at every method and order tried, and ran through at 1 ps.
# At ff the 5 ps runs from an operating point found through the shunt stop within 60 ps and run
# through at 4 ps, which costs a fifth of the 1 ps retry. The band points from a saved state at ff
# lost their operating point or stopped with every method and ran through with the shunt at 4 ps.
STOPPED = "timestep too small"
FINE_SHARES = (0.8, 0.2)


class Context:
    def __init__(self, folder, header, netlist, kit, vdd, bias, cscale):
        self.folder = folder
        self.cscale = cscale
        self.first_method = 0
        self.first_refined = 0
        self.header = header
        self.netlist = netlist
        self.kit = kit
        self.vdd = vdd
        self.bias = bias
        self.held = os.path.join(folder, HELD_NAME + ".sp")
        self.watch = os.path.join(folder, "vco_watch.sp")


def held_parent(text, comparator=False):
    """The vco parent's text without the amplitude pump and, unless comparator is set, without the
    comparator and its decision nets, as subcircuit vco_held."""
    dropped = WATCH_DROPPED if comparator else HELD_DROPPED
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(dropped)]
    if len(lines) - len(kept) != len(dropped):
        raise BenchError(f"{PARENT}: {len(lines) - len(kept)} lines start with {', '.join(dropped)}, "
                         f"{len(dropped)} are expected")
    opening = [index for index, line in enumerate(kept) if line.startswith(".subckt vco ")]
    closing = [index for index, line in enumerate(kept) if line.strip() == ".ends vco"]
    if len(opening) != 1 or len(closing) != 1:
        raise BenchError(f"{PARENT}: no single .subckt vco with its .ends")
    kept[opening[0]] = kept[opening[0]].replace(".subckt vco ", f".subckt {HELD_NAME} ", 1)
    kept[closing[0]] = f".ends {HELD_NAME}"
    return "\n".join(kept) + "\n"


def state_words(state, held=False):
    """v(node)=value words of a saved state for a run's initial conditions.

    The nodes that a deck drives, the band code's nets (a run may be in another band) and, for the held
    deck, the nodes of the blocks that it leaves out are not taken.
    """
    words = []
    for node, value in sorted(state.items()):
        if node in DRIVEN or node.startswith(BAND_NODES) or (held and node.startswith(HELD_ABSENT)):
            continue
        words.append(f"v({node})={value:.6g}")
    return words


def settings(context, name, band, vtail, stop_ns, step_ps, levels=(VMID,), release_ns=HOLD_NS, first_ns=None,
             level_ns=None, record_ns=0.0, settle_every_ns=0.0, settle_span_ns=0.0, hold_after_ns=0.0, method=0,
             uic=False, cases=None, state=None, handover=True, keep=False, quiet_from_ns=0.0):
    """Text of run.sp for one run of bench/vco.sp, and each vctrl level's (begin, end) in ns.

    A uic run starts with every node not given at 0 V, as after power-up, and sets vbn, vbp and both
    sides of the pump's latches. A run with a state starts from an operating point with every node of
    that state held but the pump's, whose latches start as near lock, or for a start armed with its
    blanking over. Any other run starts from an operating point with the ring's slow nodes preset,
    which finds the lift gates with the ring still. A start without handover ends once settled, before
    the landing timer has run out. A run that keeps its state saves every node and writes the last
    point to state.raw.
    """
    source, windows = staircase(levels, first_ns or stop_ns, level_ns or stop_ns)
    started = settle_every_ns == 0
    words = oscillator.ring_initial(context.vdd, "xvco", started=started, uic=uic)
    if uic:
        words += [f"v(vbn)={context.bias[0]:.5f}", f"v(vbp)={context.bias[1]:.5f}"]
    elif state is not None:
        latches = {"ramp": context.vdd, "entered": context.vdd * started, "land": context.vdd * started}
        words = [word for word in state_words(state) if not word.startswith("v(xvco.xpump.")]
        words += [f"v(xvco.xpump.{node})={level:.4f}" for node, level in latches.items()]
    else:
        words = [word for word in words if not word.startswith("v(xvco.lift)=")]
    initial = "\n".join(oscillator.ic_lines(words))
    cases = cases or Cases()
    saved = "" if keep else (".save v(o0) v(o3) v(vtail) v(xvco.xpump.started) v(xvco.xpump.trickledown) "
                             "v(xvco.xpump.trickleup) i(vsupply)")
    text = f"""* {name}
.include {context.header}
.include {context.netlist}
.include {context.kit}
.include {PARENT}
.param band={band} vtail_start={vtail:.5f} release={release_ns}n
.param vbn_start={context.bias[0]:.5f} vbp_start={context.bias[1]:.5f}
.param settle_every={settle_every_ns}n settle_span={settle_span_ns}n target={TARGET} tolerance={TOLERANCE}
.param drift_limit={START_DRIFT_V_PER_NS * 1e9:.6g} settle_limit={stop_ns - hold_after_ns - cases.span_ns()}n
.param hold_after={hold_after_ns}n handover={int(handover)} quiet_from={quiet_from_ns}n
{cases.text()}
vcontrol vctrl 0 {source}
{initial}
{operating_point(method, context.vdd)}
{saved}
.tran 0.2p {stop_ns}n {record_ns}n {step_ps:.4g}p{" uic" if uic else ""}
.control
set wavefile=wave.txt
{"set state=state.raw" if keep else ""}
.endc
"""
    return text, windows


def held_settings(context, name, band, vctrl, vtails, stop_ns, step_ps, first_ns=None, level_ns=None, method=0,
                  state=None, keep=False, watch=False):
    """Text of run.sp for one run of bench/vco_held.sp, and each vtail level's (begin, end) in ns.

    vtail is driven through its levels in turn. A run with a state starts from an operating point with
    every node of that state held, else with the ring's slow nodes preset. A run that keeps its state
    saves every node and writes the last point to state.raw. A watched run keeps the comparator and ends
    at the first level after which both decisions no longer read above the band.
    """
    source, windows = staircase(vtails, first_ns or stop_ns, level_ns or stop_ns)
    if state is not None:
        words = state_words(state, held=True)
    else:
        words = [word for word in oscillator.ring_initial(context.vdd, "xvco", uic=False)
                 if not word.startswith(("v(xvco.lift)=", "v(xvco.xpump."))]
    lines = [
        f"* {name}",
        f".include {context.header}",
        f".include {context.netlist}",
        f".include {context.kit}",
        f".include {context.watch if watch else context.held}",
        f".param band={band} vbn_start={context.bias[0]:.5f} vbp_start={context.bias[1]:.5f}",
        f".param watch_levels={len(vtails) if watch else 0} watch_first={windows[0][1]:.3f}n "
        f"watch_level={(level_ns or stop_ns):.3f}n decision={DECISION_NS}n",
        f"vcontrol vctrl 0 {vctrl}",
        f"vheld vtail 0 {source}",
        *oscillator.ic_lines(words),
        operating_point(method, context.vdd),
    ]
    if not keep:
        lines.append(".save v(o0) v(o3) v(vtail) i(vsupply)" + (" v(xvco.dectop) v(xvco.decbottom)" if watch else ""))
    lines += [f".tran 0.2p {stop_ns}n 0 {step_ps:.4g}p", ".control", "set wavefile=wave.txt"]
    if keep:
        lines.append("set state=state.raw")
    lines += [".endc", ""]
    return "\n".join(lines), windows


class Cases:
    """The correction and standby cases that follow a settled start, as the deck's parameters.

    Currents are into vtail in amperes and spans in ns; no cases run when enabled is False.
    """

    def __init__(self, enabled=False, drift_fast=0.0, drift_slow=0.0, droop=0.0):
        self.enabled = enabled
        self.drift_fast = drift_fast
        self.drift_slow = drift_slow
        self.droop = droop
        self.spans = (FAST_DRIFT_NS, SLOW_DRIFT_NS, QUIET_NS, SLEEP_NS, WAKE_NS) if enabled else (0.0,) * 5

    def span_ns(self):
        return sum(self.spans)

    def text(self):
        fast, slow, quiet, sleep, wake = self.spans
        return (f".param cases={int(self.enabled)} drift_fast={self.drift_fast:.6g} drift_slow={self.drift_slow:.6g} "
                f"droop_current={self.droop:.6g}\n"
                f".param fast_span={fast}n slow_span={slow}n quiet_span={quiet}n sleep_span={sleep}n wake_span={wake}n\n"
                f".param kick_current={KICK_A:g} kick_span={KICK_NS}n")


def step_for(frequency):
    """Largest step in ps for POINTS_PER_CYCLE points a cycle at frequency, within the cap."""
    return min(1e12 / (POINTS_PER_CYCLE * frequency), STEP_CAP_PS)


def period_line(first, last):
    """Frequency of every band from two measured (band, frequency) pairs, the period linear in the band code."""
    (band_a, frequency_a), (band_b, frequency_b) = first, last
    slope = (1 / frequency_b - 1 / frequency_a) / (band_b - band_a)
    return {band: 1 / (1 / frequency_a + slope * (band - band_a)) for band in range(BANDS)}


ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
COSTS = []
METHODS = []
REFINED = []


def operating_point(method, vdd):
    """Option lines of one operating point method, with the buffer guess where the method takes it."""
    lines = [OPERATING_POINTS[method]]
    if method == BUFFER_GUESS_METHOD:
        lines.append(".nodeset " + " ".join(f"v(xbuffer{k}.{node})={share * vdd:.4g}" for k in range(6)
                                            for node, share in BUFFER_GUESS.items()))
    return "\n".join(lines)


def method_order(first):
    """Operating point methods from first on, then the ones before it, since a run at ff lost its
    operating point with the two that the end bands needed and found it with another."""
    methods = list(range(len(OPERATING_POINTS)))
    return methods[first:] + methods[:first]


def simulate(context, name, deck, step_ps, write, count, early=False):
    """Runs one deck in its own folder through every operating point method and finer step it may need.

    write(method, step_ps) writes run.sp and returns the level windows. Returns (columns, windows,
    measured values); the wrdata file must hold count columns.
    """
    workdir = os.path.join(context.folder, name)
    os.makedirs(workdir, exist_ok=True)
    log_path = os.path.join(workdir, "vco.log")
    wave = os.path.join(workdir, "wave.txt")
    # the corner's first method, then the later ones, then the earlier ones
    order = method_order(context.first_method)
    method = order_first = order.pop(0)
    refined = refined_first = context.first_refined
    original = step_ps
    if refined:
        step_ps = original * FINE_SHARES[refined - 1]
    stopped_method = None
    while True:
        windows = write(method, step_ps)
        if os.path.exists(wave):
            os.remove(wave)
        try:
            # a start run's own pauses print "simulation interrupted"
            values = run_deck(workdir, name, deck, log_path, TIMEOUT_S,
                              allowed=("simulation interrupted",) if early else ())
            break
        except BenchError:
            with open(log_path) as log:
                failure = log.read()
            lost = LOST_OPERATING_POINT in failure
            stopped = not lost and STOPPED in failure.lower()
            if stopped and stopped_method is None:
                stopped_method = method
            tag = f"method{method}" + (f"_fine{refined}" if refined else "")
            if (lost or stopped) and order:
                os.replace(log_path, os.path.join(workdir, f"vco_{tag}.log"))
                method = order.pop(0)
            elif stopped_method is not None and refined < len(FINE_SHARES):
                os.replace(log_path, os.path.join(workdir, f"vco_{tag}.log"))
                method = stopped_method
                step_ps = original * FINE_SHARES[refined]
                refined += 1
            else:
                raise
    METHODS.append((name, method))

    # later runs start at the method and step that a run needed, because at ff the first ones fail again
    # and again
    if (method, refined) != (order_first, refined_first):
        context.first_method, context.first_refined = method, refined
    if refined:
        REFINED.append(name)
    need(values, "supply", name)
    columns = read_columns(wave, name)
    if len(columns) != count:
        raise BenchError(f"run {name}: {wave} holds {len(columns)} columns, {count} are expected")
    with open(log_path) as log:
        found = ANALYSIS.findall(log.read())
    COSTS.append((name, step_ps, columns[0][-1] * 1e9, len(columns[0]), float(found[-1]) if found else float("nan")))
    return columns, windows, values


def spice(context, name, band, vtail, stop_ns, step_ps, **options):
    """Runs one run of bench/vco.sp and returns (columns, vctrl level windows in ns, measured values); a run
    that keeps its state adds it to the values under the key state."""
    workdir = os.path.join(context.folder, name)

    def write(method, step):
        text, windows = settings(context, name, band, vtail, stop_ns, step, method=method, **options)
        with open(os.path.join(workdir, "run.sp"), "w") as out:
            out.write(text)
        return windows

    columns, windows, values = simulate(context, name, DECK, step_ps, write, 8,
                                        early=options.get("settle_every_ns", 0.0) > 0)
    if options.get("keep"):
        values["state"] = read_state(os.path.join(workdir, "state.raw"), name)
        os.remove(os.path.join(workdir, "state.raw"))
    return columns, windows, values


def held_spice(context, name, band, vctrl, vtails, stop_ns, step_ps, keep=False, **options):
    """Runs one run of bench/vco_held.sp and returns (columns, vtail level windows in ns, measured values); a
    run that keeps its state adds it to the values under the key state."""
    workdir = os.path.join(context.folder, name)

    def write(method, step):
        text, windows = held_settings(context, name, band, vctrl, vtails, stop_ns, step, method=method, keep=keep,
                                      **options)
        with open(os.path.join(workdir, "run.sp"), "w") as out:
            out.write(text)
        return windows

    watch = options.get("watch", False)
    columns, windows, values = simulate(context, name, HELD_DECK, step_ps, write, 6, early=watch)
    if not watch and columns[0][-1] < (stop_ns - 0.01) * 1e-9:
        raise BenchError(f"run {name}: the waveform ends at {columns[0][-1] * 1e9:.3f} ns, before {stop_ns} ns")
    if keep:
        values["state"] = read_state(os.path.join(workdir, "state.raw"), name)
        os.remove(os.path.join(workdir, "state.raw"))
    return columns, windows, values


def point(name, columns, begin_ns, end_ns):
    """Frequency (None when silent), amplitude, mean vtail and vtail's drift over one window."""
    times, plus, minus, vtail = columns[0], columns[1], columns[3], columns[5]
    begin, end = begin_ns * 1e-9, min(end_ns * 1e-9, times[-1])
    try:
        frequency, amplitude = measure.oscillation(times, plus, minus, begin, end, SILENT_V)
        level = measure.mean_value(times, vtail, begin, end)
        drift = measure.slope(times, vtail, begin, end) * (end - begin)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    return frequency, amplitude, level, drift


def start_level(name, levels, values):
    """The lowest of a watched staircase's vtail levels at which both decisions still read above the band."""
    if need(values, "above", name) > 0:
        raise BenchError(f"run {name}: the decisions read above the band down to vtail {levels[-1]:.4f} V")
    index = need(values, "level", name)
    if index != int(index) or not 0 <= index < len(levels):
        raise BenchError(f"run {name}: level {index:g} is not one of the {len(levels)} levels")
    if index == 0:
        raise BenchError(f"run {name}: the decisions do not read above the band at vtail {levels[0]:.4f} V")
    return levels[int(index) - 1]


def preset_run(context, frequency):
    """vtail where the amplitude loop settles in band 0 at vmid, coming down from above its band as after a
    start from vdd, with the run's saved state.

    A held run with the comparator watching steps vtail down from vdd, and the lowest level at which both
    decisions still read above the band is held again from that run's state until the lift gates have
    followed. From there the loop starts, armed with its blanking over, so that it slews down into the
    band and lands as the start from vdd ends.
    """
    vdd = context.vdd
    count = int((vdd - PRESET_FLOOR_V) / PRESET_STEP_V + 1e-9) + 1
    levels = [round(vdd - PRESET_STEP_V * index, 5) for index in range(count)]
    first = PRESET_FIRST_NS
    stop = first + PRESET_LEVEL_NS * (count - 1)
    watched = "preset_watch"
    _, _, values = held_spice(context, watched, PRESET_BAND, VMID, levels, stop, step_for(frequency), keep=True,
                              first_ns=first, level_ns=PRESET_LEVEL_NS, watch=True)
    vtail = start_level(watched, levels, values)
    _, _, values = held_spice(context, "preset_hold", PRESET_BAND, VMID, [vtail], PRESET_SETTLE_NS,
                              step_for(frequency), keep=True, state=values["state"])

    name = "preset"
    columns, _, values = spice(context, name, PRESET_BAND, vtail, PRESET_LIMIT_NS, step_for(frequency),
                               release_ns=PRESET_HOLD_NS, settle_every_ns=PRESET_CHECK_NS, settle_span_ns=PRESET_SPAN_NS,
                               state=values["state"], handover=False, keep=True, quiet_from_ns=PRESET_HOLD_NS)

    # every run of bench/vco.sp from the preset's state starts at the method that this one needed,
    # because at ff the first three failed on it and on every band point, about 6 s each time
    context.first_method = dict(METHODS)[name]
    if need(values, "settled", name) < 1:
        raise BenchError(f"run {name}: the amplitude loop has not settled within {PRESET_LIMIT_NS:g} ns")
    end = columns[0][-1] * 1e9
    _, amplitude, level, _ = point(name, columns, end - MEASURE_NS, end)
    try:
        slew = measure.slope(columns[0], columns[5], (PRESET_HOLD_NS + 0.5) * 1e-9, (PRESET_HOLD_NS + 2.5) * 1e-9)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    if not slew < -PRESET_SLEW_V_PER_NS * 1e9:
        raise BenchError(f"run {name}: vtail moved {slew * 1e-6:+.3f} mV/ns after its release, so the start did not "
                         "slew down from above the band")
    return level, values["state"], {"start_vtail": vtail, "amplitude": amplitude, "settled_ns": end}


def point_run(context, band, vctrl, vtail, frequency, state):
    """One point of a band with the amplitude loop running, from the preset's state, measured over its last
    MEASURE_NS."""
    name = f"band{band}_{vctrl:g}"
    stop = POINT_SETTLE_NS + MEASURE_NS
    columns, _, _ = spice(context, name, band, vtail, stop, step_for(frequency), levels=(vctrl,),
                          release_ns=POINT_HOLD_NS, state=state)
    return point(name, columns, stop - MEASURE_NS, stop)


def band_points(context, pool, bands, vtail, expected, state):
    """Every point of the given bands, each band's step from its expected frequency at the window's top."""
    jobs = {(band, vctrl): pool.submit(point_run, context, band, vctrl, vtail, expected[band], state)
            for band in bands for vctrl in POINTS}
    results = collect(jobs)
    return {band: [results[band, vctrl] for vctrl in POINTS] for band in bands}


def unsettled(results, limit=DRIFT_V):
    """Points whose vtail drifts more than limit over the measuring window."""
    return sum(abs(result[3]) > limit for result in results)


def start_run(context, band, vtail, label, frequency, chatter=False, uic=False, cases=None):
    """Start from a preset vtail with the loop running, ended once the amplitude has settled.

    With uic the run starts as after power-up rather than from an operating point.

    With chatter the run goes on for CHATTER_WINDOW_NS once settled and its vtail ripple is read there,
    so the start serves as the chatter run's settling time. With cases the correction and standby cases
    follow the chatter window in the same run.
    """
    name = f"start_band{band}_{label}"
    after = CHATTER_WINDOW_NS if chatter else 0.0
    cases = cases or Cases()
    columns, _, values = spice(context, name, band, vtail, START_LIMIT_NS + after + cases.span_ns(),
                               step_for(frequency), settle_every_ns=START_CHECK_NS, settle_span_ns=START_SPAN_NS,
                               hold_after_ns=after, uic=uic, cases=cases)
    everything = columns
    end = columns[0][-1]
    if cases.enabled and "cases_begin" in values:
        end = values["cases_begin"]
        count = bisect.bisect_right(columns[0], end)
        columns = [column[:count] for column in columns]
    times, plus, minus = columns[0], columns[1], columns[3]
    try:
        settled = measure.amplitude_settle_time(times, plus, minus, TARGET, TOLERANCE, START_WINDOW_NS * 1e-9)
    except ValueError:
        settled = None
    frequency, amplitude, final, _ = point(name, columns, end * 1e9 - 10, end * 1e9 + 1)
    result = {"settled": settled, "end": end, "amplitude": amplitude, "vtail": final, "frequency": frequency}
    result["handover"] = start_handover(name, columns, final, context.vdd, settled)
    if chatter:
        begin = end - CHATTER_WINDOW_NS * 1e-9
        if settled is None or begin < settled:
            result["chatter"] = (f"run {name}: the start has not settled {CHATTER_WINDOW_NS:g} ns before its end, "
                                 "so no chatter window is read")
        else:
            try:
                result["chatter"] = measure.chatter(times, columns[5], begin, end, DRIFT_V_PER_S)
            except ValueError as error:
                result["chatter"] = f"run {name}: {error}"
    if cases.enabled:
        if settled is None:
            result["cases"] = f"run {name}: the start has not settled, so no correction or standby case ran"
        else:
            result["cases"] = read_cases(name, everything, values, cases)
    return result


def start_handover(name, columns, final, vdd, settled):
    """(remainder in V, settling in s) of the start mode's hand-over, or a message naming the failure."""
    if settled is None:
        return f"run {name}: the start has not settled, so its hand-over has no settled level"
    times, vtail, started = columns[0], columns[5], columns[7]
    try:
        _, remainder, settling = measure.handover(times, vtail, started, vdd / 2, final, HANDOVER_TOLERANCE_V,
                                                  times[-1])
    except ValueError as error:
        return f"run {name}: hand-over: {error}"
    return remainder, settling


def read_correction(name, times, vtail, values, cases):
    """(step, drift) of the largest correction under the slow drift, or a message naming the failure."""
    switch = values["drift_switch"]
    if switch >= values["cases_begin"] + (FAST_DRIFT_NS - 0.01) * 1e-9:
        return (f"run {name}: the fast drift crossed {FAST_DRIFT_NS * FAST_DRIFT_V_PER_NS * 1e3:g} mV of vtail "
                "without a correction")
    try:
        step, drift = measure.correction_step(times, vtail, switch + CORRECTION_GUARD_NS * 1e-9,
                                              switch + SLOW_DRIFT_NS * 1e-9, CORRECTION_SPAN_NS * 1e-9)
    except ValueError as error:
        return f"run {name}: correction: {error}"

    # a correction opposes the drift, and one smaller than the floor is taken as none
    if abs(step) < CORRECTION_FLOOR_V or step * cases.drift_slow > 0:
        return (f"run {name}: no correction against the drift in the slow window "
                f"(largest step {step * 1e3:+.4f} mV, drift {drift * 1e-6:+.5f} mV/ns)")
    return step, drift


def read_cases(name, columns, values, cases):
    """Correction step, vtail's departure after wake and the frequency error 50 ns after wake."""
    times, plus, minus, vtail = columns[0], columns[1], columns[3], columns[5]
    missing = [key for key in ("cases_begin", "drift_switch", "sleep_begin", "wake_begin") if key not in values]
    if missing:
        return f"run {name}: the deck printed no {', '.join(missing)}, so the cases did not run"
    wake = values["wake_begin"]
    if times[-1] < wake + (WAKE_NS - 0.5) * 1e-9:
        return f"run {name}: the run ends at {times[-1] * 1e9:.1f} ns, before the wake case is over"
    found = {"correction": read_correction(name, times, vtail, values, cases)}
    sleep = values["sleep_begin"]
    try:
        before, _ = measure.oscillation(times, plus, minus, sleep - SETTLED_WINDOW_NS * 1e-9, sleep, SILENT_V)
        after, _ = measure.oscillation(times, plus, minus, wake + (WAKE_READ_NS - SETTLED_WINDOW_NS / 2) * 1e-9,
                                       wake + (WAKE_READ_NS + SETTLED_WINDOW_NS / 2) * 1e-9, SILENT_V)
        departure = measure.largest_departure(times, vtail, wake, wake + WAKE_READ_NS * 1e-9)
    except ValueError as error:
        found["wake"] = f"run {name}: wake: {error}"
    else:
        if before is None or after is None:
            found["wake"] = f"run {name}: the ring is silent {'before sleep' if before is None else 'after wake'}"
        else:
            found["wake"] = (departure, after - before)
    return found


def held_run(context, name, band, vctrl, vtail, stop_ns, frequency, state=None, window_ns=MEASURE_NS):
    """vtail held at one level by the held deck for the whole run, measured over its last window_ns."""
    columns, _, _ = held_spice(context, name, band, vctrl, [vtail], stop_ns, step_for(frequency), state=state)
    return point(name, columns, stop_ns - window_ns, stop_ns)


def amplitude_error(amplitude):
    return abs(amplitude / TARGET - 1) * 100


def setup():
    started = time.process_time()
    header, netlist, folder = environment()
    vdd = corner_value("vdd")
    kit = kit_cells(folder, oscillator.KIT_CELLS)
    bias = oscillator.bias_point(folder, header, netlist, vdd, step_ps=step_for(PROBE_GHZ * 1e9))
    context = Context(folder, header, netlist, kit, vdd, bias, corner_value("cscale"))
    with open(PARENT) as source:
        text = source.read()
    for path, comparator in ((context.held, False), (context.watch, True)):
        with open(path, "w") as out:
            out.write(held_parent(text, comparator))
    return started, context


def nearest_point(bands, frequency):
    """(band, point index) of the oscillating point nearest a frequency."""
    candidates = [(band, index) for band, results in bands.items() for index, result in enumerate(results)
                  if result[0] is not None]
    if not candidates:
        raise BenchError("every band point is silent, so no point is near 5 GHz")
    return min(candidates, key=lambda key: abs(bands[key[0]][key[1]][0] - frequency))


def cpu_seconds(started):
    children = os.times()
    return time.process_time() - started + children.children_user + children.children_system


def write_costs(folder):
    with open(os.path.join(folder, "runs.csv"), "w") as table:
        table.write("run,step_ps,stop_ns,points,analysis_s,operating_point\n")
        methods = dict(METHODS)
        for name, step, stop, count, seconds in sorted(COSTS):
            table.write(f"{name},{step:.4g},{stop:.1f},{count},{seconds:.1f},{methods.get(name, 0)}\n")


def silent_probe(name, result):
    if result[0] is None:
        raise BenchError(f"run {name}: the ring is silent, so its band's frequency is unknown")
    return result[0]


def report_handover(starts):
    """Remainder at the start mode's hand-over and the settling after it, each start and the worst."""
    remainders, settlings = [], []
    for label, result in starts.items():
        found = result["handover"]
        if isinstance(found, str):
            print(f"vco bench: {found}", file=sys.stderr)
            report(f"start_{label}_handover", 0)
            continue
        report(f"start_{label}_handover", 1)
        report(f"start_{label}_remainder_mv", found[0] * 1e3)
        report(f"start_{label}_settle_ns", found[1] * 1e9)
        remainders.append(abs(found[0]))
        settlings.append(found[1])
    if len(remainders) == len(starts):
        report("start_remainder_mv", measure.worst(remainders, "max") * 1e3)
        report("start_settle_ns", measure.worst(settlings, "max") * 1e9)


def report_cases(found, kvtail):
    """Correction and wake figures, or their flags with the failure named."""
    if isinstance(found, str):
        found = {"correction": found, "wake": found}
    correction = found["correction"]
    if isinstance(correction, str):
        print(f"vco bench: {correction}", file=sys.stderr)
        report("correction_found", 0)
    else:
        step, drift = correction
        report("correction_found", 1)
        report("correction_mv", abs(step) * 1e3)
        report("correction_mhz", abs(step * kvtail) / 1e6)
        report("correction_drift_mv_per_ns", drift * 1e-6)
    wake = found["wake"]
    if isinstance(wake, str):
        print(f"vco bench: {wake}", file=sys.stderr)
        report("wake_read", 0)
    else:
        departure, error = wake
        report("wake_read", 1)
        report("wake_vtail_mv", abs(departure) * 1e3)
        report("wake_error_mhz", error / 1e6)


def vdd_probes(context, pool):
    """Period line of the bands with vtail at vdd at the window's top, from short runs of the end bands.

    Every later run starts at the first operating point method that both runs needed, because at ff the
    first two fail on every run and cost about 17 s each time.
    """
    top = POINTS[-1]
    jobs = {band: pool.submit(held_run, context, f"vdd_band{band}", band, top, context.vdd, VDD_PROBE_NS,
                              PROBE_GHZ * 1e9, window_ns=VDD_PROBE_WINDOW_NS) for band in (0, BANDS - 1)}
    probes = collect(jobs)
    methods = dict(METHODS)
    context.first_method = min(methods[f"vdd_band{band}"] for band in probes)
    return period_line(*[(band, silent_probe(f"vdd_band{band}", probes[band])) for band in probes])


def headroom_jobs(context, pool, state):
    """Held runs of the end bands at the window's top with vtail at vdd, from the preset's state."""
    return {band: pool.submit(held_run, context, f"headroom_band{band}", band, POINTS[-1], context.vdd, HEADROOM_NS,
                              PROBE_GHZ * 1e9, state) for band in (0, BANDS - 1)}


def probe_lines(context, pool, vtail, state, at_vdd, levels):
    """Expected frequency of every band at each vctrl level with the preset vtail, from held runs of the
    end bands started from the preset's state."""
    jobs = {(band, vctrl): pool.submit(held_run, context, f"probe_band{band}_{vctrl:g}", band, vctrl, vtail, PROBE_NS,
                                       at_vdd[band], state)
            for band in (0, BANDS - 1) for vctrl in levels}
    probes = collect(jobs)
    return {vctrl: period_line(*[(band, silent_probe(f"probe_band{band}_{vctrl:g}", probes[band, vctrl]))
                                 for band in (0, BANDS - 1)]) for vctrl in levels}


def tuning_table(folder, bands):
    """Writes tuning.csv and returns the band figures of every point that the bench read."""
    found = {"frequencies": [], "amplitude_errors": [], "ranges": [], "vtails": [], "ratios": [], "drifting": 0,
             "over_limit": 0}
    with open(os.path.join(folder, "tuning.csv"), "w") as table:
        table.write("band,vctrl_v,frequency_ghz,amplitude_mv,vtail_v\n")
        for band in sorted(bands):
            results = bands[band]
            found["drifting"] += unsettled(results)
            found["over_limit"] += unsettled(results, DRIFT_V_PER_NS * MEASURE_NS)
            oscillating = []
            for vctrl, (frequency, amplitude, level, _) in zip(POINTS, results):
                found["amplitude_errors"].append(amplitude_error(amplitude))
                found["vtails"].append(level)
                shown = "" if frequency is None else f"{frequency / 1e9:.4f}"
                table.write(f"{band},{vctrl},{shown},{amplitude * 1e3:.1f},{level:.4f}\n")
                if frequency is not None:
                    oscillating.append((vctrl, frequency))
            found["frequencies"] += [frequency for _, frequency in oscillating]
            found["ranges"].append((min(f for _, f in oscillating), max(f for _, f in oscillating))
                                   if len(oscillating) >= 2 else None)
            if len(oscillating) == len(POINTS):
                gains = measure.local_gains([v for v, _ in oscillating], [f for _, f in oscillating])
                try:
                    found["ratios"].append(measure.gain_ratio(gains))
                except ValueError as error:
                    raise BenchError(f"run band{band}: {error}")
    return found


def centre_gain(bands):
    """(band, point index, local gain) of the oscillating point nearest 5 GHz."""
    centre, index = nearest_point(bands, 5e9)
    oscillating = [(v, result[0]) for v, result in zip(POINTS, bands[centre]) if result[0] is not None]
    position = [v for v, _ in oscillating].index(POINTS[index])
    try:
        gain = measure.gain_at([v for v, _ in oscillating], [f for _, f in oscillating], position)
    except ValueError as error:
        raise BenchError(f"run band{centre}: {error}")
    return centre, index, gain


def report_common(context, started):
    write_costs(context.folder)
    report("operating_point_retries", sum(method > 0 for _, method in METHODS))
    report("first_operating_point_method", context.first_method)
    report("fine_step_retries", len(REFINED))
    report("cpu_s", cpu_seconds(started))


def tuning():
    """The figures of the vco rows: range, overlap, amplitude, gain ratio, headroom and vtail margin."""
    started, context = setup()
    top = POINTS[-1]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        at_vdd = vdd_probes(context, pool)

        # the settled vtail moves by a few mV over the bands, so one preset serves them all
        vtail, state, preset = preset_run(context, at_vdd[PRESET_BAND])
        headroom = headroom_jobs(context, pool, state)
        expected = probe_lines(context, pool, vtail, state, at_vdd, (top,))
        bands = band_points(context, pool, range(BANDS), vtail, expected[top], state)
        headroom = collect(headroom)

    figures = tuning_table(context.folder, bands)
    centre, index, kvco = centre_gain(bands)
    if figures["frequencies"]:
        report("fmin_ghz", measure.worst(figures["frequencies"], "min") / 1e9)
        report("fmax_ghz", measure.worst(figures["frequencies"], "max") / 1e9)
    report("overlap_min_pct", measure.overlap_with_silent_pct(figures["ranges"]))
    report("amp_err_pct", measure.worst(figures["amplitude_errors"], "max"))
    if figures["ratios"]:
        report("kvco_ratio", measure.worst(figures["ratios"], "max"))
    report("headroom_mv", measure.worst([result[1] for result in headroom.values()], "min") * 1e3)
    report("vtail_margin_v", context.vdd - measure.worst(figures["vtails"], "max"))
    report("kvco_centre_ghz_per_v", kvco / 1e9)
    report("centre_band", centre)
    report("centre_vctrl_v", POINTS[index])
    report("preset_vtail_v", vtail)
    report("preset_amplitude_mv", preset["amplitude"] * 1e3)
    report("preset_settled_ns", preset["settled_ns"])
    report("silent_points", sum(error == 100 for error in figures["amplitude_errors"]))
    report("unsettled_points", figures["drifting"])
    report("points_over_drift_limit", figures["over_limit"])
    report_common(context, started)


def dynamics():
    """The amplitude loop's dynamic cases: starts from vtail at vdd and at 0, chatter, hand-over, correction,
    wake, the pump module and the tail's pull at the point nearest 5 GHz."""
    started, context = setup()
    vdd = context.vdd
    top = POINTS[-1]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        pump_job = pool.submit(amp_pump.figures, context.folder, context.header, context.netlist, vdd,
                               context.cscale)
        at_vdd = vdd_probes(context, pool)
        from_vdd_job = pool.submit(start_run, context, START_BAND, vdd, "vdd", at_vdd[START_BAND])
        vtail, state, _ = preset_run(context, at_vdd[PRESET_BAND])
        expected = probe_lines(context, pool, vtail, state, at_vdd, (VMID, top))

        # the start from vtail at 0 runs in the band nearest 5 GHz at vmid and goes on into the chatter read;
        # it starts by uic, as after power-up, because its operating point failed at ff
        # the correction and standby cases follow its chatter window, with the held droop from the pump alone
        guess = min(range(BANDS), key=lambda band: abs(expected[VMID][band] - 5e9))
        pump = collect({"pump": pump_job})["pump"]
        hold = amp_pump.CHOLD * context.cscale
        cases = Cases(True, DRIFT_SIGN * FAST_DRIFT_V_PER_NS * 1e9 * hold,
                      DRIFT_SIGN * SLOW_DRIFT_V_PER_NS * 1e9 * hold,
                      -pump["vtail_droop_mv"] * 1e-3 * hold / (SLEEP_NS * 1e-9))
        from_zero_job = pool.submit(start_run, context, guess, 0.0, "zero", expected[VMID][guess], chatter=True,
                                    uic=True, cases=cases)

        # tail pull at the point nearest 5 GHz among the bands about the guess, preset from its settled level
        near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS]
        bands = band_points(context, pool, near, vtail, expected[top], state)
        centre, index, kvco = centre_gain(bands)
        frequency, _, level, _ = bands[centre][index]
        pulls = collect({offset: pool.submit(held_run, context, f"pull_{'up' if offset > 0 else 'down'}", centre,
                                             POINTS[index], level + offset, PULL_NS, frequency, state)
                         for offset in (-PULL_V, PULL_V)})
        from_vdd = collect({"vdd": from_vdd_job})["vdd"]
        from_zero = collect({"zero": from_zero_job})["zero"]

    for offset, result in pulls.items():
        if result[0] is None:
            raise BenchError(f"run pull_{'up' if offset > 0 else 'down'}: the ring is silent")
    kvtail = (pulls[PULL_V][0] - pulls[-PULL_V][0]) / (2 * PULL_V)
    starts = {"zero": from_zero, "vdd": from_vdd}
    start_errors = [amplitude_error(result["amplitude"]) for result in starts.values()]
    start_times = {label: result["end"] if result["settled"] is None else result["settled"]
                   for label, result in starts.items()}

    report("start_ns", measure.worst(list(start_times.values()), "max") * 1e9)
    report("start_zero_ns", start_times["zero"] * 1e9)
    report("start_vdd_ns", start_times["vdd"] * 1e9)
    report("start_amp_err_pct", measure.worst(start_errors, "max"))
    report("start_unsettled", sum(result["settled"] is None for result in starts.values()))
    report("kvtail_ratio", abs(kvtail / kvco))
    report("kvtail_ghz_per_v", kvtail / 1e9)
    report("kvco_centre_ghz_per_v", kvco / 1e9)
    report_chatter(from_zero["chatter"], kvtail)
    report_handover(starts)
    report_cases(from_zero["cases"], kvtail)
    for name, value in pump.items():
        report(name, value)
    report("centre_band", centre)
    report("chatter_band", guess)
    report("centre_vctrl_v", POINTS[index])
    report("preset_vtail_v", vtail)
    report_common(context, started)


def report_chatter(ripple, kvtail):
    """vtail ripple of the settled start and its spur, or its flag with the failure named."""
    if isinstance(ripple, str):
        print(f"vco bench: {ripple}", file=sys.stderr)
        report("chatter_settled", 0)
        return
    report("chatter_settled", 1)
    report("chatter_drift_mv_per_ns", ripple.drift * 1e-6)
    report("chatter_mv_pp", ripple.ripple_pp * 1e3)
    report("chatter_tone", int(ripple.tone))
    if ripple.tone:
        report("chatter_mhz", ripple.frequency / 1e6)
        report("vtail_ripple_mv", 2 * ripple.amplitude * 1e3)
        spur = measure.fm_spur_dbc(kvtail, ripple.amplitude, ripple.frequency)
    else:
        # no tone above three bins: the whole ripple placed at the lowest accepted frequency bounds the spur
        spur = measure.fm_spur_dbc(kvtail, max(ripple.ripple_pp, 1e-9) / 2, ripple.lowest)
    report("chatter_spur_dbc", spur)


MODES = {"tuning": tuning, "dynamics": dynamics}


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "tuning"
    if mode not in MODES or len(sys.argv) > 2:
        sys.exit(f"vco bench: usage: bench/run vco [{'|'.join(MODES)}]")
    try:
        MODES[mode]()
    except BenchError as error:
        sys.exit(f"vco bench: {error}")
