"""The charge pump's currents at every code and its net charge per reference cycle behind the pfd, shared by
the pump and model benches."""
import math
import os
import re

from ngspice_run import VALUE, BenchError, ROOT, need, read_columns, run

REFERENCE_PERIOD = 3.2e-9
FIRST_EDGE = 0.4e-9
EDGE = 15e-12
CYCLES = 4
CODES = 32
VMID = 0.35
STEP = 2e-12
# a replayed input keeps every sample that moves by more than this from a neighbour
REPLAY_TOLERANCE = 1e-3
LEVELS_FILE = "levels.txt"
# a pump that gives less than this at a code gives no current
LEAST_CURRENT = 0.5e-6
PFD_CELLS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
             "DFFASRHQNx1_ASAP7_75t_R")
# the pump's nodes that hold charge, started at their idle levels
SLOW_NODES = ("pgate", "prmid", "upm", "cpm", "ngate", "nrmid", "dnm", "pcsu", "pcsd", "dump", "ftail", "fdiode")


def code_bits(code, vdd):
    if not 0 <= code < CODES:
        raise BenchError(f"pump code {code} is outside 0 to {CODES - 1}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


def levels_deck(header, netlist, vdd, bias, codes, vcp=VMID, leak_vctrl=VMID):
    """dc of the pump at each code with UP alone, DN alone and both off, and the tri-stated pump with the
    isolated filter on vctrl."""
    lines = ["* charge pump currents", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}", f"Vbn vbn 0 {bias[0]:.5f}", f"Vbp vbp 0 {bias[1]:.5f}",
             "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}", f"Ven en 0 {vdd}"]
    lines += [f"Vc{bit} c{bit} 0 0" for bit in range(5)]
    lines += [f"Vout vcp 0 {vcp}",
              "Xcp up upb dn dnb c0 c1 c2 c3 c4 en vbn vbp vcp vdd 0 charge_pump",

              # tri-stated pump and the filter in standby, vctrl held
              "Voff off 0 0", f"Von on 0 {vdd}", f"Vctrl vctrl 0 {leak_vctrl}",
              "Xcpoff off on off on off off off off off off vbn vbp vcpoff vdd 0 charge_pump",
              "Xlf vcpoff vctrl off on vdd 0 loop_filter",
              # the values go to their own file, since the operating points' notes on stderr break lines of the log
              ".control", "op", f'echo "leak_op = $&i(Vctrl)" > {LEVELS_FILE}']
    for code in codes:
        lines += [f"alter Vc{bit} dc = {level}" for bit, level in enumerate(code_bits(code, vdd))]
        for side, up, dn in (("up", 1, 0), ("dn", 0, 1), ("idle", 0, 0)):
            lines += [f"alter Vup dc = {vdd * up}", f"alter Vupb dc = {vdd * (1 - up)}",
                      f"alter Vdn dc = {vdd * dn}", f"alter Vdnb dc = {vdd * (1 - dn)}", "op"]
            if side == "idle":
                lines += [f'echo "{node}_c{code} = $&v(xcp.{node})" >> {LEVELS_FILE}' for node in SLOW_NODES]
            else:
                lines.append(f'echo "{side}_c{code} = $&i(Vout)" >> {LEVELS_FILE}')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_levels(folder, header, netlist, vdd, bias, codes=range(CODES), vcp=VMID, leak_vctrl=VMID,
                name="pump_levels"):
    """UP and DN currents in A (both positive) and the idle node levels at each code, and the net current into
    vctrl with the pump tri-stated (positive raises vctrl)."""
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, LEVELS_FILE)
    if os.path.exists(path):
        os.remove(path)
    run(workdir, name, levels_deck(header, netlist, vdd, bias, codes, vcp, leak_vctrl))
    if not os.path.isfile(path):
        raise BenchError(f"run {name}: {path} was not written")
    with open(path) as source:
        return read_levels(parse_values(source.read(), name), codes, name)


