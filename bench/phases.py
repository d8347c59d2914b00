"""phases bench: the six phase spacings and the ring's amplitude at 5 GHz over 20 fixed mismatch seeds."""
import bisect
import concurrent.futures
import math
import os
import struct
import sys
import time

import measure
import oscillator
# the mismatch helpers are shared with the buffer bench; the names stay importable from here
from mismatch import (SEED_COUNT, SIGMA_ONE_FIN, check_seeds, seeded_offset, subcircuits,  # noqa: F401
                      unique_copy, with_offset)
from ngspice_run import (ROOT, BenchError, collect, corner_value, environment, kit_cells, need,
                         read_columns, report, run, run_deck)

SEEDS = list(range(20))
TARGET_HZ = 5e9
WINDOW = (0.25, 0.45)
STEP_PS = 2.5
VMID = 0.35
VTAIL_START = 0.5
SEARCH_STOP_NS = 8
SEARCH_WINDOW_NS = 4
HELD_NS = 5
HELD_WINDOW_NS = 3
AIM_RUNS = 4
AIM_STEP_V = 0.05
AIM_CLOSE_V = 0.002
START_BELOW = 0.03
CEILING_NS = 14
CEILING_WINDOW_NS = 4
FREQUENCY_TOLERANCE = 0.005
PART_NS = 6
NEXT_PART_NS = 4
MEASURE_NS = 2
MAX_PARTS = 3
PROBE_NS = 4
PROBE_WINDOW_NS = 3
CHECK_NS = 4.5
MAX_CHECKS = 3
BIAS_NS = 30
BIAS_WINDOW_NS = 5
NOMINAL_PARTS = 10
HOLD_FREE_NS = 0.01
SETTLED_SLEW = 0.02e-3
SLOPE_STEP_V = 0.008
JUMP_MIN_V = 0.002
JUMP_MAX_V = 0.05
SETTLED_AMPLITUDE = 0.03
SETTLING_RATIO = 0.8
SILENT_V = 0.02
RUNAWAY_PCT = 10
RUNAWAY_GROWTH_PCT = 0.25
DECK = os.path.join(ROOT, "bench", "phases.sp")
# Three seeds at a time by default: in CI the bench shares the cores with every other bench, and its time limit
# is the tightest limit for its CPU time (about 630 to 720 s a corner in signoff sim with one worker).
WORKERS = max(1, int(os.environ.get("BENCH_WORKERS", 3)))
# simulated length of every run, for the count of parts the bench prints
RUNS = []

# the deck's own subcircuits, each a copy with its own offsets
TOP = [("phases_vco", "vco"), ("phases_bias", "bias")] + [(f"phases_buffer{k}", "cml2cmos") for k in range(6)]
# each buffer's amplifier nodes near their balanced levels, as shares of vdd
BUFFER_NODESET = {"amp": 0.53, "diode": 0.53, "mid": 0.53, "tail": 0.24}
DRIVEN = {"vdd", "en", "hold", "vctrl", "b0", "b1", "b2", "b3", "a0", "a1", "a2"}
# nodes of the amplitude pump and comparator, which a held netlist leaves out, and of the pump alone
LEFT_OUT = ("xvco.xpump.", "xvco.xcomparator.")
PUMP_OUT = ("xvco.xpump.",)
COLUMNS = [f"ph{k}" for k in range(6)] + [f"o{k}" for k in range(6)] + ["vtail", "dectop", "decbottom", "lift"]
LIFT = "xvco.lift"


def seed_netlist(netlist_text, vco_text, seed):
    """The cell netlist plus the deck's own copies, with offsets drawn from a seeded normal (none for None)."""
    definitions = subcircuits(netlist_text)
    definitions.update(subcircuits(vco_text))
    offset = seeded_offset(seed)
    out = []
    for copy_name, name in TOP:
        if name not in definitions:
            raise BenchError(f"subcircuit {name} is in neither the cell netlist nor vco.sp")
        unique_copy(definitions, name, copy_name, offset, out)
    return netlist_text + "\n" + vco_text + "\n" + "\n\n".join(out) + "\n"


def instance_nodes(words, definitions):
    """The child subcircuit of an instance line's words and its port-to-node map."""
    child = [word for word in words[1:] if "=" not in word][-1]
    ports = definitions[child][0] if child in definitions else []
    return child, dict(zip(ports, words[1:1 + len(ports)]))


def held_netlist(text, comparator=False):
    """A seed's netlist with vtail from a source, its amplitude pump left out and its comparator cut to its loads.

    The text is the seed's whole netlist, so the devices that stay keep their offsets. Only the
    comparator's resistors between its own ports stay, since they set the target pair's drains, which
    load the detector. With comparator the whole comparator stays, so its decisions can be read.
    """
    definitions = subcircuits(text)
    vco = "phases_vco"
    if vco not in definitions:
        raise BenchError(f"the netlist has no subcircuit {vco}")
    found = {}
    for line in definitions[vco][1]:
        words = line.split(";")[0].split()
        if words and words[0][0].lower() == "x":
            child, nodes = instance_nodes(words, definitions)
            for part in ("pump", "comparator"):
                if child == f"{vco}_{part}":
                    found[part] = (words[0], nodes)
    if set(found) != {"pump", "comparator"}:
        raise BenchError(f"{vco} holds {', '.join(sorted(found)) or 'neither'} of its amplitude pump and comparator")
    loads_name = f"{vco}_comparator_loads"
    ports = definitions[f"{vco}_comparator"][0]
    loads = [line for line in definitions[f"{vco}_comparator"][1]
             if line.split()[0][0].lower() == "r" and set(line.split()[1:3]) <= set(ports)]
    if not loads:
        raise BenchError(f"{vco}_comparator has no load resistor between its ports")

    lines, inside = [], False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", vco]:
            inside = True
        elif words[:2] == [".ends", vco]:
            inside = False
        elif inside and words and words[0] == found["pump"][0]:
            nodes = found["pump"][1]
            line = f"Vheld {nodes['vtail']} {nodes['vss']} {{vtail}}"
        elif inside and words and words[0] == found["comparator"][0] and not comparator:
            line = " ".join(words[:-1] + [loads_name])
        lines.append(line)
    if not comparator:
        lines += [f".subckt {loads_name} {' '.join(ports)}"] + loads + [f".ends {loads_name}", ""]
    return "\n".join(lines)


