"""The loop model on loop_phase's phase step, compared edge by edge with the two-run form's runs."""
import csv
import math
import os
import subprocess
import time

import model
from ngspice_run import BenchError, need, report


def read_edges(path, columns, scales):
    """(time from the step, error) pairs in seconds from a two-column csv with the given header."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} does not exist")
    edges = []
    with open(path, newline="") as table:
        rows = csv.reader(table)
        header = next(rows, None)
        if header != list(columns):
            raise BenchError(f"{path}: header {header}, {','.join(columns)} expected")
        for number, row in enumerate(rows, 2):
            try:
                if len(row) != 2:
                    raise ValueError
                values = [float(field) * scale for field, scale in zip(row, scales)]
            except ValueError:
                raise BenchError(f"{path}:{number}: unparsed row {','.join(row)}")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: {','.join(row)} is not a pair of numbers")
            edges.append(tuple(values))
    if not edges:
        raise BenchError(f"{path} holds no edge")
    return edges


def transistor_edges(path, reference_delay):
    """Edges of a loop_phase transient, with the reference input's delay taken off their times, so that they
    are placed as the model places its reference edges."""
    return [(edge - reference_delay, error) for edge, error in read_edges(path, ("time_ns", "error_ps"),
                                                                           (1e-9, 1e-12))]


def model_edges(path):
    return read_edges(path, ("edge_s", "error_s"), (1.0, 1.0))


def matched(model_run, transistor_run, tolerance):
    """(time, model error, transistor error) for every transistor edge, each with the model edge nearest in
    time from the step; an edge with no model edge within tolerance is refused."""
    if not model_run or not transistor_run:
        raise ValueError("no edge to match")
    pairs = []
    for edge, error in transistor_run:
        nearest = min(model_run, key=lambda other: abs(other[0] - edge))
        if abs(nearest[0] - edge) > tolerance:
            raise ValueError(f"the transistor edge at {edge * 1e9:+.3f} ns from the step has no model edge within "
                             f"{tolerance * 1e12:.0f} ps")
        pairs.append((edge, nearest[1], error))
    return pairs


def error_pct(model_run, transistor_run, tolerance):
    """Largest difference between the model's and the transistors' error at matched edges, as a percentage of
    the transistors' largest error in that run."""
    pairs = matched(model_run, transistor_run, tolerance)
    largest = max(abs(error) for _, _, error in pairs)
    if not largest > 0:
        raise ValueError("the transistor run's largest error is zero")
    return 100 * max(abs(model_error - error) for _, model_error, error in pairs) / largest


def step_errors(model_run, settle_run, ten_run, tolerance):
    """model_err_pct, the worse of the settling run's and the ten cycles' percentages, and those two."""
    settle_pct = error_pct(model_run, settle_run, tolerance)
    ten_pct = error_pct(model_run, ten_run, tolerance)
    return max(settle_pct, ten_pct), settle_pct, ten_pct


def pre_step(edges):
    """Mean error of the edges before the step."""
    before = [error for edge, error in edges if edge < 0]
    if not before:
        raise ValueError("no edge before the step")
    return sum(before) / len(before)


def step_run(parameters, out, ratio, band, code, vctrl, phase_step, before, length):
    """The model's step call; returns its figures."""
    command = [model.BINARY, "step", parameters, model.TABLE, "--ratio", str(ratio), "--band", str(band),
               "--code", str(code), "--vctrl", f"{vctrl:.6f}", "--phase-step", f"{phase_step:.6g}",
               "--before", str(before), "--settle", f"{length:.6g}", "--out", out]
    if not os.path.isfile(model.BINARY):
        raise BenchError(f"model step: {model.BINARY} does not exist")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip() or f"exit {result.returncode}").splitlines()[-1]
        raise BenchError(f"model step exited with {result.returncode}: {message}")
    return model.parse_lines(result.stdout, "model step")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def compare(folder, entries, band, code, vctrl, settle, step):
    """Runs the model on loop_phase's step at this corner and prints model_err_pct and its parts.

    entries are those of the corner's parameter file, and the pump's net charge a cycle is the settling
    deck's own. step holds ratio, phase_step, before, length and period. Returns the named failures; a
    comparison that cannot run is one.
    """
    started = time.process_time() + children_cpu()
    workdir = os.path.join(folder, "model")
    os.makedirs(workdir, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        parameters = os.path.join(workdir, "step_parameters.txt")
        model.write_parameters(parameters, dict(entries, pump_charge_c=settle["charge"]), [
            f"loop model parameters at corner {corner} for loop_phase's step, written by bench/model_step.py: "
            f"model/params_{corner}.txt with pump_charge_c from the settling deck in the folder above"])
        failures = []
        out = os.path.join(folder, "model_transient.csv")
        if os.path.exists(out):
            os.remove(out)
        figures = step_run(parameters, out, step["ratio"], band, code, vctrl, step["phase_step"], step["before"],
                           step["length"])
        for name in ("step_peak_ps", "vctrl_v"):
            need(figures, name, "model step")
        model_run = model_edges(out)
        tolerance = step["period"] / 4
        delay = settle["delay"]
        runs = {name: transistor_edges(os.path.join(folder, f"{name}_transient.csv"), delay)
                for name in ("settle", "ten")}
        try:
            worst, settle_pct, ten_pct = step_errors(model_run, runs["settle"], runs["ten"], tolerance)
            model_pre, settle_pre = pre_step(model_run), pre_step(runs["settle"])
        except ValueError as error:
            raise BenchError(f"model_transient.csv against the loop_phase transients: {error}")
    except BenchError as error:
        report("model_cpu_s", time.process_time() + children_cpu() - started)
        return [f"model comparison: {error}"]

    report("model_err_pct", worst)
    report("model_settle_err_pct", settle_pct)
    report("model_ten_err_pct", ten_pct)
    report("model_pre_step_ps", model_pre * 1e12)
    report("settle_pre_step_ps", settle_pre * 1e12)
    report("model_step_peak_ps", figures["step_peak_ps"])
    report("model_vctrl_v", figures["vctrl_v"])
    report("model_lock_band", band)
    report("model_icp_ua", (entries[f"pump_up_a_c{code}"] + entries[f"pump_dn_a_c{code}"]) / 2 * 1e6)
    report("model_charge_fc", entries["pump_charge_c"] * 1e15)
    report("model_dead_zone_ps", entries["pfd_dead_zone_s"] * 1e12)
    report("model_divider_delay_ps", entries["divider_delay_s"] * 1e12)
    report("model_cpu_s", time.process_time() + children_cpu() - started)
    return failures
