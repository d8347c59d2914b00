"""Phase buffer and bias cell bench: duty cycle, delay, power, input capacitance, input-referred offset over
20 mismatch seeds and bias start-up."""
import math
import os
import statistics
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mismatch  # noqa: E402
import ngspice_run as ng  # noqa: E402

INVERTER = "INVx4_ASAP7_75t_R"
# the ring's outputs: cm_feedback holds their common mode at 0.72 of vdd (0.504, 0.479 and 0.529 V at
# tt, ss and ff), each side swings 100 mV about it (200 mV differential peak), behind the stage's
# 450 ohm load resistor, which spreads with rscale
COMMON_MODE_SHARE = 0.72
COMMON_MODE_SPREAD = 0.06
AMPLITUDE = 0.1
SOURCE_OHMS = "{450*rscale}"
WIRE_FF = 5
CYCLES = 8
MEASURED_CYCLES = 4
LOAD_FINS = 96

# input-referred offset: a slow ramp of the differential input at the ring's common mode, one
# buffer copy a seed (every device of the buffer offset, the bias cell nominal) and one without;
# a dc sweep of all the copies stalled on the bias cell's operating point at some input steps; the
# ramp spans 50 mV either side, because a seed of the 24-fin buffer reached 20 mV at ss
OFFSET_SEEDS = list(range(20))
OFFSET_SPAN = 0.05
OFFSET_RATE = 2e6
OFFSET_START = 2e-9
# a run that stops with timestep too small is retaken at half the step, because 40 ps stopped at tt and ff
OFFSET_STEP = 20e-12

# edge timing of the same copies at 5 GHz: a mismatch moves an edge through the offset and through
# the delay, which at 5 GHz spreads more than the offset alone says (0.29 degrees a mV); every copy's
# shift has settled by the second rising edge, so three edges after 0.4 ns are read
EDGE_HZ = 5e9
EDGE_STOP = 1.0e-9
EDGE_WINDOW = 0.6e-9


def header(kit):
    return (f".include {HEADER}\n.include {NETLIST}\n.include {kit}\n")


def bias_deck(kit, mode):
    # power-up ramps vdd with en tied high; enable holds en low, then raises it
    if mode == "powerup":
        supply = "Vddb vddb 0 pwl(0 0 1n {vdd})\nVen en 0 pwl(0 0 1n {vdd})\n"
        start = 1e-9
    else:
        supply = "Vddb vddb 0 {vdd}\nVen en 0 pwl(0 0 2n 0 2.02n {vdd})\n"
        start = 2e-9
    deck = f"""bias {mode}
{header(kit)}
{supply}
Xbias en vbn vbp vddb 0 bias

* mirror loads standing for the consumers' gates
Vload vload 0 {{vdd}}
Nload_n vload vbn 0 0 nmos_lvt nfin={LOAD_FINS} l=40n
Nload_p 0 vbp vload vload pmos_lvt nfin={LOAD_FINS} l=40n

* 2-fin probe mirror at half supply
Vprobe probe 0 {{vdd/2}}
Nprobe probe vbn 0 0 nmos_lvt nfin=2 l=40n

.tran 20p 80n
.control
set wr_singlescale
run
wrdata bias_{mode}.dat v(vbn)
meas tran ibias avg i(vprobe) from=70n to=80n
meas tran ibias_supply avg i(vddb) from=70n to=80n
.endc
.end
"""
    return deck, start


def start_time(times, values, start):
    final = values[-1]
    band = 0.02 * abs(final)
    settled = start
    for instant, value in zip(times, values):
        if instant > start and abs(value - final) > band:
            settled = instant
    return settled - start


def buffer_deck(kit, name, frequency, common_mode):
    period = 1 / frequency
    stop = CYCLES * period
    step = min(2e-12, period / 60)
    deck = f"""buffer {name}
{header(kit)}
Vdd vdd 0 {{vdd}}
Vddbuf vddbuf 0 {{vdd}}
Vddload vddload 0 {{vdd}}
Ven en 0 {{vdd}}
Xbias en vbn vbp vdd 0 bias

* ring outputs through their source resistance
Vsp sp 0 sin({common_mode} {AMPLITUDE} {frequency} 0 0 0)
Vsn sn 0 sin({common_mode} {AMPLITUDE} {frequency} 0 0 180)
Rsp sp inp {SOURCE_OHMS}
Rsn sn inn {SOURCE_OHMS}

Xbuffer inp inn out en vbn vddbuf 0 cml2cmos
Xload 0 vddload out lane {INVERTER}
Cwire out 0 {WIRE_FF}f

.tran 0.5p {stop} 0 {step}
.control
set wr_singlescale
run
wrdata {name}.dat v(inp)-v(inn) v(out)
meas tran ibuf avg i(vddbuf) from={stop - MEASURED_CYCLES * period} to={stop}
.endc
.end
"""
    return deck


