#!/usr/bin/env python3
"""Charge pump DC match, leakage and offset with the pfd, loop filter step response."""
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import charge
import oscillator
from ngspice_run import BenchError, ROOT, collect, corner_value, environment, kit_cells, need, read_columns, report, run

CODES = (6, 31)
WINDOW = (0.25, 0.45)
STEP_UA = 10.0
PFD_CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
             "DFFASRHQNx1_ASAP7_75t_R")
OFFSET_CODE = 6
TABLE = os.path.join(ROOT, "model", "pump_table.txt")
CHARGE_VCTRL = (0.25, 0.35, 0.45)
# the bands in which the loop locks at 5 GHz at tt, ss and ff
LOCK_BANDS = (13, 14, 15)
WORKERS = max(1, int(os.environ.get("BENCH_WORKERS", 2)))
PERIOD = 3.2e-9
DELAY = 0.4e-9
EDGE = 15e-12
# the pump's nodes settle from zero within three reference cycles at ff, so the fourth is read
CYCLES = 4


def header_lines(header, netlist):
    return [f".include {header}", f".include {netlist}", ".option method=trap"]


def bias_and_supply(vdd):
    return [
        f"Vdd vdd 0 {vdd}",
        "Ibn vdd vbn 10u",
        "Nbn vbn vbn 0 0 nmos_lvt nfin=2 l=40n",
        "Ibp vbp 0 10u",
        "Nbp vbp vbp vdd vdd pmos_lvt nfin=2 l=40n",
    ]


