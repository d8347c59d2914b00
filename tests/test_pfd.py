import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import ngspice_run as ng  # noqa: E402
import pfd  # noqa: E402

VDD = 0.7


def deck(label, offset_ps, step=5e-12):
    return pfd.deck("header.sp", "kit.sp", "cells.sp", VDD, label, offset_ps, f"pfd_{label}", step)


# one pfd a deck

def test_each_deck_holds_one_pfd_at_its_own_offset():
    text = deck("p30", 30)
    instances = [line for line in text.splitlines() if line.startswith("Xpfd")]
    assert len(instances) == 1 and instances[0].startswith("Xpfd_p30 ")
    fb = next(line for line in text.splitlines() if line.startswith("Vfb_p30"))
    assert f"pulse(0 {VDD} {pfd.DELAY + 30e-12} " in fb


def test_every_offset_is_run_once():
    labels = [label for label, _ in pfd.OFFSETS]
    assert len(set(labels)) == len(labels) == 9
    assert sorted(offset for _, offset in pfd.OFFSETS) == [-80, -30, -10, -5, 0, 5, 10, 30, 80]


def test_widths_are_read_from_the_second_cycle_edges_after_the_start():
    lines = [line for line in deck("m80", -80).splitlines() if line.startswith(".meas tran up_m80")]
    assert len(lines) == 1
    words = lines[0].split()
    # both crossings counted from a moment before the second cycle's earliest edge, after the start
    starts = [float(word[3:]) for word in words if word.startswith("td=")]
    assert len(starts) == 2 and starts[0] == starts[1]
    assert pfd.DELAY + 0.1e-9 < starts[0] < pfd.DELAY + pfd.PERIOD - 80e-12
    assert "rise=1" in words and "fall=1" in words
    stop = float(next(line for line in deck("m80", -80).splitlines() if line.startswith("tran ")).split()[2])
    assert stop > pfd.DELAY + pfd.PERIOD + 80e-12 + 0.3e-9


def test_capacitance_and_power_are_measured_at_zero_offset_only():
    assert all(name in deck("0", 0) for name in ("qref", "qfb", "idd"))
    assert not any(name in deck("m5", -5) for name in ("qref", "qfb", "idd"))


def test_deck_runs_at_its_step_with_the_tight_charge_tolerance():
    lines = deck("0", 0, 2.5e-12).splitlines()
    assert f".option method=trap chgtol={pfd.CHARGE_TOLERANCE:g}" in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[4]) == pytest.approx(2.5e-12)
    assert tran.split()[-1] == "uic"


# retake

def test_a_run_stopped_by_the_step_is_retaken_once_at_half_the_step(monkeypatch, tmp_path):
    steps = []

    def run(folder, name, text):
        steps.append((name, text))
        if len(steps) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.85e-09")
            raise ng.BenchError(f"run {name}: timestep too small")
        return {"up_0": 1.0}

    monkeypatch.setattr(ng, "run", run)
    name, values = ng.run_retaken(str(tmp_path), "pfd_0", lambda run_name, step: f"{run_name} {step:g}", 5e-12)
    assert name == "pfd_0_fine" and values == {"up_0": 1.0}
    assert [text for _, text in steps] == ["pfd_0 5e-12", "pfd_0_fine 2.5e-12"]


def test_other_failures_are_not_retaken(monkeypatch, tmp_path):
    def run(folder, name, text):
        (tmp_path / f"{name}.log").write_text("Error: singular matrix")
        raise ng.BenchError(f"run {name}: singular matrix")

    monkeypatch.setattr(ng, "run", run)
    with pytest.raises(ng.BenchError, match="singular"):
        ng.run_retaken(str(tmp_path), "pfd_0", lambda run_name, step: run_name, 5e-12)