def crossings(times, values, level):
    rising, falling = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            instant = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            (rising if after >= 0 else falling).append(instant)
    return rising, falling


def buffer_figures(name, frequency, common_mode, kit):
    period = 1 / frequency
    values = ng.run(FOLDER, name, buffer_deck(kit, name, frequency, common_mode))
    current = -ng.need(values, "ibuf", name)
    times, differential, out = ng.read_columns(os.path.join(FOLDER, name + ".dat"), name)
    window = times[-1] - MEASURED_CYCLES * period
    in_rise, in_fall = crossings(times, differential, 0.0)
    out_rise, out_fall = crossings(times, out, VDD / 2)
    out_rise = [edge for edge in out_rise if edge > window]
    out_fall = [edge for edge in out_fall if edge > window]
    if len(out_rise) < MEASURED_CYCLES // 2 or len(out_fall) < MEASURED_CYCLES // 2:
        return None

    # duty from each rising edge to the next falling edge
    highs = []
    for rise in out_rise:
        later = [fall for fall in out_fall if fall > rise]
        if later:
            highs.append(later[0] - rise)
    if not highs:
        return None
    duty = 100 * sum(highs) / len(highs) / period

    # delay from the last input crossing of the same direction
    delays = []
    for outputs, inputs in ((out_rise, in_rise), (out_fall, in_fall)):
        for edge in outputs:
            earlier = [instant for instant in inputs if instant < edge]
            if earlier:
                delays.append(edge - earlier[-1])
    delay = sum(delays) / len(delays)
    return duty, delay * 1e12, current * VDD * 1e6


def input_capacitance(kit):
    frequency = 5e9
    deck = f"""buffer cin
{header(kit)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xbias en vbn vbp vdd 0 bias
Vsp inp 0 dc {COMMON_MODE} ac 1
Vsn sn 0 dc {COMMON_MODE}
Rsn sn inn {SOURCE_OHMS}
Xbuffer inp inn out en vbn vdd 0 cml2cmos
Xload 0 vdd out lane {INVERTER}
Cwire out 0 {WIRE_FF}f
.control
ac lin 1 {frequency} {frequency}
let cin = -imag(i(vsp)) / (2 * pi * {frequency})
print cin
.endc
.end
"""
    values = ng.run(FOLDER, "cin", deck)
    return ng.need(values, "cin", "cin") * 1e15


def disabled_state(kit):
    deck = f"""buffer off
{header(kit)}
Vdd vdd 0 {{vdd}}
Vddbuf vddbuf 0 {{vdd}}
Ven en 0 0
Xbias en vbn vbp vdd 0 bias
Vsp inp 0 {COMMON_MODE + AMPLITUDE}
Vsn inn 0 {COMMON_MODE - AMPLITUDE}
Xbuffer inp inn out en vbn vddbuf 0 cml2cmos
Xload 0 vdd out lane {INVERTER}
.control
op
let off_out = v(out)
let off_vbn = v(vbn)
let off_vbp_drop = {VDD} - v(vbp)
let off_current = -(i(vdd) + i(vddbuf))
print off_out off_vbn off_vbp_drop off_current
.endc
.end
"""
    values = ng.run(FOLDER, "off", deck)
    return [ng.need(values, name, "off") for name in ("off_out", "off_vbn", "off_vbp_drop", "off_current")]


def offset_netlist(netlist_text, seeds):
    """Copies of cml2cmos: buffer_nominal without offsets and buffer_seedN with seed N's offsets."""
    mismatch.check_seeds(seeds)
    definitions = mismatch.subcircuits(netlist_text)
    if "cml2cmos" not in definitions:
        raise ng.BenchError("the cell netlist holds no cml2cmos subcircuit")
    out = []
    mismatch.unique_copy(definitions, "cml2cmos", "buffer_nominal", None, out)
    for seed in seeds:
        mismatch.unique_copy(definitions, "cml2cmos", f"buffer_seed{seed}", mismatch.seeded_offset(seed), out)
    return "\n\n".join(out) + "\n"


