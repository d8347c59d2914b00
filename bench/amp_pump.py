"""Figures of the amplitude pump alone at one corner, for the vco bench.

The trickle slews come from the pump's output current into Chold with vtail forced in steps, the
start mode disarmed, and each is the largest over vtail from 0.2 V to vdd - 0.1 V, since the largest
sets the size of a correction. The ratio is the worst of up/down and down/up at one level. The start
slew is the smaller of the two start directions in a transient from vtail at 0 and at vdd. Once the
start latch has set, the decisions go back outside the band, and the slope there is the landing
slew, which must be far below the start slew. The landing time runs from the latch setting to the
end of the landing. A third pump has its latch set and then sleeps with en low while the decisions
read below; after wake it must stay idle for its blanking. The droop is the dc leakage onto the held
vtail at the end of each step, worst of either decision over held levels from 0.3 V to vdd - 0.03 V,
over 100 us. The in-band droop is the same with the pump running and the amplitude inside the band,
where it holds.
"""
import math
import os

from ngspice_run import BenchError, need, run

# must match Chold in spice/amp_pump.sp
CHOLD = 40e-12
HOLD_S = 100e-6
LEVEL_STEP_V = 0.025
SWEEP_STEP_V = 0.005
SLEW_LOW_V = 0.2
SLEW_HEADROOM_V = 0.1
HELD_LOW_V = 0.3
HELD_HEADROOM_V = 0.03

# hold run (ns): supplies ramped from zero, then each forced level held before it is read
SUPPLY_NS = 2.0
LEVEL_NS = 4.0
# The trickle waits for the blanking after en (15 ns at ss), so the first level is held longer.
FIRST_LEVEL_NS = 30.0

# start transient (ns)
# The start from 0 at ss needs about 155 ns to pass 0.3 V, so the decisions enter the band later,
# and the run goes on past the landing timer, about 80 ns at ss.
EN_NS = 3.0
EDGE_NS = 0.2
ABOVE_NS = 181.0
BELOW_NS = 171.0
BACK_NS = 5.0
LANDING_READ_NS = (1.0, 11.0)
END_NS = 300.0
FAST_UP_V = (0.1, 0.3)
FAST_DOWN_DROP_V = (0.1, 0.25)

# wake: the latch sets inside the band, then en is low with the decisions below
WAKE_VTAIL_V = 0.4
SLEEP_NS = 90.0
WAKE_NS = 110.0

# a landing slope above this share of the start slew means the start current did not stop
LATCHED_SHARE = 0.5

TAIL_GATE = "nmos_slvt nfin=80 l=40n asej=7.344e-14 adej=7.344e-14 psej=2.228e-06 pdej=2.228e-06"


def grid(low, high):
    """Levels from low to high in LEVEL_STEP_V steps, high included."""
    count = int(math.floor((high - low) / LEVEL_STEP_V + 1e-9))
    points = [round(low + LEVEL_STEP_V * index, 4) for index in range(count + 1)]
    if high - points[-1] > 1e-6:
        points.append(round(high, 4))
    return points


def slew_levels(vdd):
    return grid(SLEW_LOW_V, vdd - SLEW_HEADROOM_V)


def held_levels(vdd):
    return grid(HELD_LOW_V, vdd - HELD_HEADROOM_V)


def tail_gates(prefix, node):
    return "\n".join(f"N{prefix}{index} 0 {node} 0 0 {TAIL_GATE}" for index in range(3))


def pwl(rail, start_high, edges):
    """PWL text of a rail-to-rail signal that toggles at each edge time (ns)."""
    level = rail if start_high else 0.0
    points = [f"0 {level:g}"]
    for edge in edges:
        points.append(f"{edge:g}n {level:g}")
        level = 0.0 if level else rail
        points.append(f"{edge + EDGE_NS:g}n {level:g}")
    return "pwl(" + " ".join(points) + ")"


