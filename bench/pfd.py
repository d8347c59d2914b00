#!/usr/bin/env python3
"""Phase-frequency detector pulse widths and skew bit at feedback offsets."""
import functools
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngspice_run import BenchError, corner_value, environment, kit_cells, need, report, run_retaken

CELLS = ("DFFASRHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R")
OFFSETS = (("0", 0), ("p30", 30), ("m30", -30), ("p80", 80), ("m80", -80), ("p5", 5), ("m5", -5),
           ("p10", 10), ("m10", -10))
PERIOD = 3.2e-9
DELAY = 0.4e-9
EDGE = 15e-12
# The widths are read in the second reference cycle, from its own edges: under uic every output first
# rises for about 30 ps at 0 ns, so a count of crossings from the start read the first cycle.
CYCLE = 2
READ_LEAD = 0.15e-9
# Each offset runs in a deck of its own, so that one pfd's edges do not set the steps of the other eight.
# The Newton iterate turned NaN at the reset release with a 4 ps step at the default charge tolerance,
# and once in 27 decks with 10 ps at 1e-17 C, so the decks take 5 ps at 1e-17 C and a run that still
# stops is retaken at half the step.
STEP = float(os.environ.get("PFD_STEP_PS", 5)) * 1e-12
CHARGE_TOLERANCE = 1e-17


def instance(label, offset_ps, vdd):
    high = PERIOD / 2 - EDGE
    fb_delay = DELAY + offset_ps * 1e-12
    lines = [
        f"* offset {label}",
        f"Vref_{label} sref_{label} 0 pulse(0 {vdd} {DELAY} {EDGE} {EDGE} {high} {PERIOD})",
        f"Rref_{label} sref_{label} ref_{label} 100",
        f"Vfb_{label} sfb_{label} 0 pulse(0 {vdd} {fb_delay} {EDGE} {EDGE} {high} {PERIOD})",
        f"Rfb_{label} sfb_{label} fb_{label} 100",
        f"Vdd_{label} vdd_{label} 0 {vdd}",
        f"Xpfd_{label} ref_{label} fb_{label} en up_{label} dn_{label} upb_{label} dnb_{label} "
        f"skew_{label} vdd_{label} 0 pfd",
    ]
    for net in ("up", "dn", "upb", "dnb"):
        lines.append(f"Nln_{net}_{label} 0 {net}_{label} 0 0 nmos_lvt nfin=3 l=20n")
        lines.append(f"Nlp_{net}_{label} vdd_{label} {net}_{label} vdd_{label} vdd_{label} pmos_lvt nfin=3 l=20n")
    lines.append(f"Cls_{label} skew_{label} 0 1f")
    return lines


def measures(label, vdd):
    half = vdd / 2
    sample = DELAY + (CYCLE - 0.4) * PERIOD
    # from just before the cycle's earliest edge (the feedback 80 ps early)
    start = DELAY + (CYCLE - 1) * PERIOD - READ_LEAD
    return [
        f".meas tran up_{label} trig v(up_{label}) val={half} td={start:.6g} rise=1 "
        f"targ v(up_{label}) val={half} td={start:.6g} fall=1",
        f".meas tran dn_{label} trig v(dn_{label}) val={half} td={start:.6g} rise=1 "
        f"targ v(dn_{label}) val={half} td={start:.6g} fall=1",
        f".meas tran skew_{label} find v(skew_{label}) at={sample}",
    ]


def deck(header, cells, netlist, vdd, label, offset_ps, run_name, step):
    stop = DELAY + (CYCLE - 0.4) * PERIOD + 0.1e-9
    window = (DELAY + (CYCLE - 1) * PERIOD, stop)
    lines = [f"* {run_name}", f".include {header}", f".include {cells}", f".include {netlist}",
             f".option method=trap chgtol={CHARGE_TOLERANCE:g}", f"Ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})"]
    lines += instance(label, offset_ps, vdd) + measures(label, vdd)
    if offset_ps == 0:
        lines += [
            f".meas tran qref integ i(Vref_{label}) from={window[0] - 0.05e-9} to={window[0] + 0.3e-9}",
            f".meas tran qfb integ i(Vfb_{label}) from={window[0] - 0.05e-9} to={window[0] + 0.3e-9}",
            f".meas tran idd avg i(Vdd_{label}) from={stop - PERIOD} to={stop}",
        ]
    lines += [".control", f"tran 2p {stop} 0 {step:.4g} uic", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist, folder = environment()
    vdd = corner_value("vdd")
    cells = kit_cells(folder, CELLS)

    values = {}
    for label, offset in OFFSETS:
        values[label] = run_retaken(folder, f"pfd_{label}",
                                    functools.partial(deck, header, cells, netlist, vdd, label, offset), STEP)

    for label, _ in OFFSETS:
        name, found = values[label]
        report(f"up_ps_{label}", need(found, f"up_{label}", name) * 1e12)
        report(f"dn_ps_{label}", need(found, f"dn_{label}", name) * 1e12)
        report(f"skew_{label}", 1 if need(found, f"skew_{label}", name) > vdd / 2 else 0)
    name, found = values["0"]
    report("reset_ps", min(need(found, "up_0", name), need(found, "dn_0", name)) * 1e12)
    report("cin_ref_ff", abs(need(found, "qref", name)) / vdd * 1e15)
    report("cin_fb_ff", abs(need(found, "qfb", name)) / vdd * 1e15)
    report("power_uw", -need(found, "idd", name) * vdd * 1e6)
    children = os.times()
    report("cpu_s", time.process_time() + children.children_user + children.children_system)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"pfd: {error}")