def offset_names(seeds):
    return ["nominal"] + [f"seed{seed}" for seed in seeds]


def offset_deck(kit, copies, names, common_mode, vbn, run_name="offset", step=OFFSET_STEP):
    """Every copy on the same differential input v(inp) - v(inn) = v(vd), ramped at the common mode.

    The supply, the enable and vbn (the bias cell's own level, from its run) rise from zero in the
    first OFFSET_START, so the deck starts from all nodes at zero rather than from an operating point,
    which ngspice did not find at ff with the bias cell and 21 copies. At OFFSET_RATE (2 mV/ns) a
    delay of 50 ps reads as 0.1 mV, the same for every copy."""
    ramp = 2 * OFFSET_SPAN / OFFSET_RATE
    start = OFFSET_START
    lines = []
    for name in names:
        lines.append(f"X{name} inp inn out_{name} en vbn vdd 0 buffer_{name}")
        lines.append(f"Xload_{name} 0 vdd out_{name} lane_{name} {INVERTER}")
        lines.append(f"Cwire_{name} out_{name} 0 {WIRE_FF}f")
    outputs = " ".join(f"v(out_{name})" for name in names)
    return f"""buffer {run_name}
{header(kit)}.include {copies}
Vdd vdd 0 pwl(0 0 0.5n {{vdd}})
Ven en 0 pwl(0 0 0.5n {{vdd}})
Vbn vbn 0 pwl(0 0 0.5n {vbn:.6g})
Vcm cm 0 pwl(0 0 0.5n {common_mode})
Vd vd 0 pwl(0 0 0.5n {-OFFSET_SPAN} {start:.6g} {-OFFSET_SPAN} {start + ramp:.6g} {OFFSET_SPAN})
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
{chr(10).join(lines)}
.control
set wr_singlescale
tran 10p {start + ramp:.6g} 0 {step:.4g}
wrdata {run_name}.dat v(vd) {outputs}
.endc
.end
"""


def input_offset(differential, out, level, name):
    """Differential input at which out crosses level; out must cross once, either way."""
    if len(differential) != len(out) or len(out) < 2:
        raise ng.BenchError(f"run offset: {name} has {len(differential)} inputs and {len(out)} outputs")
    for value in list(differential) + list(out):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ng.BenchError(f"run offset: {name} holds a value that is not a finite number: {value!r}")
    found = []
    for index in range(1, len(out)):
        before, after = out[index - 1] - level, out[index] - level
        if (before < 0) != (after < 0):
            found.append(differential[index - 1]
                         + (differential[index] - differential[index - 1]) * before / (before - after))
    if len(found) != 1:
        raise ng.BenchError(f"run offset: the output of {name} crosses {level:.3g} V {len(found)} times between "
                            f"{differential[0] * 1e3:.1f} and {differential[-1] * 1e3:.1f} mV of input, once is needed")
    return found[0]


def offset_spread(offsets):
    """Sample standard deviation over the seeds and the largest offset either side."""
    if len(offsets) < 2:
        raise ng.BenchError(f"{len(offsets)} offsets, at least 2 are needed for a spread")
    return statistics.stdev(offsets), max(offsets, key=abs)


def read_offsets(path, names, level):
    """Each copy's offset from the ramp's wrdata file: time, v(vd), then one output a copy."""
    columns = ng.read_columns(path, "offset")
    if len(columns) != len(names) + 2:
        raise ng.BenchError(f"run offset: {os.path.basename(path)} has {len(columns)} columns, "
                            f"{len(names) + 2} expected")
    times, differential = columns[0], columns[1]
    ramp = [index for index, instant in enumerate(times) if instant > OFFSET_START]
    differential = [differential[index] for index in ramp]
    return {name: input_offset(differential, [columns[index + 2][k] for k in ramp], level, name)
            for index, name in enumerate(names)}