def references(header, netlist, vdd):
    """Deck head shared by both runs: corner, cells, supply and the bias references."""
    return f"""* amp_pump slews, start and hold
.include {header}
.include {netlist}
vsupply vdd 0 pwl(0 0 {SUPPLY_NS}n {vdd:g})

* ideal 10 uA references into the bias cell's diodes
* The bias cell's own operating point fails at ff beside several pump copies, and the pump's figures
* are taken against its nominal currents.
Ibn 0 vbn pwl(0 0 {SUPPLY_NS}n 10u)
Nbn vbn vbn 0 0 nmos_lvt nfin=2 l=40n
Ibp vbp 0 pwl(0 0 {SUPPLY_NS}n 10u)
Nbp vbp vbp vdd vdd pmos_lvt nfin=2 l=40n
vhigh high 0 pwl(0 0 {SUPPLY_NS}n {vdd:g})
"""


def sweep_levels(vdd):
    """Forced vtail levels of the hold run, every slew and held level once, lowest first."""
    return sorted(set(slew_levels(vdd)) | set(held_levels(vdd)))


def level_time_ns(index):
    """End of the flat part of the index-th forced level, where the currents are read."""
    return SUPPLY_NS + FIRST_LEVEL_NS + index * LEVEL_NS


def hold_deck(header, netlist, vdd):
    """Hold path with vtail forced in steps and the start mode off, read at the end of each step.

    A transient from zero takes the place of a dc sweep, whose operating point fails at ff.
    """
    levels = sweep_levels(vdd)
    points = ["0 0", f"{SUPPLY_NS}n {levels[0]}"]
    for index, level in enumerate(levels):
        if index:
            begin = level_time_ns(index - 1)
            points.append(f"{begin + EDGE_NS:g}n {level}")
        points.append(f"{level_time_ns(index):g}n {level}")
    measures = []
    for index, level in enumerate(slew_levels(vdd)):
        at = level_time_ns(levels.index(level))
        measures.append(f"meas tran rise_{index} find i(vsenserise) at={at:g}n")
        measures.append(f"meas tran fall_{index} find i(vsensefall) at={at:g}n")
    for index, level in enumerate(held_levels(vdd)):
        at = level_time_ns(levels.index(level))
        measures.append(f"meas tran heldlow_{index} find i(vsenseheldlow) at={at:g}n")
        measures.append(f"meas tran heldhigh_{index} find i(vsenseheldhigh) at={at:g}n")
        measures.append(f"meas tran inband_{index} find i(vsenseinband) at={at:g}n")
    stop = level_time_ns(len(levels) - 1) + LEVEL_NS / 2
    return references(header, netlist, vdd) + f"""
vforce forced 0 pwl({" ".join(points)})
vsenserise forced rise 0
vsensefall forced fall 0
vsenseheldlow forced heldlow 0
vsenseheldhigh forced heldhigh 0
vsenseinband forced inband 0
Xrise 0 0 0 high 0 vbn vbp rise vdd 0 amp_pump
{tail_gates("rise", "rise")}
Xfall high high 0 high 0 vbn vbp fall vdd 0 amp_pump
{tail_gates("fall", "fall")}
Xheldlow 0 0 high high 0 vbn vbp heldlow vdd 0 amp_pump
{tail_gates("heldlow", "heldlow")}
Xheldhigh high high high high 0 vbn vbp heldhigh vdd 0 amp_pump
{tail_gates("heldhigh", "heldhigh")}
Xinband 0 high 0 high 0 vbn vbp inband vdd 0 amp_pump
{tail_gates("inband", "inband")}

.control
tran 0.01n {stop:g}n uic
{chr(10).join(measures)}
.endc
.end
"""