def spacing_worst_deg(spacings):
    """Largest distance of any spacing from 60 degrees, either side."""
    return measure.worst([abs(value - 60.0) for sample in spacings for value in sample], "max")


def amplitude_error_pct(amplitudes):
    """Largest distance of any amplitude from the target, in percent, either side."""
    return measure.worst([abs(value / oscillator.TARGET_AMPLITUDE - 1) * 100 for value in amplitudes], "max")


def run_name(seed):
    return "nominal" if seed is None else f"seed{seed}"


def read_state(path, name):
    """Every node voltage at the last point of a binary raw file."""
    if not os.path.isfile(path):
        raise BenchError(f"run {name}: {path} was not written")
    with open(path, "rb") as source:
        data = source.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"run {name}: {path} is not a binary raw file")
    lines = data[:marker].decode().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"run {name}: unreadable header in {path}")
    variables = [line.split()[:3] for line in lines[first:first + count]]
    if len(variables) != count or any(len(variable) != 3 for variable in variables):
        raise BenchError(f"run {name}: unreadable variable list in {path}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8 or points < 1:
        raise BenchError(f"run {name}: {path} is shorter than its header says")
    last = struct.unpack_from(f"<{count}d", body, (points - 1) * count * 8)
    state = {}
    for (_, variable, kind), value in zip(variables, last):
        if kind == "voltage" and variable.startswith("v(") and "#" not in variable:
            state[variable[2:-1]] = value
    if not all(math.isfinite(value) for value in state.values()):
        raise BenchError(f"run {name}: a node in {path} is not finite")
    return state


def simulate(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state=None, vtail=None,
             uic=False, left_out=()):
    """Runs phases.sp in its own folder; returns the waveforms of the saved window and the final state.

    With uic the run starts without an operating point: from the state's node voltages where there
    is one, else as after power-up, with the ring's slow nodes and each buffer's amplifier nodes
    preset. A run from a state whose operating point fails starts again from it with uic. A held
    netlist (held_netlist) takes no initial condition on the nodes it leaves out, named by the
    prefixes in left_out.
    """
    try:
        return simulate_once(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state, vtail,
                             left_out, uic)
    except BenchError as error:
        if uic or state is None:
            raise
        # seed 18 at ff found no operating point from the nominal part's state, and ran from it with uic
        print(f"phases bench: {error}; run {name} starts again from its state with uic", file=sys.stderr)
        log = os.path.join(folder, name, "phases.log")
        if os.path.isfile(log):
            os.replace(log, os.path.join(folder, name, "phases_operating_point.log"))
        return simulate_once(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state, vtail,
                             left_out, True)


def simulate_once(folder, name, context, netlist, band, vctrl, stop_ns, window_ns, hold_ns, state, vtail, left_out,
                  uic):
    header, kit, vdd, bias = context
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    output = os.path.join(workdir, "phases.txt")
    state_path = os.path.join(workdir, "state.raw")
    start = {"vtail": VTAIL_START, "o0": 0.65, "o3": 0.55, "vbn": bias[0], "vbp": bias[1]}
    initial = []
    if state is not None:
        for node, value in state.items():
            if node in start:
                start[node] = value
            elif node not in DRIVEN and not (left_out and node.startswith(left_out)):
                initial.append(f".ic v({node})={value:.7g}")
    if vtail is not None:
        start["vtail"] = vtail
    if uic and state is None:
        words = [word for word in oscillator.ring_initial(vdd, "xvco", started=False)
                 if not word.startswith(("v(o0)", "v(o3)")) and not (left_out and word[2:].startswith(left_out))]
        words += [f"v(xbuffer{k}.{node})={share * vdd:.4g}" for k in range(6) for node, share in BUFFER_NODESET.items()]
        initial += oscillator.ic_lines(words)
    elif state is None:
        # a first guess for each buffer's amplifier nodes: from the deck's zero guess ngspice found no
        # operating point at ff with the 160-fin buffers (trouble at xbias.enb); a nodeset only seeds
        # the iteration, so the operating point it finds is the same
        initial.append(".nodeset " + " ".join(f"v(xbuffer{k}.{node})={share * vdd:.4g}" for k in range(6)
                                               for node, share in BUFFER_NODESET.items()))
    bits = " ".join(f"band{k}={(band >> k) & 1}" for k in range(4))
    with open(os.path.join(workdir, "phases_run.sp"), "w") as out:
        out.write(f""".include {header}
.include {kit}
.include {netlist}
.param {bits} vctrl={vctrl:.6g}
.param vtail={start['vtail']:.7g} vbn={start['vbn']:.7g} vbp={start['vbp']:.7g}
.param start0={start['o0']:.7g} start3={start['o3']:.7g}
.param hold={hold_ns}n
.tran 0.2p {stop_ns}n {stop_ns - window_ns}n {STEP_PS}p{" uic" if uic else ""}
.control
set output = "{output}"
set state = "{state_path}"
.endc
""" + "\n".join(initial) + "\n")
    RUNS.append(stop_ns)
    values = run_deck(workdir, name, DECK, os.path.join(workdir, "phases.log"), 1800)
    need(values, "supply", name)
    columns = read_columns(output, name)
    if len(columns) != 2 * len(COLUMNS):
        raise BenchError(f"run {name}: {output} has {len(columns)} columns, {2 * len(COLUMNS)} expected")
    times = columns[0]
    if times[-1] < (stop_ns - 0.01) * 1e-9:
        raise BenchError(f"run {name}: the waveform ends at {times[-1] * 1e9:.3f} ns, before {stop_ns} ns")
    waves = {key: columns[2 * index + 1] for index, key in enumerate(COLUMNS)}
    final = read_state(state_path, name)
    os.remove(state_path)
    return times, waves, final


def figures(name, times, waves, vdd, start, stop):
    """Frequency, six spacings, stage amplitudes and mean vtail between start and stop."""
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
    times = times[first:last]
    waves = {key: values[first:last] for key, values in waves.items()}
    try:
        edges = [measure.crossings(times, waves[f"ph{k}"], vdd / 2, "rise") for k in range(6)]
        spacings, period = measure.phase_spacings(edges)

        # the ring's own spacings, at the zero crossings of each buffer's differential input
        ring_edges = [measure.crossings(times, [plus - minus for plus, minus in
                                                zip(waves[f"o{k}"], waves[f"o{(k + 3) % 6}"])], 0.0, "rise")
                      for k in range(6)]
        ring_spacings, _ = measure.phase_spacings(ring_edges)
        amplitudes = [measure.diff_amplitude(times, waves[f"o{k}"], waves[f"o{k + 3}"], times[0])
                      for k in range(3)]
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    vtail = sum(waves["vtail"]) / len(waves["vtail"])
    return {"frequency": 1 / period, "spacings": spacings, "ring_spacings": ring_spacings, "amplitudes": amplitudes,
            "vtail": vtail}


def held_run(folder, name, context, netlist, band, vctrl, state=None, vtail=None, uic=False, length=None,
             left_out=LEFT_OUT):
    """Ring frequency and amplitudes at a held vtail, from a short run of a held netlist.

    The first run starts from an operating point and takes SEARCH_STOP_NS, while a run from a saved
    state, whose ring is already running, takes HELD_NS, unless length gives the run's length and
    window in ns. The buffers need not follow the top bands. A netlist that keeps its comparator
    takes PUMP_OUT as left_out.
    """
    if length is not None:
        stop, window = length
    else:
        stop, window = (SEARCH_STOP_NS, SEARCH_WINDOW_NS) if state is None else (HELD_NS, HELD_WINDOW_NS)
    times, waves, final = simulate(folder, name, context, netlist, band, vctrl, stop, window, stop + 1, state, vtail,
                                   uic, left_out)
    difference = [plus - minus for plus, minus in zip(waves["o0"], waves["o3"])]
    try:
        period = measure.mean_period(times, difference, 0.0)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
    amplitudes = ring_amplitudes(name, times, waves, times[0], times[-1])
    middle = (times[0] + times[-1]) / 2
    halves = [ring_amplitudes(name, times, waves, start, stop)[0]
              for start, stop in ((times[0], middle), (middle, times[-1]))]
    change = halves[1] / halves[0] - 1 if halves[0] > 0 else math.inf
    span = (times[-1] - times[0]) / 3
    thirds = [(times[0] + k * span, times[0] + (k + 1) * span) for k in range(3)]
    try:
        lifts = [mean_between(times, waves["lift"], start, stop) for start, stop in thirds]
        lift = settling_level(lifts)
        settling = settling_level([ring_amplitudes(name, times, waves, start, stop)[0] for start, stop in thirds])
    except (ValueError, BenchError) as error:
        raise BenchError(f"run {name}: {error}")
    return {"frequency": 1 / period, "amplitude": amplitudes[0], "amplitudes": amplitudes, "vtail": final["vtail"],
            "change": change, "state": final, "lift": lift, "settling": settling}


def settling_level(values):
    """Level that three equally spaced readings of a first-order settling approach (Aitken's extrapolation).

    The readings must close in on their level by a ratio under SETTLING_RATIO from one to the next,
    so that the extrapolation stays within a few steps; otherwise the last reading is returned.
    """
    if len(values) != 3 or not all(math.isfinite(value) for value in values):
        raise BenchError(f"three finite readings are needed to extrapolate a settling level, not {values}")
    first, second = values[1] - values[0], values[2] - values[1]
    if first == 0 or not 0 < second / first < SETTLING_RATIO:
        return values[2]
    return values[2] + second * (second / first) / (1 - second / first)


def mean_between(times, values, start, stop):
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
    if last - first < 2:
        raise ValueError(f"fewer than 2 samples between {start} and {stop}")
    return sum(values[first:last]) / (last - first)


def vtail_drift(name, times, waves, span):
    """Change of vtail's mean from the first to the second half of the last span seconds."""
    end = times[-1]
    try:
        return (mean_between(times, waves["vtail"], end - span / 2, end)
                - mean_between(times, waves["vtail"], end - span, end - span / 2))
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")


# the amplitude pump's start latch and landing timer as just armed, with the blanking over
ARMED = {"ramp": 1, "readyb": 0, "entered": 0, "enteredb": 1, "land": 0, "landedb": 1, "started": 0}


class Runaway(BenchError):
    """The amplitude loop drove the ring away from its target, to a rail or to silence."""

    def __init__(self, message, error_pct, vtail=None):
        super().__init__(message)
        self.error_pct = error_pct
        self.vtail = vtail


def pump_nodes(state, names):
    found = {key.rsplit(".", 1)[-1]: key for key in state
             if ".xpump." in key and key.rsplit(".", 1)[-1] in names}
    if len(found) != len(names):
        raise BenchError(f"the saved state holds {len(found)} of the pump's {len(names)} start nodes")
    return found


def with_pump(state, vdd, levels):
    """The state with the pump's named nodes set to their levels (shares of vdd)."""
    found = pump_nodes(state, levels)
    return dict(state, **{key: vdd * levels[node] for node, key in found.items()})


def armed(state, vdd):
    """A state with the amplitude pump's start mode armed again, so the loop slews to its own level fast."""
    return with_pump(state, vdd, ARMED)


def start_over(state, vdd):
    """True once the pump's landing timer has tripped after the start latch set."""
    return state[pump_nodes(state, ["started"])["started"]] > vdd / 2


def ring_amplitudes(name, times, waves, start, stop):
    """Differential peak of each stage between start and stop, 0 for a stage whose swing is under SILENT_V."""
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
    if last - first < 2:
        raise BenchError(f"run {name}: fewer than 2 samples between {start * 1e9:.3g} and {stop * 1e9:.3g} ns")
    amplitudes = []
    for k in range(3):
        difference = [plus - minus for plus, minus in zip(waves[f"o{k}"][first:last], waves[f"o{k + 3}"][first:last])]
        if (max(difference) - min(difference)) / 2 < SILENT_V:
            amplitudes.append(0.0)
            continue
        try:
            amplitudes.append(measure.diff_amplitude(times[first:last], waves[f"o{k}"][first:last],
                                                     waves[f"o{k + 3}"][first:last], start))
        except ValueError as error:
            raise BenchError(f"run {name}: {error}")
    return amplitudes


def pumping_shares(times, top, bottom, vdd, start):
    """Shares of the time after start with both decisions below the band and with both above it."""
    below = above = total = 0.0
    for index in range(1, len(times)):
        if times[index - 1] < start:
            continue
        span = times[index] - times[index - 1]
        total += span
        high = (top[index - 1] > vdd / 2, bottom[index - 1] > vdd / 2)
        below += span * (high == (False, False))
        above += span * (high == (True, True))
    if not total > 0:
        raise BenchError(f"no samples after {start * 1e9:.3g} ns")
    return below / total, above / total


def amplitude_slope(points):
    """Rise of the o0-o3 amplitude with vtail, in V/V, from (vtail, amplitude) points either side."""
    (low_vtail, low), (high_vtail, high) = sorted(points)
    if not high_vtail - low_vtail > 0:
        raise BenchError("the slope runs hold vtail at one level")
    slope = (high - low) / (high_vtail - low_vtail)
    if not (math.isfinite(slope) and slope > 0):
        raise BenchError(f"the amplitude does not rise with vtail ({low * 1e3:.2f} mV at {low_vtail:.4f} V, "
                         f"{high * 1e3:.2f} mV at {high_vtail:.4f} V)")
    return slope


def settled_run(folder, name, context, netlist, band, vctrl, state, arm, parts=MAX_PARTS):
    """Runs the free amplitude loop in parts, each from the last one's state, until it has settled.

    An armed run slews vtail at the start slew (about 2.5 mV/ns at tt) until the amplitude is first
    neither below nor above the band, then the landing slew (about 0.25 mV/ns) takes back the start's
    overshoot of a few mV until the landing timer trips, after which the trickle alone corrects. A run
    that is not armed keeps the state as it is. Inside the band the pump is idle at every slew, so a
    part has settled once vtail's means over the two halves of its last MEASURE_NS window agree within
    SETTLED_SLEW (mV/ns, under half of the trickle's slew at every corner) times the halves' distance,
    so a part still pumping at any slew has not settled, and the o0-o3 amplitude over its last two
    windows within SETTLED_AMPLITUDE, whether or not the landing timer has tripped. An armed run's
    first part is PART_NS long, every other part NEXT_PART_NS, since it goes on from a running loop.

    A run that has not settled when its parts run out fails.

    A silent ring ends the run with a Runaway error of 100%. A ring more than RUNAWAY_PCT from its
    target, with vtail moving it farther away, runs on while its error grows by more than RUNAWAY_GROWTH_PCT points between the windows,
    so that its amplitude nears the level at which it saturates, and then ends the run with a Runaway
    that carries its error, as does one still that far off when the parts run out.
    """
    vdd = context[2]
    simulated = 0.0
    first_vtail = state["vtail"]
    if arm:
        state = armed(state, vdd)
    growing = False
    for part in range(1, parts + 1):
        part_name = name if part == 1 else f"{name}_part{part}"
        length = PART_NS if part == 1 and arm else NEXT_PART_NS
        times, waves, state = simulate(folder, part_name, context, netlist, band, vctrl, length, 2 * MEASURE_NS,
                                       HOLD_FREE_NS, state)
        simulated += length
        end = times[-1]
        middle, begin = end - MEASURE_NS * 1e-9, end - 2 * MEASURE_NS * 1e-9
        drift = vtail_drift(part_name, times, waves, 2 * MEASURE_NS * 1e-9)
        still = vtail_drift(part_name, times, waves, MEASURE_NS * 1e-9)
        before = ring_amplitudes(part_name, times, waves, begin, middle)
        after = ring_amplitudes(part_name, times, waves, middle, end)
        error_before, error_after = amplitude_error_pct(before), amplitude_error_pct(after)
        if min(after) == 0.0:
            raise Runaway(f"run {part_name}: the ring has stopped after {simulated:.0f} ns with vtail at "
                          f"{state['vtail']:.4f} V", 100.0, state["vtail"])
        # the amplitude rises with vtail, so vtail moving the amplitude's error's way drives it away
        away = (after[0] / oscillator.TARGET_AMPLITUDE - 1) * drift > 0
        if error_after > RUNAWAY_PCT and error_after > error_before + RUNAWAY_GROWTH_PCT and away:
            growing = True
            continue
        if growing and error_after > RUNAWAY_PCT:
            raise Runaway(f"run {part_name}: the amplitude loop drove the ring {error_after:.1f}% from its target, "
                          f"where its error grew less than {RUNAWAY_GROWTH_PCT} points in {MEASURE_NS} ns, after "
                          f"{simulated:.0f} ns with vtail at {state['vtail']:.4f} V", error_after, state["vtail"])
        growing = False
        change = abs(after[0] / before[0] - 1)
        if abs(still) <= SETTLED_SLEW * MEASURE_NS / 2 and change <= SETTLED_AMPLITUDE:
            result = figures(part_name, times, waves, vdd, middle, end)
            result.update(state=state, simulated=simulated, parts=part, drift=abs(still), change=change,
                          settled=True, reason="")
            return result
    if error_after > RUNAWAY_PCT and away:
        raise Runaway(f"run {name}: the amplitude is still {error_after:.1f}% from its target after {simulated:.0f} ns "
                      f"({'moving away from it' if growing else 'not settled'}), with vtail at "
                      f"{state['vtail']:.4f} V and the start mode {'over' if start_over(state, vdd) else 'still on'}",
                      error_after, state["vtail"])
    below, above = pumping_shares(times, waves["dectop"], waves["decbottom"], vdd, begin)
    reason = (f"run {name}: the amplitude loop has not settled after {simulated:.0f} ns (vtail went from "
              f"{first_vtail:.4f} to {state['vtail']:.4f} V and moved {drift * 1e3:.3f} mV between the last "
              f"two {MEASURE_NS} ns windows and {still * 1e3:.3f} mV between the halves of the last, the "
              f"amplitude {error_after:.2f}% from the target, both decisions below the band for "
              f"{100 * below:.0f}% and above it for {100 * above:.0f}% of that time, start mode "
              f"{'over' if start_over(state, vdd) else 'still on'})")
    raise BenchError(reason)


def seed_run(folder, seed, context, netlist, band, vctrl, nominal, slope, lift_slope):
    """A seed's settled amplitude loop, with vtail held where its own comparator leaves the pump idle.

    The netlist is the seed's held netlist with its comparator kept. The seed starts from the nominal
    part's settled state with its own bias cell's vbn and vbp (seed_bias_point), because the bias
    lines settle over tens of ns from the nominal levels on their gate load. A probe at the nominal
    vtail reads the level that its amplitude and the common-mode lift approach (settling_level), and
    the checks go on from the probe's state at the vtail where the nominal slope puts the nominal
    part's amplitude (at most JUMP_MAX_V away). Each check starts with the lift, which settles over
    several ns at ss, moved by lift_slope for its step of vtail, the first from the probe's settled
    level and every later one from the last check's end. The amplitude pump is
    idle unless both decisions agree, so a check whose decisions never agree over its last
    MEASURE_NS window, and whose amplitude moved within SETTLED_AMPLITUDE between its last two
    windows, holds the level at which the free loop stays. A check whose decisions still agree at its
    end hands the next one a vtail stepped the pump's way (next_level), and one whose decisions have
    turned into the band by then is run again at the same vtail. A seed still pumping after
    MAX_CHECKS, or at a rail that its pump pushes against, is read over its last window and marked
    unsettled, with the reason.

    A silent ring, or one more than RUNAWAY_PCT from its target whose decisions would drive it
    farther away, ends the seed with a Runaway error carrying its error.
    """
    header, _, vdd, _ = context
    name = run_name(seed)
    level, aim = nominal["state"]["vtail"], nominal["amplitudes"][0]
    vbn, vbp = seed_bias_point(folder, name, header, netlist, vdd)
    probe = held_run(folder, f"{name}_held", context, netlist, band, vctrl, dict(nominal["state"], vbn=vbn, vbp=vbp),
                     level, length=(PROBE_NS, PROBE_WINDOW_NS), left_out=PUMP_OUT)
    if LIFT not in probe["state"]:
        raise BenchError(f"run {name}_held: the saved state holds no {LIFT}")
    step = max(-JUMP_MAX_V, min(JUMP_MAX_V, (aim - probe["settling"]) / slope))
    vtail = min(vdd, max(0.0, level + step))
    state = dict(probe["state"], **{LIFT: probe["lift"]})
    simulated = PROBE_NS
    levels = []
    for check in range(1, MAX_CHECKS + 1):
        check_name = name if check == 1 else f"{name}_check{check}"
        state = dict(state, **{LIFT: state[LIFT] + lift_slope * (vtail - state["vtail"])})
        times, waves, state = simulate(folder, check_name, context, netlist, band, vctrl, CHECK_NS, 2 * MEASURE_NS,
                                       CHECK_NS + 1, state, vtail, left_out=PUMP_OUT)
        simulated += CHECK_NS
        end = times[-1]
        middle, begin = end - MEASURE_NS * 1e-9, end - 2 * MEASURE_NS * 1e-9
        before = ring_amplitudes(check_name, times, waves, begin, middle)
        after = ring_amplitudes(check_name, times, waves, middle, end)
        if min(after) == 0.0:
            raise Runaway(f"run {check_name}: the ring has stopped after {simulated:.0f} ns with vtail at "
                          f"{vtail:.4f} V", 100.0, vtail)
        try:
            below, above = pumping_shares(times, waves["dectop"], waves["decbottom"], vdd, middle)
        except BenchError as error:
            raise BenchError(f"run {check_name}: {error}")
        change = abs(after[0] / before[0] - 1)
        error_after = amplitude_error_pct(after)
        direction = pump_direction(below, above)
        ending = pump_direction(*pumping_shares(times[-2:], waves["dectop"][-2:], waves["decbottom"][-2:], vdd, 0))
        if error_after > RUNAWAY_PCT and direction * (after[0] / oscillator.TARGET_AMPLITUDE - 1) > 0:
            raise Runaway(f"run {check_name}: the amplitude is {error_after:.1f}% from its target after "
                          f"{simulated:.0f} ns with vtail held at {vtail:.4f} V, and both decisions would drive vtail "
                          f"{'up' if direction > 0 else 'down'}, away from it", error_after, vtail)
        settled = direction == 0 and change <= SETTLED_AMPLITUDE
        # a pump pushing vtail past a rail moves it no further
        railed = (ending > 0 and vtail >= vdd) or (ending < 0 and vtail <= 0.0)
        if settled or railed or check == MAX_CHECKS:
            break
        # Decisions that turned into the band within the window, near its edge where the comparator is
        # slowest, leave vtail where it is, as the free loop would stop there.
        if ending == 0:
            continue
        levels.append((vtail, after[0], ending))
        vtail = next_level(levels, slope, aim, vdd)
    result = figures(check_name, times, waves, vdd, middle, end)
    reason = "" if settled else (
        f"run {name}: the amplitude loop has not settled after {simulated:.0f} ns (vtail held at {vtail:.4f} V, "
        f"the amplitude {error_after:.2f}% from the target and {100 * change:.2f}% moved between the last two "
        f"{MEASURE_NS} ns windows, both decisions below the band for {100 * below:.0f}% and above it for "
        f"{100 * above:.0f}% of the last)")
    result.update(state=state, simulated=simulated, parts=check, pumping=max(below, above), change=change,
                  settled=settled, reason=reason)
    return result


def seed_bias_point(folder, name, header, netlist, vdd):
    """vbn and vbp of a seed's own bias cell (phases_bias) after it has started, from a short run of the cell alone.

    The lines carry only gates, so the cell alone sets their level, and a gate load on each stands in
    for the lines' capacitance.
    """
    workdir = os.path.join(folder, f"{name}_bias")
    os.makedirs(workdir, exist_ok=True)
    deck = f"""* seed bias start
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
venable en 0 pwl(0 0 1n 0 1.05n {vdd})
Xbias en vbn vbp vdd 0 phases_bias
Nload_n 0 vbn 0 0 nmos_lvt nfin=60 l=40n
Nload_p vdd vbp vdd vdd pmos_lvt nfin=60 l=40n
.tran 5p {BIAS_NS}n 0 5p uic
.control
run
meas tran vbn_final avg v(vbn) from={BIAS_NS - BIAS_WINDOW_NS}n to={BIAS_NS}n
meas tran vbp_final avg v(vbp) from={BIAS_NS - BIAS_WINDOW_NS}n to={BIAS_NS}n
.endc
.end
"""
    values = run(workdir, f"{name}_bias", deck)
    return need(values, "vbn_final", f"{name}_bias"), need(values, "vbp_final", f"{name}_bias")


def pump_direction(below, above):
    """+1 or -1 where both decisions agree below or above the band for any of the window, else 0."""
    if below == 0 and above == 0:
        return 0
    return 1 if below >= above else -1


def next_level(levels, slope, aim, vdd):
    """The next held vtail of a seed whose pump would still move it, from its (vtail, amplitude, direction) checks.

    The step aims at the amplitude aim by secant through the last two checks, or by the nominal slope,
    and is taken the pump's way and at least JUMP_MIN_V, since the pump's landing slew covers that
    within a part. It stops halfway to the nearest check that the pump left the other way, because the
    band lies between the two, and stays within JUMP_MAX_V and the supply.
    """
    vtail, amplitude, direction = levels[-1]
    if len(levels) > 1:
        previous_vtail, previous, _ = levels[-2]
        if abs(vtail - previous_vtail) >= 1e-3 and (amplitude - previous) / (vtail - previous_vtail) > 0:
            slope = (amplitude - previous) / (vtail - previous_vtail)
    step = (aim - amplitude) / slope
    if step * direction < JUMP_MIN_V:
        step = direction * JUMP_MIN_V
    level = vtail + max(-JUMP_MAX_V, min(JUMP_MAX_V, step))
    beyond = [other for other, _, sense in levels if sense == -direction and (other - vtail) * direction > 0]
    if beyond:
        nearest = min(beyond, key=lambda other: abs(other - vtail))
        if (level - nearest) * direction >= 0:
            level = (vtail + nearest) / 2
    return min(vdd, max(0.0, level))


def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return collect({key: pool.submit(*job) for key, job in jobs.items()})


def aim_step(points, target):
    """Next vtail toward the target amplitude from (vtail, amplitude) points, at most AIM_STEP_V away.

    The first step goes AIM_STEP_V the way the amplitude must move, and later ones by secant through
    the last two points.
    """
    vtail, amplitude = points[-1]
    if len(points) == 1:
        return vtail + (AIM_STEP_V if amplitude < target else -AIM_STEP_V)
    previous_vtail, previous = points[-2]
    slope = (amplitude - previous) / (vtail - previous_vtail) if vtail != previous_vtail else math.nan
    if not slope > 0:
        raise BenchError(f"the amplitude does not rise with vtail ({previous * 1e3:.2f} mV at {previous_vtail:.4f} V, "
                         f"{amplitude * 1e3:.2f} mV at {vtail:.4f} V)")
    return vtail + max(-AIM_STEP_V, min(AIM_STEP_V, (target - amplitude) / slope))


def operating_point(folder, context, netlist):
    """Band nearest 5 GHz, vctrl for 5 GHz in it and the vtail that gives the target amplitude there.

    Every run holds vtail in a held netlist. Returns the band, vctrl, vtail, the state of the band's
    run at that vtail and the frequency's rise with vctrl there.
    """
    vdd = context[2]
    # One start from an operating point, every other run from a saved state, because the operating
    # point alone converges only now and then at ff. Where it fails the start is made again as after
    # power-up, which ran through at ff where gmin stepping, source stepping and a lower shunt failed.
    try:
        ends = {0: held_run(folder, "search_band0", context, netlist, 0, VMID, vtail=VTAIL_START)}
    except BenchError as error:
        print(f"phases bench: {error}; search_band0 starts again as after power-up", file=sys.stderr)
        ends = {0: held_run(folder, "search_band0_uic", context, netlist, 0, VMID, vtail=VTAIL_START, uic=True)}
    ends[15] = held_run(folder, "search_band15", context, netlist, 15, VMID, ends[0]["state"], VTAIL_START)
    low, high = (1 / ends[band]["frequency"] for band in (0, 15))
    if not high < 1 / TARGET_HZ < low:
        raise BenchError(f"runs search_band0 and search_band15: 5 GHz lies outside "
                         f"{1e-9 / low:.3f} to {1e-9 / high:.3f} GHz at vmid")

    # the period falls nearly linearly with the band code
    band = min(15, max(0, round((low - 1 / TARGET_HZ) / (low - high) * 15)))
    run = ends.get(band) or held_run(folder, f"search_band{band}", context, netlist, band, VMID, ends[15]["state"],
                                     VTAIL_START)

    # vtail for the target amplitude, since the frequency moves with vtail
    points = [(VTAIL_START, run["amplitude"])]
    for index in range(1, AIM_RUNS):
        vtail = min(vdd, max(0.0, aim_step(points, oscillator.TARGET_AMPLITUDE)))
        if abs(vtail - points[-1][0]) < AIM_CLOSE_V:
            break
        run = held_run(folder, f"search_aim{index}", context, netlist, band, VMID, run["state"], vtail)
        points.append((vtail, run["amplitude"]))
    vtail = points[-1][0]

    tried = {band: run}
    while True:
        toward = 1 if tried[band]["frequency"] < TARGET_HZ else -1
        neighbour = band + toward
        if not 0 <= neighbour <= 15:
            break
        if neighbour not in tried:
            tried[neighbour] = held_run(folder, f"search_near{neighbour}", context, netlist, neighbour, VMID,
                                        run["state"], vtail)
        if (tried[neighbour]["frequency"] < TARGET_HZ) != (toward > 0):
            break
        band = neighbour
    band = min(tried, key=lambda key: abs(tried[key]["frequency"] - TARGET_HZ))

    # quadratic through vmid and two points either side, solved for 5 GHz
    sides = parallel({level: (held_run, folder, f"search_band{band}_v{round(level * 100)}", context, netlist, band,
                              level, tried[band]["state"], vtail) for level in (VMID - 0.05, VMID + 0.05)})
    centre = tried[band]["frequency"]
    x0, x1, x2 = VMID - 0.05, VMID, VMID + 0.05
    y0, y1, y2 = sides[x0]["frequency"], centre, sides[x2]["frequency"]
    slope_low, slope_high = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    curvature = (slope_high - slope_low) / (x2 - x0)
    vctrl = x1
    for _ in range(20):
        gain = (slope_low + slope_high) / 2 + 2 * curvature * (vctrl - x1)
        if gain <= 0:
            raise BenchError(f"run search_band{band}: the frequency does not rise with vctrl")
        vctrl -= (y1 + (slope_low + slope_high) / 2 * (vctrl - x1) + curvature * (vctrl - x1) ** 2
                  - TARGET_HZ) / gain
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise BenchError(f"run search_band{band}: 5 GHz needs vctrl = {vctrl:.3f} V, outside the window")
    return band, vctrl, vtail, tried[band]["state"], gain


def pump_start(state, vdd):
    """A held run's state with the amplitude pump's start latch and timers given, armed, for a free run."""
    if any(".xpump." in key for key in state):
        raise BenchError("the state already holds the amplitude pump's nodes")
    return dict(state, **{f"{LEFT_OUT[0]}{node}": vdd * level for node, level in ARMED.items()})


def main():
    started = cpu()
    check_seeds(SEEDS)
    header, netlist_path, folder = environment()
    vdd = corner_value("vdd")
    with open(netlist_path) as source:
        netlist_text = source.read()
    with open(os.path.join(ROOT, "spice", "vco.sp")) as source:
        vco_text = source.read()
    netlists = {}
    for seed in [None] + SEEDS:
        netlists[seed] = os.path.join(folder, f"netlist_{run_name(seed)}.sp")
        with open(netlists[seed], "w") as out:
            out.write(seed_netlist(netlist_text, vco_text, seed))
    held = os.path.join(folder, "netlist_nominal_held.sp")
    with open(netlists[None]) as source, open(held, "w") as out:
        out.write(held_netlist(source.read()))
    compared = {}
    for seed in SEEDS:
        compared[seed] = os.path.join(folder, f"netlist_{run_name(seed)}_compared.sp")
        with open(netlists[seed]) as source, open(compared[seed], "w") as out:
            out.write(held_netlist(source.read(), comparator=True))
    kit = kit_cells(folder, oscillator.KIT_CELLS)
    context = (header, kit, vdd, oscillator.bias_point(folder, header, netlist_path, vdd))

    # operating point of the nominal design
    clock = [cpu()]
    band, vctrl, aim, state, gain = operating_point(folder, context, held)

    # The amplitude's rise with vtail either side of the aim, and the ring's ceiling with vtail at vdd.
    # The ceiling run is longer because the output common mode takes about 8 ns at tt to settle
    # after vtail's step to vdd, and the amplitude falls by about 12% meanwhile.
    held_runs = parallel({
        "low": (held_run, folder, "slope_vlow", context, held, band, vctrl, state, aim - SLOPE_STEP_V),
        "high": (held_run, folder, "slope_vhigh", context, held, band, vctrl, state, min(vdd, aim + SLOPE_STEP_V)),
        "ceiling": (held_run, folder, "ceiling", context, held, band, vctrl, state, vdd, False,
                    (CEILING_NS, CEILING_WINDOW_NS))})
    slope = amplitude_slope([(held_runs[key]["vtail"], held_runs[key]["amplitude"]) for key in ("low", "high")])
    lift_slope = ((held_runs["high"]["lift"] - held_runs["low"]["lift"])
                  / (held_runs["high"]["vtail"] - held_runs["low"]["vtail"]))
    ceiling = min(held_runs["ceiling"]["amplitudes"])

    # The nominal part starts armed with its amplitude START_BELOW under the target, so that its loop
    # must bring the ring up into the band. A loop started inside its band is idle there whatever its
    # sense, and would pass a comparator of the wrong polarity.
    below = held_runs["low"]
    start = below["vtail"] + (oscillator.TARGET_AMPLITUDE * (1 - START_BELOW) - below["amplitude"]) / slope
    state = dict(pump_start(below["state"], vdd), vtail=min(vdd, max(0.0, start)))
    try:
        nominal = settled_run(folder, "nominal", context, netlists[None], band, vctrl, state, True, NOMINAL_PARTS)

        # The loop settles at its own band, off the aim, and df/dvtail moves the frequency with it, so
        # vctrl is trimmed by the held runs' gain and the part goes on from its state. No trim under
        # FREQUENCY_TOLERANCE is made, because at ss a 2.4 mV trim set vtail creeping from the band's
        # edge and left the part further off 5 GHz.
        if abs(nominal["frequency"] / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
            vctrl -= (nominal["frequency"] - TARGET_HZ) / gain
            if not WINDOW[0] <= vctrl <= WINDOW[1]:
                raise BenchError(f"run nominal: 5 GHz needs vctrl = {vctrl:.3f} V, outside the window")
            nominal = settled_run(folder, "nominal_trim", context, netlists[None], band, vctrl, nominal["state"],
                                  False, NOMINAL_PARTS)
    except Runaway as error:
        # a ring that the amplitude loop drives to a rail or to silence is a figure of the design
        print(f"phases bench: {error}", file=sys.stderr)
        report("amp_err_pct", error.error_pct)
        report("nominal_amp_err_pct", error.error_pct)
        report("ceiling_pct", 100 * ceiling / oscillator.TARGET_AMPLITUDE)
        report("ceiling_change_pct", 100 * held_runs["ceiling"]["change"])
        report("cpu_s", cpu() - started)
        return
    clock.append(cpu())

    # every seed from the nominal part's settled state, all run even when one fails so that the table is whole
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {seed: pool.submit(seed_run, folder, seed, context, compared[seed], band, vctrl, nominal, slope,
                                  lift_slope) for seed in SEEDS}
    results, runaways, failures = {}, {}, {}
    for seed, job in jobs.items():
        error = job.exception()
        if error is None:
            results[seed] = job.result()
        elif isinstance(error, Runaway):
            runaways[seed] = error
        elif isinstance(error, BenchError):
            failures[seed] = str(error)
        else:
            raise error
    clock.append(cpu())

    write_table(os.path.join(folder, "phases.csv"), nominal, results, runaways, failures)
    report("parts", len(RUNS))
    report("simulated_ns", sum(RUNS))
    if failures:
        report("search_cpu_s", clock[1] - clock[0])
        report("seeds_cpu_s", clock[2] - clock[1])
        report("cpu_s", cpu() - started)
        raise BenchError(f"{len(failures)} of {len(SEEDS)} seeds failed (table in phases.csv): "
                         + "; ".join(failures.values()))

    # a seed that has not settled counts with its last window, one whose ring stopped or railed with its error
    for seed in SEEDS:
        if seed in runaways:
            print(f"phases bench: seed {seed} counts {runaways[seed].error_pct:.1f}%: {runaways[seed]}",
                  file=sys.stderr)
        elif not results[seed]["settled"]:
            print(f"phases bench: seed {seed} unsettled after {results[seed]['parts']} checks, read at "
                  f"{results[seed]['amplitudes'][0] * 1e3:.2f} mV with vtail at {results[seed]['vtail']:.4f} V: "
                  f"{results[seed]['reason']}", file=sys.stderr)
    errors = [error.error_pct for error in runaways.values()]
    errors_o0 = list(errors)
    if results:
        errors.append(amplitude_error_pct([value for result in results.values() for value in result["amplitudes"]]))
        errors_o0.append(amplitude_error_pct([result["amplitudes"][0] for result in results.values()]))
    if runaways:
        print(f"phases bench: no spacing figure, since seeds {', '.join(map(str, runaways))} stopped or railed",
              file=sys.stderr)
    else:
        spacings = [results[seed]["spacings"] for seed in SEEDS]
        report("spacing_rms_deg", measure.spacing_error_rms(spacings, 60.0))
        report("spacing_worst_deg", spacing_worst_deg(spacings))
        report("ring_spacing_rms_deg",
               measure.spacing_error_rms([results[seed]["ring_spacings"] for seed in SEEDS], 60.0))
    report("amp_err_pct", max(errors))
    report("amp_err_o0_pct", max(errors_o0))
    unsettled = [seed for seed in results if not results[seed]["settled"]]
    report("unsettled_seeds", len(unsettled))
    report("pumping_seeds", sum(result["pumping"] > 0 for result in results.values()))
    report("runaway_seeds", len(runaways))
    if unsettled:
        report("unsettled_amp_err_pct",
               amplitude_error_pct([value for seed in unsettled for value in results[seed]["amplitudes"]]))
    report("nominal_spacing_worst_deg", spacing_worst_deg([nominal["spacings"]]))
    report("nominal_amp_err_pct", amplitude_error_pct(nominal["amplitudes"]))
    report("frequency_ghz", nominal["frequency"] / 1e9)
    report("band", band)
    report("vctrl_v", vctrl)
    report("vtail_v", nominal["vtail"])
    if results:
        report("settle_ns_max", max(result["simulated"] for result in results.values()))
        report("seed_vtail_shift_mv_max", 1e3 * max(abs(result["vtail"] - nominal["vtail"])
                                                    for result in results.values()))
        report("seed_vtail_headroom_mv_min", 1e3 * min(vdd - result["vtail"] for result in results.values()))
    levels = [nominal["vtail"]] + [result["vtail"] for result in results.values()]
    levels += [error.vtail for error in runaways.values() if error.vtail is not None]
    report("vtail_margin_min_v", vdd - max(levels))
    report("ceiling_pct", 100 * ceiling / oscillator.TARGET_AMPLITUDE)
    report("ceiling_change_pct", 100 * held_runs["ceiling"]["change"])
    settled = [result for result in results.values() if result["settled"]]
    if settled:
        report("settle_amp_change_pct", max(result["change"] for result in settled) * 100)
    report("amp_slope_pct_per_mv", slope / oscillator.TARGET_AMPLITUDE * 0.1)
    report("search_cpu_s", clock[1] - clock[0])
    report("seeds_cpu_s", clock[2] - clock[1])
    report("cpu_s", cpu() - started)


def write_table(path, nominal, results, runaways, failures):
    """phases.csv: one row a run, with each seed's state (settled, unsettled, runaway or failed) and reason."""
    with open(path, "w") as table:
        table.write("seed," + ",".join(f"spacing{k}_deg" for k in range(6))
                    + "," + ",".join(f"ring_spacing{k}_deg" for k in range(6))
                    + ",amplitude_o0_mv,amplitude_o1_mv,amplitude_o2_mv,vtail_v,frequency_ghz,settle_ns,parts,"
                    "state,reason\n")
        for seed in [None] + SEEDS:
            if seed in failures or seed in runaways:
                state, reason = ("failed", failures[seed]) if seed in failures else ("runaway", str(runaways[seed]))
                table.write(f"{run_name(seed)}" + "," * 20 + f"{state},\"{reason}\"\n")
                continue
            result = nominal if seed is None else results[seed]
            table.write(",".join([run_name(seed)] + [f"{value:.4f}" for value in result["spacings"]]
                                 + [f"{value:.4f}" for value in result["ring_spacings"]]
                                 + [f"{value * 1e3:.2f}" for value in result["amplitudes"]]
                                 + [f"{result['vtail']:.4f}", f"{result['frequency'] / 1e9:.4f}",
                                    f"{result['simulated']:.0f}", f"{result['parts']}",
                                    "settled" if result["settled"] else "unsettled",
                                    f"\"{result['reason']}\""]) + "\n")


def cpu():
    children = os.times()
    return time.process_time() + children.children_user + children.children_system


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"phases bench: {error}")
