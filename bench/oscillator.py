"""Oscillator decks shared by the vco and loop benches: the vco with bias and loaded phase buffers."""
import os
import re

from ngspice_run import ROOT, BenchError, need, read_columns, run

TARGET_AMPLITUDE = 0.200
AMPLITUDE_CODE = 4
LANE_LOAD = "INVx4_ASAP7_75t_R"
KIT_CELLS = [LANE_LOAD]
WORKERS = max(1, int(os.environ.get("BENCH_WORKERS", 2)))


def hold_source(vdd, hold=False, hold_ns=3):
    """vtail is held at its preset for the run's first hold_ns, while the rest of the deck settles."""
    if hold:
        return f"vhold hold 0 {vdd}"
    return f"vhold hold 0 pwl(0 {vdd} {hold_ns}n {vdd} {hold_ns + 0.02}n 0)"


def _resistors(block, names):
    """Nominal values in ohm of the named resistors of a block in spice/."""
    values = {}
    with open(os.path.join(ROOT, "spice", block + ".sp")) as source:
        for line in source:
            fields = line.split()
            if fields and fields[0] in names:
                found = re.fullmatch(r"\{([0-9.]+)(k?)\*rscale\}", fields[3])
                if not found:
                    raise BenchError(f"{block}: {fields[0]} is not written as a scaled value")
                values[fields[0]] = float(found.group(1)) * (1e3 if found.group(2) else 1)
    missing = set(names) - set(values)
    if missing:
        raise BenchError(f"{block}: no resistor {', '.join(sorted(missing))}")
    return [values[name] for name in names]


def ring_initial(vdd, vco, outputs="", started=True, uic=True):
    """Initial conditions for the ring's slow nodes at their settled values, as v(node)=value words.

    The varactor taps and gates sit behind tens of kohm and 170 fF couplings. From 0 V they take
    about 100 ns to charge and pull the frequency by several percent meanwhile, so they start at
    their divider voltages, the outputs at the common-mode reference and the lift gates near their
    tt value. vco and outputs are the instance path of the vco and the prefix of its output nets.

    The amplitude pump's start latch is bistable, so a deck sets it. A run preset near lock starts
    with the start mode and its landing over (started), and a start from a rail starts as just armed
    and enabled, with the blanking ramp and the landing timer empty. A uic start needs both sides of the latch,
    because from both sides low either state can win, while an operating point with both sides held
    failed, so it takes the set sides alone.
    """
    chain = _resistors("ring_stage", ["Rtap0", "Rtap1", "Rtap2", "Rtap3", "Rtap4"])
    top, bottom = _resistors("cm_feedback", ["Rtop", "Rbottom"])
    common = vdd * bottom / (top + bottom)
    words = []
    for stage in range(3):
        for tap in range(4):
            level = vdd * sum(chain[:tap + 1]) / sum(chain)
            for node in (f"tap{tap}", f"gatep{tap}", f"gaten{tap}"):
                words.append(f"v({vco}.xstage{stage}.{node})={level:.4f}")
    # one side starts off the ring's metastable point
    for index in range(6):
        kick = {0: 0.05, 3: -0.05}.get(index, 0.0)
        words.append(f"v({outputs}o{index})={common + kick:.4f}")
    words.append(f"v({vco}.lift)={0.7 * vdd:.4f}")
    high, low = (vdd, 0.0) if started else (0.0, vdd)
    for node in ("ramp", "entered", "land"):
        words.append(f"v({vco}.xpump.{node})={high:.4f}")
    if uic:
        for node in ("readyb", "enteredb", "landedb"):
            words.append(f"v({vco}.xpump.{node})={low:.4f}")
    return words


def ic_lines(words):
    """.ic lines of six v(node)=value words each."""
    return [".ic " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6)]


def bits(value, width, vdd):
    return [vdd * ((value >> k) & 1) for k in range(width)]


def bias_point(folder, header, netlist, vdd, step_ps=5):
    """vbn and vbp of the bias cell after it has started, from a short transient of the cell alone."""
    workdir = os.path.join(folder, "bias_point")
    os.makedirs(workdir, exist_ok=True)
    deck = f"""* bias start
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
venable en 0 pwl(0 0 1n 0 1.05n {vdd})
Xbias en vbn vbp vdd 0 bias
Nload_n 0 vbn 0 0 nmos_lvt nfin=60 l=40n
Nload_p vdd vbp vdd vdd pmos_lvt nfin=60 l=40n
.tran {step_ps}p 60n 0 {step_ps}p uic
.control
run
meas tran vbn_final avg v(vbn) from=50n to=60n
meas tran vbp_final avg v(vbp) from=50n to=60n
.endc
.end
"""
    values = run(workdir, "bias_point", deck)
    return need(values, "vbn_final", "bias_point"), need(values, "vbp_final", "bias_point")


