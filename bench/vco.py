"""vco bench: every band at five vctrl points with the amplitude loop running, the start from either rail,
the headroom with vtail at vdd, the tail's pull and the loop's chatter, all through bench/vco.sp."""
import concurrent.futures
import os
import sys
import time

import measure
import oscillator
from ngspice_run import (ROOT, BenchError, collect, corner_value, environment, kit_cells, need,
                         read_columns, report, run, run_deck)

# the loop bench takes its oscillator runs from here
from oscillator import WORKERS

DECK = os.path.join(ROOT, "bench", "vco.sp")
PARENT = os.path.join(ROOT, "spice", "vco.sp")
POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
VMID = 0.35
TARGET = oscillator.TARGET_AMPLITUDE
STEP_PS = float(os.environ.get("VCO_STEP_PS", 2.5))
SILENT_V = 0.020

# staircase timing (ns)
# the loop swings vtail about 12 mV and back within 26 ns of its release, whatever the preset
HOLD_NS = 2.0
FIRST_SETTLE_NS = 28.0
SETTLE_NS = 3.0
MEASURE_NS = 2.0
DRIFT_V = 0.0025

# start from a rail
START_LIMIT_NS = 400
START_CHECK_NS = 10
START_SPAN_NS = 20
START_WINDOW_NS = 2
TOLERANCE = 0.08

HEADROOM_NS = 6.0
PULL_V = 0.010
# long enough for cm_feedback to settle the lift gates from their initial value
PULL_NS = 16.0
CHATTER_NS = 50.0
CHATTER_FROM_NS = 30.0
TIMEOUT_S = 3600


class Context:
    def __init__(self, folder, header, netlist, kit, vdd, bias):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.kit = kit
        self.vdd = vdd
        self.bias = bias


def staircase(levels, first_ns, level_ns):
    """PWL text for vctrl holding each level in turn, and each level's (begin, end) in ns."""
    windows = []
    points = []
    begin = 0.0
    for index, level in enumerate(levels):
        end = begin + (first_ns if index == 0 else level_ns)
        points.append(f"{begin if index == 0 else begin + 0.02:.3f}n {level}")
        points.append(f"{end:.3f}n {level}")
        windows.append((begin, end))
        begin = end
    return "pwl(" + " ".join(points) + ")", windows


def settings(context, name, band, vtail, stop_ns, levels=(VMID,), release_ns=HOLD_NS, step_ps=STEP_PS,
             first_ns=None, level_ns=None, record_ns=0.0, settle_every_ns=0.0, settle_span_ns=0.0):
    """Text of run.sp for one run of bench/vco.sp, and each vctrl level's (begin, end) in ns."""
    source, windows = staircase(levels, first_ns or stop_ns, level_ns or stop_ns)
    initial = "\n".join(oscillator.ic_lines(oscillator.ring_initial(context.vdd, "xvco")))
    text = f"""* {name}
.include {context.header}
.include {context.netlist}
.include {context.kit}
.include {PARENT}
.param band={band} vtail_start={vtail:.5f} release={release_ns}n
.param vbn_start={context.bias[0]:.5f} vbp_start={context.bias[1]:.5f}
.param step={step_ps}p stop={stop_ns}n record={record_ns}n
.param settle_every={settle_every_ns}n settle_span={settle_span_ns}n target={TARGET} tolerance={TOLERANCE}
vcontrol vctrl 0 {source}
{initial}
.control
set wavefile=wave.txt
.endc
"""
    return text, windows