def offset_figures(kit, netlist_path, common_mode, vbn):
    with open(netlist_path) as source:
        netlist_text = source.read()
    copies = os.path.join(FOLDER, "offset_copies.sp")
    with open(copies, "w") as out:
        out.write(offset_netlist(netlist_text, OFFSET_SEEDS))
    names = offset_names(OFFSET_SEEDS)
    run_name, _ = ng.run_retaken(FOLDER, "offset", lambda name, step: offset_deck(
        kit, copies, names, common_mode, vbn, name, step), OFFSET_STEP)
    offsets = read_offsets(os.path.join(FOLDER, run_name + ".dat"), names, VDD / 2)
    sigma, worst = offset_spread([offsets[name] for name in names[1:]])
    with open(os.path.join(FOLDER, "offset.csv"), "w") as table:
        table.write("copy,offset_mv\n")
        for name in names:
            table.write(f"{name},{offsets[name] * 1e3:.4f}\n")
    return offsets["nominal"], sigma, worst


def edge_deck(kit, copies, names, common_mode):
    """Every copy behind its own source resistors on the same 5 GHz ring-like sinusoids."""
    lines = []
    for name in names:
        lines.append(f"Rp_{name} sp inp_{name} {SOURCE_OHMS}")
        lines.append(f"Rn_{name} sn inn_{name} {SOURCE_OHMS}")
        lines.append(f"X{name} inp_{name} inn_{name} out_{name} en vbn vdd 0 buffer_{name}")
        lines.append(f"Xload_{name} 0 vdd out_{name} lane_{name} {INVERTER}")
        lines.append(f"Cwire_{name} out_{name} 0 {WIRE_FF}f")
    outputs = " ".join(f"v(out_{name})" for name in names)
    return f"""buffer edges
{header(kit)}.include {copies}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xbias en vbn vbp vdd 0 bias
Vsp sp 0 sin({common_mode} {AMPLITUDE} {EDGE_HZ} 0 0 0)
Vsn sn 0 sin({common_mode} {AMPLITUDE} {EDGE_HZ} 0 0 180)
{chr(10).join(lines)}
.control
set wr_singlescale
tran 0.5p {EDGE_STOP:.6g} 0 1p
wrdata edges.dat {outputs}
.endc
.end
"""


def edge_shifts(times, outputs, level, start):
    """Each copy's mean rising-edge time after start less the nominal's (the first output), in seconds."""
    means = {}
    count = None
    for name, values in outputs.items():
        try:
            edges = [edge for edge in measure.crossings(times, values, level, "rise") if edge > start]
        except ValueError as error:
            raise ng.BenchError(f"run edges: {name}: {error}")
        if count is None:
            count = len(edges)
            if count < 2:
                raise ng.BenchError(f"run edges: {name} has {count} rising edges after {start * 1e9:.2f} ns")
        if len(edges) != count:
            raise ng.BenchError(f"run edges: {name} has {len(edges)} rising edges after {start * 1e9:.2f} ns, "
                                f"the first copy {count}")
        means[name] = sum(edges) / count
    first = next(iter(means.values()))
    return {name: mean - first for name, mean in means.items()}


def edge_figures(kit, common_mode):
    copies = os.path.join(FOLDER, "offset_copies.sp")
    names = offset_names(OFFSET_SEEDS)
    ng.run(FOLDER, "edges", edge_deck(kit, copies, names, common_mode))
    columns = ng.read_columns(os.path.join(FOLDER, "edges.dat"), "edges")
    if len(columns) != len(names) + 1:
        raise ng.BenchError(f"run edges: edges.dat has {len(columns)} columns, {len(names) + 1} expected")
    shifts = edge_shifts(columns[0], dict(zip(names, columns[1:])), VDD / 2, EDGE_STOP - EDGE_WINDOW)
    sigma, worst = offset_spread([shifts[name] for name in names[1:]])
    with open(os.path.join(FOLDER, "edges.csv"), "w") as table:
        table.write("copy,rise_shift_ps\n")
        for name in names[1:]:
            table.write(f"{name},{shifts[name] * 1e12:.4f}\n")
    return sigma, worst


