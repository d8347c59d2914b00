"""Compares one bench's figures at its largest step and at half of it against a tenth of each row's margin."""
import os
import re
import sys
import tomllib

from ngspice_run import ROOT

LIMITS = os.path.join(ROOT, "signoff", "konringlock.limits.toml")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# the local gain has no row of its own; the loop gain may spread by 1.6 either way, so a tenth of 60%
GAIN_SHARE = 0.06
FIGURES = {
    "vco": ["fmin_ghz", "fmax_ghz", "overlap_min_pct", "amp_err_pct", "kvco_ratio", "kvco_centre_ghz_per_v"],
    "loop_phase": ["lock_err_ps"],
}


def read_figures(path):
    """name = value lines of a bench's log; any other non-empty line is refused."""
    figures = {}
    with open(path) as log:
        for number, line in enumerate(log, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not a name = value line: {line.strip()}")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}:{number}: {match.group(2)} is not a number")
    return figures


def bounds(bench, limits_path=LIMITS):
    """(min, max) of each figure of the bench from the rows that name it, tightest first."""
    with open(limits_path, "rb") as source:
        rows = tomllib.load(source).get("spec", [])
    found = {}
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench or row.get("stretch"):
            continue
        low, high = found.get(figure, (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        found[figure] = (low, high)
    return found


def allowed_shift(figure, value, limits, budgets):
    """A tenth of the figure's margin to its row, or to the plan's budget where no row names it."""
    if figure == "kvco_centre_ghz_per_v":
        return abs(value) * GAIN_SHARE
    low, high = limits.get(figure, budgets.get(figure, (None, None)))
    margins = [value - low] if low is not None else []
    margins += [high - value] if high is not None else []
    if not margins:
        raise ValueError(f"no row or budget bounds {figure}")
    return max(0.0, min(margins)) / 10


def compare(bench, full, half, limits, budgets=None):
    """(figure, value at the step, value at half, shift, allowed) for each figure the bench is checked on."""
    budgets = budgets or {}
    results = []
    for figure in FIGURES[bench]:
        for name, figures in (("the step", full), ("half the step", half)):
            if figure not in figures:
                raise ValueError(f"{figure} is missing from the run at {name}")
        shift = abs(half[figure] - full[figure])
        results.append((figure, full[figure], half[figure], shift, allowed_shift(figure, full[figure], limits, budgets)))
    return results


def main(bench, full_log, half_log):
    # the local gain ratio is bounded by the plan's 1.6, not by a row
    budgets = {"kvco_ratio": (None, 1.6)}
    results = compare(bench, read_figures(full_log), read_figures(half_log), bounds(bench), budgets)
    failed = 0
    for figure, full, half, shift, allowed in results:
        verdict = "ok" if shift < allowed else "over"
        failed += verdict != "ok"
        print(f"{figure}: {full:.6g} at the step, {half:.6g} at half, shift {shift:.4g}, allowed {allowed:.4g}, {verdict}")
    print(f"step check {bench}: {len(results) - failed} figures within a tenth of their margin, {failed} over")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in FIGURES:
        sys.exit(f"usage: step_check.py {'|'.join(FIGURES)} FULL_LOG HALF_LOG")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, ValueError) as error:
        sys.exit(f"step check: {error}")