def spice(context, name, band, vtail, stop_ns, **options):
    """Writes run.sp for one run of bench/vco.sp, runs it and returns (columns, level windows in ns)."""
    workdir = os.path.join(context.folder, name)
    os.makedirs(workdir, exist_ok=True)
    text, windows = settings(context, name, band, vtail, stop_ns, **options)
    early = options.get("settle_every_ns", 0.0) > 0
    with open(os.path.join(workdir, "run.sp"), "w") as out:
        out.write(text)
    log_path = os.path.join(workdir, "vco.log")
    wave = os.path.join(workdir, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    # a start run's own pauses print "simulation interrupted"
    values = run_deck(workdir, name, DECK, log_path, TIMEOUT_S, allowed=("simulation interrupted",) if early else ())
    need(values, "supply", name)
    columns = read_columns(wave, name)
    if len(columns) != 6:
        raise BenchError(f"run {name}: {wave} holds {len(columns)} columns, 6 are expected")
    return columns, windows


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


def band_run(context, band, vtail):
    """One band at the five points as a staircase, each level measured over its last MEASURE_NS."""
    first = HOLD_NS + FIRST_SETTLE_NS + MEASURE_NS
    level = SETTLE_NS + MEASURE_NS
    stop = first + level * (len(POINTS) - 1)
    name = f"band{band}"
    columns, windows = spice(context, name, band, vtail, stop, levels=POINTS, first_ns=first,
                             level_ns=level)
    return [point(name, columns, end - MEASURE_NS, end) for _, end in windows]


def unsettled(results):
    """Points whose vtail drifts more than DRIFT_V over the measuring window."""
    return sum(abs(result[3]) > DRIFT_V for result in results)


def start_run(context, band, vtail, label):
    """Start from a preset vtail with the loop running, ended once the amplitude has settled."""
    name = f"start_band{band}_{label}"
    columns, _ = spice(context, name, band, vtail, START_LIMIT_NS, settle_every_ns=START_CHECK_NS,
                       settle_span_ns=START_SPAN_NS)
    times, plus, minus = columns[0], columns[1], columns[3]
    end = times[-1]
    try:
        settled = measure.amplitude_settle_time(times, plus, minus, TARGET, TOLERANCE, START_WINDOW_NS * 1e-9)
    except ValueError:
        settled = None
    _, amplitude, final, _ = point(name, columns, end * 1e9 - 10, end * 1e9 + 1)
    return {"settled": settled, "end": end, "amplitude": amplitude, "vtail": final}


def held_run(context, name, band, vctrl, vtail, stop_ns):
    """vtail held at its preset for the whole run, measured over the last MEASURE_NS."""
    columns, _ = spice(context, name, band, vtail, stop_ns, levels=(vctrl,), release_ns=stop_ns + 1)
    return point(name, columns, stop_ns - MEASURE_NS, stop_ns)


def hold_droop(folder, header, netlist, vdd, cscale):
    """vtail droop over 100 us of standby from the held pump's leakage, worst of either decision."""
    name = "hold_leakage"
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    deck = f"""* amp_pump holding
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
Xbias bias_en vbn vbp vdd 0 bias
vhold hold 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vheldlow heldlow 0 0.5
vheldhigh heldhigh 0 0.5
Xlow low hold vbn vbp heldlow vdd 0 amp_pump
Xhigh high hold vbn vbp heldhigh vdd 0 amp_pump
.control
op
let leak_low = i(vheldlow)
let leak_high = i(vheldhigh)
print leak_low leak_high
.endc
.end
"""
    values = run(workdir, name, deck)
    leakage = max(abs(need(values, "leak_low", name)), abs(need(values, "leak_high", name)))
    return leakage * 100e-6 / (2e-12 * cscale)


def amplitude_error(amplitude):
    return abs(amplitude / TARGET - 1) * 100


def sweep(context, pool, starts):
    """Every band's points with presets between the settled vtail of bands 0 and 15 from the vdd starts."""
    low, high = starts[0], starts[15]
    jobs = {}
    for band in range(16):
        vtail = low["vtail"] + (high["vtail"] - low["vtail"]) * band / 15
        jobs[band] = pool.submit(band_run, context, band, vtail)
    return collect(jobs)


def setup():
    started = time.process_time()
    header, netlist, folder = environment()
    vdd = corner_value("vdd")
    kit = kit_cells(folder, oscillator.KIT_CELLS)
    bias = oscillator.bias_point(folder, header, netlist, vdd, step_ps=STEP_PS)
    return started, Context(folder, header, netlist, kit, vdd, bias)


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


def main():
    started, context = setup()
    vdd = context.vdd
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # the vdd starts settle first and preset the band runs
        from_vdd = {band: pool.submit(start_run, context, band, vdd, "vdd") for band in (0, 15)}
        from_zero = {band: pool.submit(start_run, context, band, 0.0, "zero") for band in (0, 15)}
        from_vdd = collect(from_vdd)
        bands = sweep(context, pool, from_vdd)
        from_zero = collect(from_zero)

        # tuning table and band figures
        frequencies = []
        amplitude_errors = []
        ranges = []
        vtails = []
        ratios = []
        drifting = 0
        with open(os.path.join(context.folder, "tuning.csv"), "w") as table:
            table.write("band,vctrl_v,frequency_ghz,amplitude_mv,vtail_v\n")
            for band in range(16):
                results = bands[band]
                drifting += unsettled(results)
                found = []
                for vctrl, (frequency, amplitude, vtail, _) in zip(POINTS, results):
                    amplitude_errors.append(amplitude_error(amplitude))
                    vtails.append(vtail)
                    shown = "" if frequency is None else f"{frequency / 1e9:.4f}"
                    table.write(f"{band},{vctrl},{shown},{amplitude * 1e3:.1f},{vtail:.4f}\n")
                    if frequency is not None:
                        found.append((vctrl, frequency))
                frequencies += [frequency for _, frequency in found]
                ranges.append((min(f for _, f in found), max(f for _, f in found)) if len(found) >= 2 else None)
                if len(found) == len(POINTS):
                    gains = measure.local_gains([v for v, _ in found], [f for _, f in found])
                    try:
                        ratios.append(measure.gain_ratio(gains))
                    except ValueError as error:
                        raise BenchError(f"run band{band}: {error}")

        # headroom with vtail held at vdd, each band at its fastest point
        headroom_jobs = {}
        for band in range(16):
            results = bands[band]
            fastest = max(range(len(POINTS)), key=lambda index: results[index][0] or 0)
            headroom_jobs[band] = pool.submit(held_run, context, f"headroom_band{band}", band, POINTS[fastest], vdd,
                                              HEADROOM_NS)

        # tail pull and chatter at the point nearest 5 GHz
        centre, index = nearest_point(bands, 5e9)
        results = bands[centre]
        vtail = results[index][2]
        pull_jobs = {offset: pool.submit(held_run, context, f"pull_{'up' if offset > 0 else 'down'}", centre,
                                         POINTS[index], vtail + offset, PULL_NS) for offset in (-PULL_V, PULL_V)}
        chatter_job = pool.submit(spice, context, "chatter", centre, vtail, CHATTER_NS, levels=(POINTS[index],))
        headroom = collect(headroom_jobs)
        pulls = collect(pull_jobs)
        chatter_columns, _ = collect({"chatter": chatter_job})["chatter"]

    for offset, result in pulls.items():
        if result[0] is None:
            raise BenchError(f"run pull_{'up' if offset > 0 else 'down'}: the ring is silent")
    kvtail = (pulls[PULL_V][0] - pulls[-PULL_V][0]) / (2 * PULL_V)
    oscillating = [(v, result[0]) for v, result in zip(POINTS, results) if result[0] is not None]
    position = [v for v, _ in oscillating].index(POINTS[index])
    try:
        kvco = measure.gain_at([v for v, _ in oscillating], [f for _, f in oscillating], position)
    except ValueError as error:
        raise BenchError(f"run band{centre}: {error}")
    times, trace = chatter_columns[0], chatter_columns[5]
    try:
        ripple_frequency, ripple = measure.tone(times, trace, CHATTER_FROM_NS * 1e-9, times[-1])
        spur = measure.fm_spur_dbc(kvtail, ripple, ripple_frequency)
    except ValueError as error:
        raise BenchError(f"run chatter: {error}")
    droop = hold_droop(context.folder, context.header, context.netlist, vdd, corner_value("cscale"))

    start_errors = [amplitude_error(result["amplitude"]) for result in list(from_zero.values())
                    + list(from_vdd.values())]
    start_times = [result["end"] if result["settled"] is None else result["settled"]
                   for result in list(from_zero.values()) + list(from_vdd.values())]
    start_unsettled = sum(result["settled"] is None for result in list(from_zero.values()) + list(from_vdd.values()))

    if frequencies:
        report("fmin_ghz", measure.worst(frequencies, "min") / 1e9)
        report("fmax_ghz", measure.worst(frequencies, "max") / 1e9)
    report("overlap_min_pct", measure.overlap_with_silent_pct(ranges))
    report("amp_err_pct", measure.worst(amplitude_errors + start_errors, "max"))
    if ratios:
        report("kvco_ratio", measure.worst(ratios, "max"))
    report("kvtail_ratio", abs(kvtail / kvco))
    report("kvtail_ghz_per_v", kvtail / 1e9)
    report("kvco_centre_ghz_per_v", kvco / 1e9)
    report("headroom_mv", measure.worst([result[1] for result in headroom.values()], "min") * 1e3)
    report("vtail_margin_v", vdd - measure.worst(vtails, "max"))
    report("start_ns", measure.worst(start_times, "max") * 1e9)
    report("start_amp_err_pct", measure.worst(start_errors, "max"))
    report("start_unsettled", start_unsettled)
    report("chatter_spur_dbc", spur)
    report("chatter_mhz", ripple_frequency / 1e6)
    report("vtail_ripple_mv", 2 * ripple * 1e3)
    report("vtail_droop_mv", droop * 1e3)
    report("centre_band", centre)
    report("centre_vctrl_v", POINTS[index])
    report("silent_points", sum(error == 100 for error in amplitude_errors))
    report("unsettled_points", drifting)
    report("cpu_s", cpu_seconds(started))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"vco bench: {error}")