def parse_values(text, name):
    values = {}
    for line in text.splitlines():
        found = VALUE.match(line)
        if not found or found.end() != len(line.rstrip()):
            raise BenchError(f"run {name}: unparsed line '{line.strip()}'")
        values[found.group(1).lower()] = float(found.group(2))
    return values


def read_levels(values, codes, name):
    currents, nodes = {}, {}
    for code in codes:
        # the output source takes in what the pump drives into vcp, so UP reads positive and DN negative
        up = need(values, f"up_c{code}", name)
        dn = -need(values, f"dn_c{code}", name)
        for side, current in (("UP", up), ("DN", dn)):
            if not math.isfinite(current) or current < LEAST_CURRENT:
                raise BenchError(f"run {name}: the pump gives no {side} current at code {code} "
                                 f"({current * 1e6:.4g} uA)")
        currents[code] = (up, dn)
        nodes[code] = {node: need(values, f"{node}_c{code}", name) for node in SLOW_NODES}
    leak = need(values, "leak_op", name)
    if not math.isfinite(leak):
        raise BenchError(f"run {name}: the tri-stated leakage reads {leak}")
    return currents, nodes, leak


def charge_deck(header, netlist, cells, vdd, bias, cases, nodes, record=None, cycles=CYCLES):
    """pfd and pump pairs, one a case of (label, code, vcp, feedback offset in s), each pump's output held by a
    source and its current integrated over the last of cycles reference cycles. record names a file for the
    first pair's pfd outputs."""
    high = REFERENCE_PERIOD / 2 - EDGE
    start = FIRST_EDGE + (cycles - 1) * REFERENCE_PERIOD - REFERENCE_PERIOD / 4
    lines = ["* pfd and pump net charge", f".include {header}", f".include {cells}", f".include {netlist}",
             f".include {os.path.join(ROOT, 'spice', 'pfd.sp')}", ".option method=trap",
             f"Vdd vdd 0 {vdd}", f"Vbn vbn 0 {bias[0]:.5f}", f"Vbp vbp 0 {bias[1]:.5f}",
             f"Ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})"]
    initial = []
    for label, code, vcp, offset in cases:
        lines += [
            f"Vref_{label} sref_{label} 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {high} {REFERENCE_PERIOD})",
            f"Rref_{label} sref_{label} ref_{label} 100",
            f"Vfb_{label} sfb_{label} 0 pulse(0 {vdd} {FIRST_EDGE + offset:.6g} {EDGE} {EDGE} {high} "
            f"{REFERENCE_PERIOD})",
            f"Rfb_{label} sfb_{label} fb_{label} 100",
        ]
        lines += [f"Vc{bit}_{label} c{bit}_{label} 0 {level}" for bit, level in enumerate(code_bits(code, vdd))]
        lines += [
            f"Vout_{label} vcp_{label} 0 {vcp}",
            f"Xpfd_{label} ref_{label} fb_{label} en up_{label} dn_{label} upb_{label} dnb_{label} skew_{label} "
            "vdd 0 pfd",
            f"Cskew_{label} skew_{label} 0 1f",
            f"Xcp_{label} up_{label} upb_{label} dn_{label} dnb_{label} "
            + " ".join(f"c{bit}_{label}" for bit in range(5))
            + f" en vbn vbp vcp_{label} vdd 0 charge_pump",
            f".meas tran q_{label} integ i(Vout_{label}) from={start:.6g} to={start + REFERENCE_PERIOD:.6g}",
            f".meas tran p_{label} integ i(Vout_{label}) from={start - REFERENCE_PERIOD:.6g} to={start:.6g}",
        ]
        initial += [f"v(xcp_{label}.{node})={level:.5f}" for node, level in nodes[code].items()]
    lines += [".ic " + " ".join(initial[k:k + 6]) for k in range(0, len(initial), 6)]
    lines += [
        ".control",
        "* the kit flip-flops defeat the operating point, so the run starts by uic with en low",
        f"tran {STEP * 1e12:g}p {start + REFERENCE_PERIOD:.6g} uic",
    ]
    if record:
        label = cases[0][0]
        lines.append(f"wrdata {record} " + " ".join(f"v({net}_{label})" for net in ("up", "upb", "dn", "dnb")))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replay_deck(header, netlist, vdd, bias, cases, nodes, waves):
    """Pumps, one a case of (label, code, vcp), all driven by the recorded outputs of one pfd that drove one
    pump, each pump's output held by a source and its current integrated as in charge_deck."""
    start = FIRST_EDGE + (CYCLES - 1) * REFERENCE_PERIOD - REFERENCE_PERIOD / 4
    lines = ["* pumps driven by a recorded pfd", f".include {header}", f".include {netlist}", ".option method=trap",
             f"Vdd vdd 0 {vdd}", f"Vbn vbn 0 {bias[0]:.5f}", f"Vbp vbp 0 {bias[1]:.5f}",
             f"Ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})"]
    for index, net in enumerate(("up", "upb", "dn", "dnb")):
        times, levels = flat_runs_merged(waves[2 * index], waves[1 + 2 * index], REPLAY_TOLERANCE)
        pairs = [f"{moment:.6e} {level:.5f}" for moment, level in zip(times, levels)]
        body = "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
        lines.append(f"V{net} {net} 0 pwl({body})")
    initial = []
    for label, code, vcp in cases:
        lines += [f"Vc{bit}_{label} c{bit}_{label} 0 {level}" for bit, level in enumerate(code_bits(code, vdd))]
        lines += [
            f"Vout_{label} vcp_{label} 0 {vcp}",
            "Xcp_{0} up upb dn dnb {1} en vbn vbp vcp_{0} vdd 0 charge_pump".format(
                label, " ".join(f"c{bit}_{label}" for bit in range(5))),
            f".meas tran q_{label} integ i(Vout_{label}) from={start:.6g} to={start + REFERENCE_PERIOD:.6g}",
            f".meas tran p_{label} integ i(Vout_{label}) from={start - REFERENCE_PERIOD:.6g} to={start:.6g}",
        ]
        initial += [f"v(xcp_{label}.{node})={level:.5f}" for node, level in nodes[(code, vcp)].items()]
    lines += [".ic " + " ".join(initial[k:k + 6]) for k in range(0, len(initial), 6)]
    lines += [".control", f"tran {STEP * 1e12:g}p {start + REFERENCE_PERIOD:.6g} uic", ".endc", ".end", ""]
    return "\n".join(lines)


