"""Runs ngspice decks inside a signoff run folder and reads back their measures."""
import os
import re
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "simulation interrupted")


class BenchError(Exception):
    pass


RUNNING = set()
# CPU seconds of each finished run, by run name
RUN_CPU = {}


def stop_all():
    """Ends every ngspice run still going, so that a failed bench stops at once."""
    for process in list(RUNNING):
        process.kill()


def collect(jobs):
    """Results of a dict of futures; the first failure stops the other runs and is raised."""
    import concurrent.futures
    done, _ = concurrent.futures.wait(jobs.values(), return_when=concurrent.futures.FIRST_EXCEPTION)
    for job in done:
        if job.exception() is not None:
            stop_all()
            raise job.exception()
    return {key: job.result() for key, job in jobs.items()}


def environment():
    """Corner header, cell netlist and run folder given by signoff."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    return header, netlist, folder


def corner_value(name):
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def kit_cells(folder, cells):
    path = os.path.join(folder, "kitcells.sp")
    with open(path, "w") as out:
        subprocess.run([sys.executable, os.path.join(ROOT, "bench", "kitcells.py"), *cells],
                       stdout=out, check=True)
    return path


def run(folder, name, deck, timeout=3600):
    """Writes deck as NAME.sp, runs it in batch mode and returns the name = value lines of its log."""
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as out:
        out.write(deck)
    return run_deck(folder, name, deck_path, os.path.join(folder, name + ".log"), timeout)


def run_deck(folder, name, deck_path, log_path, timeout=3600, allowed=()):
    """Runs a deck file in folder in batch mode, writes its log and returns its name = value lines.

    A log line holding any of allowed is not read as a failure.
    """
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {OSDI}\n")
    process = subprocess.Popen(["ngspice", "-b", deck_path], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    RUNNING.add(process)
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    # the run is reaped here rather than by communicate, so that its own CPU time is known when several
    # runs of one bench overlap
    timer = threading.Timer(timeout, expire)
    timer.start()
    try:
        log = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        timer.cancel()
        process.stdout.close()
        RUNNING.discard(process)
    if expired.is_set():
        raise BenchError(f"run {name}: ngspice passed its {timeout} s limit")
    RUN_CPU[name] = usage.ru_utime + usage.ru_stime
    with open(log_path, "w") as out:
        out.write(log)
    if process.returncode != 0:
        raise BenchError(f"run {name}: ngspice exited with {process.returncode}, see {log_path}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("warning") or "unrecognized parameter" in lowered:
            continue
        if any(phrase in lowered for phrase in allowed):
            continue
        if any(word in lowered for word in FAILURES):
            raise BenchError(f"run {name}: '{line.strip()}' in {log_path}")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_retaken(folder, name, deck_at, step):
    """Runs deck_at(name, step) and, if ngspice stops with timestep too small, once more at half the step as
    NAME_fine. Returns the name of the run that finished and its name = value lines."""
    try:
        return name, run(folder, name, deck_at(name, step))
    except BenchError:
        log = os.path.join(folder, name + ".log")
        if not os.path.isfile(log):
            raise
        with open(log) as source:
            if "timestep too small" not in source.read().lower():
                raise
    fine = name + "_fine"
    print(f"run {name}: timestep too small at a {step * 1e12:.3g} ps largest step, retaken as {fine}",
          file=sys.stderr)
    return fine, run(folder, fine, deck_at(fine, step / 2))


def need(values, name, run_name):
    if name not in values:
        raise BenchError(f"run {run_name}: measure {name} found nothing")
    return values[name]


def read_columns(path, run_name):
    """Reads a wrdata file (time and value pairs) into lists of columns."""
    if not os.path.isfile(path):
        raise BenchError(f"run {run_name}: {path} was not written")
    rows = []
    with open(path) as source:
        for line in source:
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"run {run_name}: unparsed line in {path}: {line.strip()}")
    if not rows:
        raise BenchError(f"run {run_name}: {path} is empty")
    return [list(column) for column in zip(*rows)]


def report(name, value):
    print(f"{name} = {value:.6g}")