def staircase(levels, first_ns, level_ns, value_format=".6g"):
    """PWL text for a source holding each level in turn, and each level's (begin, end) in ns."""
    windows = []
    points = []
    begin = 0.0
    for index, level in enumerate(levels):
        end = begin + (first_ns if index == 0 else level_ns)
        points.append(f"{begin if index == 0 else begin + 0.02:.3f}n {level:{value_format}}")
        points.append(f"{end:.3f}n {level:{value_format}}")
        windows.append((begin, end))
        begin = end
    return "pwl(" + " ".join(points) + ")", windows


def circuit(header, netlist, kit, vdd, band, vctrl, vtail=None, hold=False, buffers=True, bias=None, hold_ns=3,
            started=True):
    """Deck body: supplies, bias, vco and the six loaded buffers, with vctrl from an ideal source."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {os.path.join(ROOT, 'spice', 'vco.sp')}",
        f"vsupply vdd 0 {vdd}",
        f"venable en 0 {vdd}",
        f"varm arm 0 {vdd}",
        hold_source(vdd, hold, hold_ns),
        f"vcontrol vctrl 0 {vctrl}",
        "Xbias en vbn vbp vdd 0 bias",
    ]
    for k, level in enumerate(bits(band, 4, vdd)):
        lines.append(f"vband{k} b{k} 0 {level}")
    for k, level in enumerate(bits(AMPLITUDE_CODE, 3, vdd)):
        lines.append(f"vamp{k} a{k} 0 {level}")
    lines.append("Xvco vctrl b0 b1 b2 b3 a0 a1 a2 en arm hold vbn vbp o0 o1 o2 o3 o4 o5 vtail vdd 0 vco")
    if buffers:
        for k in range(6):
            lines.append(f"Xbuffer{k} o{k} o{(k + 3) % 6} ph{k} en vbn vdd 0 cml2cmos")
            lines.append(f"Xlane{k} 0 vdd ph{k} lane{k} {LANE_LOAD}")
            lines.append(f"Cwire{k} ph{k} 0 5f")
    initial = ring_initial(vdd, "xvco", started=started)
    if bias is not None:
        initial += [f"v(vbn)={bias[0]:.5f}", f"v(vbp)={bias[1]:.5f}"]
    if vtail is not None:
        initial.append(f"v(vtail)={vtail}")
    lines += ic_lines(initial)
    return "\n".join(lines) + "\n"


def frequency_run(header, netlist, kit, vdd, band, vctrl, vtail, stop_ns, step_ps, waveform,
                  hold=False, buffers=True, window_ns=10, bias=None, hold_ns=3, started=True, lines=(), saves=()):
    """Deck that writes o0, o3 and vtail (then saves) over the run's last window and measures the supply current.

    lines are added to the circuit. The transient's first step is 0.2 ps: a uic start from preset nodes
    failed with a 5 ps first step.
    """
    start = stop_ns - window_ns
    deck = "* vco run\n" + circuit(header, netlist, kit, vdd, band, vctrl, vtail, hold, buffers, bias, hold_ns,
                                   started)
    deck += "".join(line + "\n" for line in lines)
    saved = " ".join(["v(o0) v(o3) v(vtail)", *saves])
    deck += f""".save {saved} i(vsupply)
.tran 0.2p {stop_ns}n {start}n {step_ps}p uic
.control
run
wrdata {waveform} {saved}
meas tran supply avg i(vsupply) from={start}n to={stop_ns}n
.endc
.end
"""
    return deck


def read_run(columns, start):
    """Frequency, differential amplitude and vtail from a frequency_run waveform."""
    import measure
    times, plus, minus, vtail = columns[0], columns[1], columns[3], columns[5]
    period = measure.mean_period(times, [p - m for p, m in zip(plus, minus)], 0.0, skip=1)
    amplitude = measure.diff_amplitude(times, plus, minus, start)
    return 1.0 / period, amplitude, sum(vtail) / len(vtail), times, vtail


def waveform_run(folder, name, stop_ns, **settings):
    """Runs one oscillator deck in its own folder and returns its wrdata columns (o0, o3, vtail)."""
    header, netlist, kit, vdd, bias = settings.pop("context")
    workdir = os.path.join(folder, name)
    os.makedirs(workdir, exist_ok=True)
    waveform = os.path.join(workdir, "wave.txt")
    deck = frequency_run(header, netlist, kit, vdd, bias=bias, stop_ns=stop_ns, waveform=waveform, **settings)
    values = run(workdir, name, deck)
    need(values, "supply", name)
    return read_columns(waveform, name)


def oscillator_run(folder, name, stop_ns, window_ns=10, **settings):
    """Runs one oscillator deck and returns (frequency, amplitude, vtail, times, vtail trace)."""
    columns = waveform_run(folder, name, stop_ns, window_ns=window_ns, **settings)
    try:
        return read_run(columns, stop_ns * 1e-9 - window_ns * 1e-9)
    except ValueError as error:
        raise BenchError(f"run {name}: {error}")