def start_deck(header, netlist, vdd):
    """Starts from vtail at 0 and at vdd, en rising once the supplies are up, and the wake.

    The largest step is 5 ps, because at ff a 10 ps step stopped at the end of the blanking.
    """
    half = vdd / 2
    low_trig, low_targ = FAST_UP_V
    high_trig, high_targ = (vdd - drop for drop in FAST_DOWN_DROP_V)
    first, last = LANDING_READ_NS
    measures = [
        f"meas tran fast_up trig v(startlow) val={low_trig} rise=1 targ v(startlow) val={low_targ} rise=1",
        f"meas tran fast_down trig v(starthigh) val={high_trig:.4f} fall=1 "
        f"targ v(starthigh) val={high_targ:.4f} fall=1",
        f"meas tran blank trig v(en) val={half:.4f} rise=1 targ v(xlow.ready) val={half:.4f} rise=1",
        f"meas tran landlow_begin find v(startlow) at={ABOVE_NS + BACK_NS + first}n",
        f"meas tran landlow_end find v(startlow) at={ABOVE_NS + BACK_NS + last}n",
        f"meas tran landhigh_begin find v(starthigh) at={BELOW_NS + BACK_NS + first}n",
        f"meas tran landhigh_end find v(starthigh) at={BELOW_NS + BACK_NS + last}n",
        f"meas tran landing_low trig v(xlow.entered) val={half:.4f} rise=1 targ v(xlow.started) val={half:.4f} rise=1",
        f"meas tran landing_high trig v(xhigh.entered) val={half:.4f} rise=1 "
        f"targ v(xhigh.started) val={half:.4f} rise=1",
        f"meas tran entered_low when v(xlow.entered)={half:.4f} rise=1",
        f"meas tran entered_high when v(xhigh.entered)={half:.4f} rise=1",
        f"meas tran wake_blank trig v(enwake) val={half:.4f} rise=2 targ v(xwake.ready) val={half:.4f} rise=2",
        f"meas tran wake_sleep find v(wake) at={SLEEP_NS}n",
        f"meas tran wake_ready find v(wake) when v(xwake.ready)={half:.4f} rise=2",
        f"meas tran wake_set when v(xwake.entered)={half:.4f} rise=1",
    ]
    return references(header, netlist, vdd) + f"""
ven en 0 {pwl(vdd, False, [EN_NS])}
venwake enwake 0 {pwl(vdd, False, [EN_NS, SLEEP_NS, WAKE_NS])}
vdeclow declow 0 {pwl(vdd, False, [ABOVE_NS, ABOVE_NS + BACK_NS])}
vdechigh dechigh 0 {pwl(vdd, True, [BELOW_NS, BELOW_NS + BACK_NS])}
vdecwake decwake 0 {pwl(vdd, True, [SLEEP_NS])}
Xlow 0 declow 0 en high vbn vbp startlow vdd 0 amp_pump
{tail_gates("startlow", "startlow")}
Xhigh dechigh high 0 en high vbn vbp starthigh vdd 0 amp_pump
{tail_gates("starthigh", "starthigh")}
Xwake 0 decwake 0 enwake high vbn vbp wake vdd 0 amp_pump
{tail_gates("wake", "wake")}
.ic v(startlow)=0 v(starthigh)={vdd:g} v(wake)={WAKE_VTAIL_V}

.control
tran 0.005n {END_NS}n uic
{chr(10).join(measures)}
.endc
.end
"""


def positive(value, name, run_name):
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"run {run_name}: {name} reads {value}, not a positive number")
    return value


def slews(values, vdd, cscale, run_name):
    """Up and down hold slews in mV/ns at each slew level, lowest first."""
    capacitance = CHOLD * cscale
    up, down = [], []
    for index in range(len(slew_levels(vdd))):
        # current leaves the forcing source when the pump sinks, so the up current reads negative
        rise = -need(values, f"rise_{index}", run_name)
        fall = need(values, f"fall_{index}", run_name)
        up.append(positive(rise, f"rise_{index}", run_name) / capacitance * 1e-6)
        down.append(positive(fall, f"fall_{index}", run_name) / capacitance * 1e-6)
    return up, down


def worst_ratio(up, down):
    if len(up) != len(down) or not up:
        raise BenchError("up and down slews must be given at the same levels")
    return max(max(rise / fall, fall / rise) for rise, fall in zip(up, down))


def interval_slew(values, name, span_v, run_name):
    """mV/ns from a trig-targ interval in seconds over span_v."""
    return span_v / positive(need(values, name, run_name), name, run_name) * 1e-6