def flat_runs_merged(times, values, tolerance):
    """The samples of a waveform less those inside a flat run, every kept neighbour within tolerance, so a
    PWL source of it breaks only at its edges."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs at least two samples of time and value")
    kept = [0]
    for index in range(1, len(times) - 1):
        if abs(values[index] - values[index - 1]) > tolerance or abs(values[index + 1] - values[index]) > tolerance:
            kept.append(index)
    kept.append(len(times) - 1)
    return [times[index] for index in kept], [values[index] for index in kept]


def read_charges(values, labels, name):
    """Each case's charge in C from a charge deck's figures, and the largest change from the cycle before."""
    found, change = {}, 0.0
    for label in labels:
        value = need(values, f"q_{label}", name)
        previous = need(values, f"p_{label}", name)
        if not (math.isfinite(value) and math.isfinite(previous)):
            raise BenchError(f"run {name}: the charge of case {label} reads {value}")
        found[label] = value
        change = max(change, abs(value - previous))
    return found, change


def charges(folder, name, header, netlist, cells, vdd, bias, cases, nodes, cycles=CYCLES):
    """Net charge in C of each case over the last of cycles reference cycles, positive when it raises vcp, and
    the largest change from the cycle before, which shows whether the pump had settled."""
    labels = [case[0] for case in cases]
    if len(set(labels)) != len(labels) or not labels:
        raise BenchError(f"run {name}: the charge cases need distinct labels")
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    values = run(workdir, name, charge_deck(header, netlist, cells, vdd, bias, cases, nodes, cycles=cycles))
    return read_charges(values, labels, name)


def replayed_charges(folder, name, header, netlist, cells, vdd, bias, cases, nodes):
    """Net charge in C of each case of (label, code, vcp) at zero phase error, the largest change from the
    cycle before, and the first case's charge replayed less its charge behind the pfd itself. A pfd drives
    one pump at the first case, and its recorded outputs drive every case's pump, because every code loads
    the pfd alike and a pfd a case cost three times the pumps alone."""
    label, code, vcp = cases[0]
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    record = os.path.join(workdir, "pfd.txt")
    if os.path.exists(record):
        os.remove(record)
    reference = run(workdir, name + "_pfd", charge_deck(header, netlist, cells, vdd, bias, [(label, code, vcp, 0.0)],
                                                        {code: nodes[(code, vcp)]}, record))
    driven = need(reference, f"q_{label}", name + "_pfd")
    waves = read_columns(record, name + "_pfd")
    if len(waves) != 8:
        raise BenchError(f"run {name}_pfd: {record} holds {len(waves)} columns, 8 are expected")
    values = run(workdir, name, replay_deck(header, netlist, vdd, bias, cases, nodes, waves))
    found, change = read_charges(values, [label for label, _, _ in cases], name)
    return found, change, found[cases[0][0]] - driven


def worst_charge(found):
    """The label and charge of the largest magnitude."""
    if not found:
        raise ValueError("no charges to pick from")
    for label, value in found.items():
        if not math.isfinite(value):
            raise ValueError(f"the charge of {label} is not a finite number")
    label = max(found, key=lambda key: abs(found[key]))
    return label, found[label]


def resolves(zero, early, late, current, error):
    """Whether an error of error seconds moves the charge by at least half of current * error either way.

    late is the charge with the feedback later than the reference (UP longer, charge raised) and early
    with it sooner."""
    for value in (zero, early, late, current, error):
        if not math.isfinite(value):
            raise ValueError("charges, current and error must be finite numbers")
    if current <= 0 or error <= 0:
        raise ValueError("the current and the error must be positive")
    least = 0.5 * current * error
    return late - zero >= least and zero - early >= least


def read_table(path, ratios=range(8, 17), bands=range(16)):
    """Pump codes by (ratio, band) from the table's code_nN_bB = C lines."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} does not exist")
    codes = {}
    pattern = re.compile(r"^code_n(\d+)_b(\d+)\s*=\s*(\d+)$")
    with open(path) as source:
        for number, line in enumerate(source, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            found = pattern.match(text)
            if not found:
                raise BenchError(f"{path} line {number} is not a code_nN_bB = C entry: {line.strip()}")
            key = (int(found.group(1)), int(found.group(2)))
            if key in codes:
                raise BenchError(f"{path} line {number} gives code_n{key[0]}_b{key[1]} again")
            codes[key] = int(found.group(3))
    missing = [f"code_n{ratio}_b{band}" for ratio in ratios for band in bands if (ratio, band) not in codes]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    outside = [key for key, code in codes.items() if not 0 <= code < CODES]
    if outside:
        raise BenchError(f"{path}: code_n{outside[0][0]}_b{outside[0][1]} is outside 0 to {CODES - 1}")
    return codes


def passives():
    """Nominal filter values from spice/loop_filter.sp: R, Cz and Cp."""
    units = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9}
    found = {}
    with open(os.path.join(ROOT, "spice", "loop_filter.sp")) as source:
        for line in source:
            fields = line.split()
            if fields and fields[0] in ("Rz", "Cz", "Cp"):
                value = re.fullmatch(r"\{([0-9.]+)([kpfn]?)\*[rc]scale\}", fields[3])
                if not value:
                    raise BenchError(f"loop_filter: {fields[0]} is not written as a scaled value")
                found[fields[0]] = float(value.group(1)) * units[value.group(2)]
    if len(found) != 3:
        raise BenchError("loop_filter: Rz, Cz and Cp are not all found")
    return found["Rz"], found["Cz"], found["Cp"]