def pump_deck(header, netlist, vdd, code, up, dn, en, sweep, data):
    bits = [vdd if code >> k & 1 else 0 for k in range(5)]
    lines = ["* charge pump dc"] + header_lines(header, netlist) + bias_and_supply(vdd)
    lines += [
        f"Vup up 0 {vdd if up else 0}",
        f"Vupb upb 0 {0 if up else vdd}",
        f"Vdn dn 0 {vdd if dn else 0}",
        f"Vdnb dnb 0 {0 if dn else vdd}",
        f"Ven en 0 {vdd if en else 0}",
    ]
    lines += [f"Vc{k} c{k} 0 {bits[k]}" for k in range(5)]
    lines += [
        "Vout vcp 0 0.35",
        "Xcp up upb dn dnb c0 c1 c2 c3 c4 en vbn vbp vcp vdd 0 charge_pump",
        ".control",
        "set wr_singlescale",
    ]
    if sweep:
        lines += [f"dc Vout {WINDOW[0]} {WINDOW[1]} 0.01", f"wrdata {data} i(Vout)"]
    else:
        lines += ["op", "print i(Vout) i(Vdd)"]
        lines += ["echo \"iout_op = $&i(Vout)\"", "echo \"idd_op = $&i(Vdd)\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(header, netlist, cells, vdd):
    bits = [vdd if OFFSET_CODE >> k & 1 else 0 for k in range(5)]
    high = PERIOD / 2 - EDGE
    start = DELAY + (CYCLES - 1) * PERIOD - PERIOD / 4
    lines = ["* pfd and pump with aligned edges", f".include {header}", f".include {cells}",
             f".include {netlist}", f".include {os.path.join(ROOT, 'spice', 'pfd.sp')}", ".option method=trap"]
    lines += bias_and_supply(vdd)
    lines += [
        f"Ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        f"Vref sref 0 pulse(0 {vdd} {DELAY} {EDGE} {EDGE} {high} {PERIOD})",
        "Rref sref ref 100",
        f"Vfb sfb 0 pulse(0 {vdd} {DELAY} {EDGE} {EDGE} {high} {PERIOD})",
        "Rfb sfb fb 100",
    ]
    lines += [f"Vc{k} c{k} 0 {bits[k]}" for k in range(5)]
    lines += [
        "Vout vcp 0 0.35",
        "Xpfd ref fb en up dn upb dnb skew vdd 0 pfd",
        "Cskew skew 0 1f",
        "Xcp up upb dn dnb c0 c1 c2 c3 c4 en vbn vbp vcp vdd 0 charge_pump",
        f".meas tran qnet integ i(Vout) from={start} to={start + PERIOD}",
        ".control",
        "* the kit flip-flops defeat the operating point, so the run starts from zero with en low",
        f"tran 1p {start + PERIOD} uic",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_deck(header, netlist, vdd, data):
    lines = ["* loop filter current step"] + header_lines(header, netlist)
    lines += [
        f"Vdd vdd 0 {vdd}",
        "Vpreset preset 0 0",
        "Vhold hold 0 0",
        f"Istep 0 vcp pwl(0 0 1n 0 1.001n {STEP_UA}u)",
        "Xlf vcp vctrl preset hold vdd 0 loop_filter",
        ".ic v(vctrl)=0.3 v(xlf.nz)=0.3",
        ".control",
        "set wr_singlescale",
        "tran 20p 301n uic",
        f"wrdata {data} v(vctrl)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def standby_deck(header, netlist, vdd, preset, hold):
    lines = ["* loop filter preset and guard"] + header_lines(header, netlist)
    lines += [
        f"Vdd vdd 0 {vdd}",
        f"Vpreset preset 0 {vdd if preset else 0}",
        f"Vhold hold 0 {vdd if hold else 0}",
        "Vctrl vctrl 0 0.40",
        "Xlf vcp vctrl preset hold vdd 0 loop_filter",
        ".control",
        "op",
        "echo \"vcp_op = $&v(vcp)\"",
        "echo \"ictrl_op = $&i(Vctrl)\"",
        "echo \"idd_op = $&i(Vdd)\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    raise BenchError(f"{x} is outside the sweep")


def net_charge(folder, header, netlist, vdd):
    """The worst net charge per reference cycle at zero phase error over the table's smallest code and the
    ratio-16 codes of LOCK_BANDS, at each of CHARGE_VCTRL: its code, vctrl, charge in C and the largest
    change from the cycle before, and the replayed pfd's error on its own case."""
    codes = charge.read_table(TABLE)
    used = sorted({min(codes.values())} | {codes[(16, band)] for band in LOCK_BANDS})
    bias = oscillator.bias_point(folder, header, netlist, vdd)
    cells = kit_cells(folder, charge.PFD_CELLS)

    def at(vctrl):
        label = round(vctrl * 1000)
        _, idle, _ = charge.pump_levels(folder, header, netlist, vdd, bias, used, vcp=vctrl, name=f"levels_{label}")
        return charge.replayed_charges(folder, f"charge_{label}", header, netlist, cells, vdd, bias,
                                       [(f"c{code}_v{label}", code, vctrl) for code in used],
                                       {(code, vctrl): idle[code] for code in used})

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        found = collect({vctrl: pool.submit(at, vctrl) for vctrl in CHARGE_VCTRL})
    values = {label: value for charges, _, _ in found.values() for label, value in charges.items()}
    change = max(result[1] for result in found.values())
    replay = max((result[2] for result in found.values()), key=abs)
    cases = [(f"c{code}_v{round(vctrl * 1000)}", code, vctrl) for vctrl in CHARGE_VCTRL for code in used]
    label, worst = charge.worst_charge(values)
    code, vctrl = next((code, vctrl) for name, code, vctrl in cases if name == label)
    return code, vctrl, worst, change, replay


def main():
    header, netlist, folder = environment()
    vdd = corner_value("vdd")

    mismatch = 0.0
    currents = {}
    for code in CODES:
        sweeps = {}
        for side in ("up", "dn"):
            name = f"pump_{side}_code{code}"
            data = os.path.join(folder, name + ".txt")
            run(folder, name, pump_deck(header, netlist, vdd, code, side == "up", side == "dn", True,
                                        True, data))
            volts, amps = read_columns(data, name)
            sign = 1.0 if side == "up" else -1.0
            sweeps[side] = (volts, [sign * value * 1e6 for value in amps])
        volts = sweeps["up"][0]
        for index, volt in enumerate(volts):
            if WINDOW[0] - 1e-6 <= volt <= WINDOW[1] + 1e-6:
                up = sweeps["up"][1][index]
                dn = sweeps["dn"][1][index]
                mismatch = max(mismatch, abs(up - dn) / (0.5 * (up + dn)) * 100)
        currents[code] = (interpolate(volts, sweeps["up"][1], 0.35), interpolate(volts, sweeps["dn"][1], 0.35))

    name = "pump_leak"
    values = run(folder, name, pump_deck(header, netlist, vdd, 6, False, False, False, False, None))
    leak = abs(need(values, "iout_op", name)) * 1e9
    idle_power = -need(values, "idd_op", name) * vdd * 1e6

    name = "pump_offset"
    cells = kit_cells(folder, PFD_CELLS)
    values = run(folder, name, offset_deck(header, netlist, cells, vdd))
    charge = need(values, "qnet", name)
    pump_current = 0.5 * (currents[OFFSET_CODE][0] + currents[OFFSET_CODE][1]) * 1e-6
    offset = -charge / pump_current * 1e12

    name = "filter_step"
    data = os.path.join(folder, name + ".txt")
    run(folder, name, filter_deck(header, netlist, vdd, data))
    times, volts = read_columns(data, name)
    start = interpolate(times, volts, 1.0e-9)
    step = STEP_UA * 1e-6
    early = (interpolate(times, volts, 1.2e-9) - interpolate(times, volts, 1.1e-9)) / 0.1e-9
    late_a, late_b = 200e-9, 300e-9
    slope = (interpolate(times, volts, late_b) - interpolate(times, volts, late_a)) / (late_b - late_a)
    intercept = interpolate(times, volts, late_b) - slope * (late_b - 1.0e-9) - start
    total = step / slope
    parallel = step / early
    series = total - parallel
    resistance = intercept * total ** 2 / (step * series ** 2)
    zero = 1 / (2 * math.pi * resistance * series)

    name = "filter_preset"
    values = run(folder, name, standby_deck(header, netlist, vdd, True, False))
    preset_ua = need(values, "ictrl_op", name) * 1e6
    name = "filter_standby"
    values = run(folder, name, standby_deck(header, netlist, vdd, False, True))
    guard_mv = (need(values, "vcp_op", name) - 0.40) * 1e3
    standby_leak = abs(need(values, "ictrl_op", name)) * 1e9

    code, vctrl, worst, change, replay = net_charge(folder, header, netlist, vdd)

    report("iup_ua", currents[6][0])
    report("idn_ua", currents[6][1])
    report("iup31_ua", currents[31][0])
    report("idn31_ua", currents[31][1])
    report("mismatch_pct", mismatch)
    report("leak_na", leak)
    report("offset_ps", offset)
    report("pump_idle_uw", idle_power)
    report("filter_r_kohm", resistance * 1e-3)
    report("filter_cz_pf", series * 1e12)
    report("filter_cp_pf", parallel * 1e12)
    report("filter_zero_mhz", zero * 1e-6)
    report("preset_ua", preset_ua)
    report("guard_offset_mv", guard_mv)
    report("vctrl_standby_leak_na", standby_leak)
    report("charge_fc", worst * 1e15)
    report("charge_code", code)
    report("charge_vctrl_v", vctrl)
    report("charge_cycle_change_fc", change * 1e15)
    report("charge_replay_fc", replay * 1e15)
    children = os.times()
    report("cpu_s", time_used(children))


def time_used(children):
    import time
    return time.process_time() + children.children_user + children.children_system


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"pump: {error}")
