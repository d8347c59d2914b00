"""Draws the tuning curves and the lock transient from the csv files that the vco and loop_phase benches write."""
import csv
import os
import sys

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


def tuning(path, out):
    rows = read(path)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vctrl"]), float(row["frequency_ghz"])) for row in rows if int(row["band"]) == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=2, linewidth=1)
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, bands 0 to 15, tt (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tuning_tt.png"))


def transient(path, out):
    rows = read(path)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot([float(row["time_ns"]) for row in rows], [float(row["error_ps"]) for row in rows], linewidth=1)
    axes.axhline(10, color="0.6", linewidth=0.8, linestyle="--")
    axes.axhline(-10, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time after the 100 ps reference step (ns)")
    axes.set_ylabel("feedback minus reference (ps)")
    axes.set_title("Lock transient, N = 16, 5 GHz, tt (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "lock_transient_tt.png"))


if __name__ == "__main__":
    plots = {"tuning": tuning, "lock": transient}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        sys.exit("usage: plot.py tuning|lock CSV OUTPUT_FOLDER")
    plots[sys.argv[1]](sys.argv[2], sys.argv[3])