def main():
    kit = ng.kit_cells(FOLDER, [INVERTER])
    figures = {}

    # bias start-up from en and from power-up
    for mode in ("enable", "powerup"):
        deck, start = bias_deck(kit, mode)
        values = ng.run(FOLDER, "bias_" + mode, deck)
        times, vbn = ng.read_columns(os.path.join(FOLDER, f"bias_{mode}.dat"), "bias_" + mode)
        if vbn[-1] < 0.1:
            raise ng.BenchError(f"run bias_{mode}: vbn stayed at {vbn[-1]:.3f} V, the bias did not start")
        figures[f"bias_{mode}_ns"] = start_time(times, vbn, start) * 1e9
        if mode == "enable":
            figures["ibias_ua"] = -ng.need(values, "ibias", "bias_enable") * 1e6
            figures["bias_power_uw"] = -ng.need(values, "ibias_supply", "bias_enable") * VDD * 1e6
            figures["vbn_v"] = vbn[-1]

    # buffer at 5 GHz and at the ends of the range
    result = buffer_figures("buffer_5g", 5e9, COMMON_MODE, kit)
    if result is None:
        raise ng.BenchError("run buffer_5g: the output does not toggle")
    figures["duty_pct"], figures["delay_ps"], figures["power_uw"] = result
    result = buffer_figures("buffer_1g8", 1.8e9, COMMON_MODE, kit)
    if result is None:
        raise ng.BenchError("run buffer_1g8: the output does not toggle")
    figures["duty_low_pct"] = result[0]
    for frequency in (6.6e9, 6.0e9, 5.5e9):
        name = f"buffer_{frequency / 1e9:.1f}".replace(".", "g")
        result = buffer_figures(name, frequency, COMMON_MODE, kit)
        if result is not None:
            figures["duty_high_pct"] = result[0]
            figures["duty_high_ghz"] = frequency / 1e9
            break
    else:
        raise ng.BenchError("run buffer_5g5: the output does not toggle at 5.5 GHz or above")

    # common mode 60 mV either side of the ring's at 5 GHz
    figures["common_mode_v"] = COMMON_MODE
    for common_mode, label in ((COMMON_MODE - COMMON_MODE_SPREAD, "cmlow"), (COMMON_MODE + COMMON_MODE_SPREAD, "cmhigh")):
        result = buffer_figures("buffer_" + label, 5e9, common_mode, kit)
        if result is None:
            raise ng.BenchError(f"run buffer_{label}: the output does not toggle")
        figures[f"duty_{label}_pct"], figures[f"delay_{label}_ps"], _ = result

    figures["cin_ff"] = input_capacitance(kit)

    # input-referred offset over the seeds at the ring's common mode
    nominal, sigma, worst = offset_figures(kit, NETLIST, COMMON_MODE, figures["vbn_v"])
    figures["offset_sigma_mv"], figures["offset_nominal_mv"], figures["offset_worst_mv"] = (
        sigma * 1e3, nominal * 1e3, worst * 1e3)
    sigma, worst = edge_figures(kit, COMMON_MODE)
    figures["edge_sigma_ps"], figures["edge_worst_ps"] = sigma * 1e12, worst * 1e12
    figures["edge_sigma_deg"] = sigma * EDGE_HZ * 360

    # disabled state with the input held high
    out, vbn, vbp_drop, current = disabled_state(kit)
    figures["off_out_mv"], figures["off_vbn_mv"], figures["off_vbp_drop_mv"] = out * 1e3, vbn * 1e3, vbp_drop * 1e3
    figures["off_current_na"] = current * 1e9

    for name in ("duty_pct", "delay_ps", "duty_low_pct", "duty_high_pct", "duty_high_ghz",
                 "common_mode_v", "duty_cmlow_pct", "delay_cmlow_ps", "duty_cmhigh_pct", "delay_cmhigh_ps",
                 "power_uw", "cin_ff", "offset_sigma_mv", "offset_nominal_mv", "offset_worst_mv",
                 "edge_sigma_ps", "edge_sigma_deg", "edge_worst_ps", "ibias_ua", "vbn_v", "bias_power_uw", "bias_start_ns",
                 "bias_powerup_ns", "off_out_mv", "off_vbn_mv", "off_vbp_drop_mv", "off_current_na"):
        key = {"bias_start_ns": "bias_enable_ns"}.get(name, name)
        ng.report(name, figures[key])
    children = os.times()
    ng.report("cpu_s", time.process_time() + children.children_user + children.children_system)


if __name__ == "__main__":
    try:
        HEADER, NETLIST, FOLDER = ng.environment()
        VDD = ng.corner_value("vdd")
        COMMON_MODE = COMMON_MODE_SHARE * VDD
        main()
    except ng.BenchError as error:
        sys.exit(f"buffer: {error}")
