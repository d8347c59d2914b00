"""Draws the tuning curves and the lock transient from the csv files that the vco and loop_phase benches write,
and the cold lock from the model's traces."""
import csv
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"plot: {path} not found; run the bench first")
    with open(path) as source:
        rows = list(csv.DictReader(source))
    if not rows:
        sys.exit(f"plot: {path} is empty")
    return rows


def tuning(paths, out, run):
    """One panel a corner, every band at its vctrl points."""
    figure, panels = plt.subplots(1, len(paths), figsize=(3.2 * len(paths), 3.6), dpi=110, sharey=True)
    for axes, (corner, path) in zip(panels, paths):
        rows = read(path)
        for band in sorted({int(row["band"]) for row in rows}):
            points = sorted((float(row["vctrl_v"]), float(row["frequency_ghz"])) for row in rows
                            if int(row["band"]) == band and row["frequency_ghz"])
            axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=2, linewidth=1)
        axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
        axes.set_xlabel("vctrl (V)")
        axes.set_title(corner, fontsize=9)
    panels[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"Tuning curves, bands 0 to 15 (schematic, vco bench, {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tuning.png"))


def phases(path, out, run):
    """Each seed's six spacings at the buffer outputs, with the seeds that gave none listed."""
    rows = read(path)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    failed = []
    for row in rows:
        if row["seed"] == "nominal":
            continue
        if not row["spacing0_deg"]:
            failed.append(row["seed"].replace("seed", ""))
            continue
        values = [float(row[f"spacing{k}_deg"]) for k in range(6)]
        axes.plot(range(6), values, marker="o", markersize=2, linewidth=0.6, color="0.3")
    axes.axhline(60, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(6), [f"ph{k} to ph{(k + 1) % 6}" for k in range(6)], fontsize=7)
    axes.set_ylabel("spacing (degrees)")
    note = f", seeds {' '.join(failed)} gave no spacing" if failed else ""
    axes.set_title(f"Phase spacings over 20 seeds at 5 GHz, tt\n(schematic, phases bench, {run}{note})",
                   fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "phases_tt.png"))


def transient(path, out, run, model=None):
    rows = read(path)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot([float(row["time_ns"]) for row in rows], [float(row["error_ps"]) for row in rows], linewidth=1,
              label="transistors (schematic)")
    if model:
        # the model writes seconds from the step
        edges = read(model)
        axes.plot([float(row["edge_s"]) * 1e9 for row in edges], [float(row["error_s"]) * 1e12 for row in edges],
                  linewidth=0.8, linestyle="--", label="model")
        axes.legend(fontsize=7)
    axes.axhline(10, color="0.6", linewidth=0.8, linestyle="--")
    axes.axhline(-10, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time after the 100 ps reference step (ns)")
    axes.set_ylabel("feedback minus reference (ps)")
    axes.set_title("Lock transient, N = 16, 5 GHz, tt\n" + textwrap.fill(f"({run})", 80), fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "lock_transient_tt.png"))


def cold(paths, out, run):
    """vctrl and the band code from power-up to lock, one column a corner, a line a ratio."""
    figure, panels = plt.subplots(2, len(paths), figsize=(3.2 * len(paths), 4.4), dpi=110, sharex=True,
                                  sharey="row", squeeze=False)
    for column, (corner, traces) in enumerate(paths):
        for trace in traces.split(","):
            rows = read(trace)
            ratio = os.path.basename(trace).rsplit("_n", 1)[-1].split(".")[0]
            times = [float(row["time_s"]) * 1e6 for row in rows]
            panels[0][column].plot(times, [float(row["vctrl_v"]) for row in rows], linewidth=0.9, label=f"N = {ratio}")
            panels[1][column].step(times, [int(row["band"]) for row in rows], where="post", linewidth=0.9)
            locked = next((t for t, row in zip(times, rows) if int(row["status"]) & 1), None)
            if locked is not None:
                panels[0][column].axvline(locked, color="0.7", linewidth=0.6, linestyle=":")
        for level in (0.27, 0.43):
            panels[0][column].axhline(level, color="0.6", linewidth=0.6, linestyle="--")
        panels[0][column].set_title(corner, fontsize=9)
        panels[1][column].set_xlabel("time from reset (us)")
    panels[0][0].set_ylabel("vctrl (V)")
    panels[1][0].set_ylabel("band")
    panels[0][0].legend(fontsize=7)
    figure.suptitle(textwrap.fill(f"Cold lock from a discharged filter, dotted at locked (model, {run})", 90),
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "cold_lock.png"))


if __name__ == "__main__":
    usage = ("usage: plot.py tuning RUN OUTPUT_FOLDER CORNER=CSV...\n"
             "       plot.py phases RUN CSV OUTPUT_FOLDER\n"
             "       plot.py lock RUN CSV OUTPUT_FOLDER [MODEL_CSV]\n"
             "       plot.py cold RUN OUTPUT_FOLDER CORNER=CSV,CSV...")
    if len(sys.argv) >= 5 and sys.argv[1] == "tuning":
        corners = [argument.split("=", 1) for argument in sys.argv[4:]]
        if any(len(pair) != 2 for pair in corners):
            sys.exit(usage)
        tuning(corners, sys.argv[3], sys.argv[2])
    elif len(sys.argv) == 5 and sys.argv[1] == "phases":
        phases(sys.argv[3], sys.argv[4], sys.argv[2])
    elif len(sys.argv) in (5, 6) and sys.argv[1] == "lock":
        transient(sys.argv[3], sys.argv[4], sys.argv[2], sys.argv[5] if len(sys.argv) == 6 else None)
    elif len(sys.argv) >= 5 and sys.argv[1] == "cold":
        corners = [argument.split("=", 1) for argument in sys.argv[4:]]
        if any(len(pair) != 2 for pair in corners):
            sys.exit(usage)
        cold(corners, sys.argv[3], sys.argv[2])
    else:
        sys.exit(usage)