def droop_mv(values, vdd, cscale, run_name, sides=("heldlow", "heldhigh")):
    leakage = []
    for index in range(len(held_levels(vdd))):
        for side in sides:
            value = need(values, f"{side}_{index}", run_name)
            if not math.isfinite(value):
                raise BenchError(f"run {run_name}: {side}_{index} reads {value}")
            leakage.append(abs(value))
    return max(leakage) * HOLD_S / (CHOLD * cscale) * 1e3


def landing_slew(values, side, run_name):
    """mV/ns over the landing read window, the start latch set and the decisions outside the band again."""
    begin = need(values, f"land{side}_begin", run_name)
    end = need(values, f"land{side}_end", run_name)
    first, last = LANDING_READ_NS
    return positive(abs(end - begin), f"land{side}", run_name) / ((last - first) * 1e-9) * 1e-6


def landing_time(values, side, run_name):
    """Landing time in s, refused when the landing read window does not lie inside it."""
    landing = positive(need(values, f"landing_{side}", run_name), f"landing_{side}", run_name)
    entered = need(values, f"entered_{side}", run_name)
    given = (ABOVE_NS if side == "low" else BELOW_NS) * 1e-9
    if abs(entered - given) > BACK_NS * 1e-9:
        raise BenchError(f"run {run_name}: the {side} start latch set at {entered * 1e9:.2f} ns, not as the "
                         f"decisions entered the band at {given * 1e9:g} ns")
    if landing < (BACK_NS + LANDING_READ_NS[1]) * 1e-9:
        raise BenchError(f"run {run_name}: the {side} landing ends {landing * 1e9:.2f} ns after the latch sets, "
                         "inside its read window")
    return landing


def wake_figures(values, run_name):
    """Blanking after wake in ns and vtail's move in mV from sleep to the end of that blanking."""
    blank = positive(need(values, "wake_blank", run_name), "wake_blank", run_name)
    if not need(values, "wake_set", run_name) < SLEEP_NS * 1e-9:
        raise BenchError(f"run {run_name}: the wake pump's latch did not set before it slept")
    move = need(values, "wake_ready", run_name) - need(values, "wake_sleep", run_name)
    if not math.isfinite(move):
        raise BenchError(f"run {run_name}: the wake move reads {move}")
    return blank * 1e9, move * 1e3


def figures(folder, header, netlist, vdd, cscale):
    name = "amp_pump"
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    values = run(workdir, "hold", hold_deck(header, netlist, vdd))
    values.update(run(workdir, "start", start_deck(header, netlist, vdd)))
    up, down = slews(values, vdd, cscale, name)
    fast_up = interval_slew(values, "fast_up", FAST_UP_V[1] - FAST_UP_V[0], name)
    fast_down = interval_slew(values, "fast_down", FAST_DOWN_DROP_V[1] - FAST_DOWN_DROP_V[0], name)
    landing = {}
    for side, fast in (("low", fast_up), ("high", fast_down)):
        landing[side] = landing_slew(values, side, name)
        if landing[side] > LATCHED_SHARE * fast:
            raise BenchError(f"run {name}: the start from vtail {side} kept its start current "
                             "after the latch set")
    wake_blank, wake_move = wake_figures(values, name)
    return {
        "pump_up_mv_per_ns": max(up),
        "pump_down_mv_per_ns": max(down),
        "pump_slew_ratio": worst_ratio(up, down),
        "pump_landing_up_mv_per_ns": landing["low"],
        "pump_landing_down_mv_per_ns": landing["high"],
        "pump_landing_mv_per_ns": min(landing.values()),
        "pump_landing_ns": max(landing_time(values, side, name) for side in ("low", "high")) * 1e9,
        "pump_start_mv_per_ns": min(fast_up, fast_down),
        "pump_blank_ns": positive(need(values, "blank", name), "blank", name) * 1e9,
        "pump_wake_blank_ns": wake_blank,
        "pump_wake_mv": abs(wake_move),
        "vtail_droop_mv": droop_mv(values, vdd, cscale, name),
        "inband_droop_mv": droop_mv(values, vdd, cscale, name, ("inband",)),
    }
