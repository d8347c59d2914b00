import math
import os
import statistics
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import buffer  # noqa: E402
import mismatch  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

VDD = 0.7


def sweep(offset, gain=200.0, span=0.02, points=401, falling=False):
    """A buffer's output against a differential input swept over +-span, crossing vdd/2 at offset."""
    differential = [-span + 2 * span * k / (points - 1) for k in range(points)]
    sign = -1 if falling else 1
    out = [min(VDD, max(0.0, VDD / 2 + sign * gain * (value - offset))) for value in differential]
    return differential, out


# offset reader

def test_known_crossing_is_read_in_volts_of_differential_input():
    differential, out = sweep(3e-3)
    assert buffer.input_offset(differential, out, VDD / 2, "seed0") == pytest.approx(3e-3, abs=1e-6)


def test_a_factor_of_two_shows():
    # an offset read against one input alone, or twice the difference, would land at 1.5 or 6 mV
    differential, out = sweep(3e-3)
    found = buffer.input_offset(differential, out, VDD / 2, "seed0")
    assert abs(found - 1.5e-3) > 1e-3 and abs(found - 6e-3) > 1e-3
    half = [value / 2 for value in differential]
    assert buffer.input_offset(half, out, VDD / 2, "seed0") == pytest.approx(1.5e-3, abs=1e-6)


def test_a_swapped_sign_shows():
    differential, out = sweep(-4e-3)
    assert buffer.input_offset(differential, out, VDD / 2, "seed0") == pytest.approx(-4e-3, abs=1e-6)
    differential, out = sweep(4e-3)
    assert buffer.input_offset(differential, out, VDD / 2, "seed0") == pytest.approx(4e-3, abs=1e-6)


def test_a_falling_output_reads_the_same_crossing():
    differential, out = sweep(2e-3, falling=True)
    assert buffer.input_offset(differential, out, VDD / 2, "seed0") == pytest.approx(2e-3, abs=1e-6)


def test_the_deck_drives_the_difference_not_one_side(monkeypatch):
    # v(inp) - v(inn) must be v(vd): the two controlled sources split it half and half
    monkeypatch.setattr(buffer, "HEADER", "header.spice", raising=False)
    monkeypatch.setattr(buffer, "NETLIST", "cells.spice", raising=False)
    deck = buffer.offset_deck("kit.sp", "copies.sp", ["nominal", "seed0"], 0.5, 0.37)
    gains = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] in ("Ep", "En"):
            assert words[2] == "cm" and words[3] == "vd" and words[4] == "0"
            gains[words[1]] = float(words[5])
    assert gains["inp"] - gains["inn"] == pytest.approx(1.0)
    assert gains["inp"] + gains["inn"] == pytest.approx(0.0)
    assert "Vcm cm 0 pwl(0 0 0.5n 0.5)" in deck


def test_no_crossing_fails_with_the_copy_named():
    differential, out = sweep(0.05)
    with pytest.raises(BenchError, match="seed7.*0 times"):
        buffer.input_offset(differential, out, VDD / 2, "seed7")


def test_more_than_one_crossing_fails():
    differential, out = sweep(0.0)
    out = out + out[::-1]
    differential = differential + [value + 0.05 for value in differential]
    with pytest.raises(BenchError, match="2 times"):
        buffer.input_offset(differential, out, VDD / 2, "seed1")


def test_missing_or_garbled_input_fails():
    differential, out = sweep(1e-3)
    with pytest.raises(BenchError):
        buffer.input_offset([], [], VDD / 2, "seed2")
    with pytest.raises(BenchError):
        buffer.input_offset(differential, out[:-1], VDD / 2, "seed2")
    with pytest.raises(BenchError, match="finite"):
        buffer.input_offset(differential, out[:10] + [math.nan] + out[11:], VDD / 2, "seed2")
    with pytest.raises(BenchError, match="finite"):
        buffer.input_offset(differential, out[:10] + ["0.3"] + out[11:], VDD / 2, "seed2")


def write_ramp(path, offsets, rows=201, garble=False):
    with open(path, "w") as out:
        for k in range(rows):
            time = k * 0.1e-9
            vd = -0.02 + 0.04 * max(0, k - 20) / (rows - 21)
            values = [min(VDD, max(0.0, VDD / 2 + 200 * (vd - offset))) for offset in offsets]
            out.write(" ".join(f"{value:.9g}" for value in [time, vd] + values) + "\n")
        if garble:
            out.write("1e-8 0.01 nan? 0.3\n")


def test_offsets_are_read_from_the_ramp_file(tmp_path):
    path = tmp_path / "offset.dat"
    write_ramp(path, [0.5e-3, -3e-3, 6e-3])
    found = buffer.read_offsets(str(path), ["nominal", "seed0", "seed1"], VDD / 2)
    assert found["nominal"] == pytest.approx(0.5e-3, abs=1e-6)
    assert found["seed0"] == pytest.approx(-3e-3, abs=1e-6)
    assert found["seed1"] == pytest.approx(6e-3, abs=1e-6)


def test_missing_garbled_or_short_ramp_file_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        buffer.read_offsets(str(tmp_path / "none.dat"), ["nominal"], VDD / 2)
    path = tmp_path / "garbled.dat"
    write_ramp(path, [0.0, 1e-3], garble=True)
    with pytest.raises(BenchError, match="unparsed"):
        buffer.read_offsets(str(path), ["nominal", "seed0"], VDD / 2)
    path = tmp_path / "short.dat"
    write_ramp(path, [0.0])
    with pytest.raises(BenchError, match="columns"):
        buffer.read_offsets(str(path), ["nominal", "seed0"], VDD / 2)


# spread over the seeds

def test_sigma_is_the_sample_deviation_and_worst_the_largest_either_side():
    values = [1e-3, -5e-3, 3e-3, 0.5e-3]
    for order in (values, values[::-1]):
        sigma, worst = buffer.offset_spread(order)
        assert sigma == pytest.approx(statistics.stdev(values))
        assert worst == -5e-3
    values = [-1e-3, 4e-3, -2e-3]
    for order in (values, values[::-1]):
        assert buffer.offset_spread(order)[1] == 4e-3


def test_sigma_needs_two_offsets():
    with pytest.raises(BenchError):
        buffer.offset_spread([1e-3])


# the seeded copies

NETLIST = """.subckt cml2cmos inp inn out en vbn vdd vss
Ninp amp inp tail vss nmos_sram nfin=100 l=20n ; pair
Ninn diode inn tail vss nmos_sram nfin=100 l=20n
Rdeg vdd srcd {10k*rscale}
.ends cml2cmos
"""


def test_seed_list_of_the_wrong_length_fails():
    with pytest.raises(BenchError, match="20 are needed"):
        buffer.offset_netlist(NETLIST, list(range(19)))
    with pytest.raises(BenchError, match="20 are needed"):
        buffer.offset_netlist(NETLIST, list(range(19)) + [0])
    assert buffer.OFFSET_SEEDS == list(range(20))


def test_every_seed_copy_has_its_own_offsets_and_the_nominal_none():
    text = buffer.offset_netlist(NETLIST, list(range(20)))
    copies = mismatch.subcircuits(text)
    assert set(copies) == {"buffer_nominal"} | {f"buffer_seed{seed}" for seed in range(20)}
    assert not any("delvtrand" in line for line in copies["buffer_nominal"][1])
    seen = set()
    for seed in range(20):
        body = copies[f"buffer_seed{seed}"][1]
        values = [float(line.split("delvtrand=")[1]) for line in body if line.startswith("N")]
        offset = mismatch.seeded_offset(seed)
        assert values == pytest.approx([offset(100), offset(100)], rel=1e-5)
        assert "Rdeg vdd srcd {10k*rscale}" in body
        seen.add(tuple(values))
    assert len(seen) == 20


def test_missing_buffer_fails():
    with pytest.raises(BenchError, match="cml2cmos"):
        buffer.offset_netlist(NETLIST.replace("cml2cmos", "other"), list(range(20)))


# edge timing at 5 GHz

def square(times, delay, period=200e-12):
    """A clipped sine rising through vdd/2 at delay and every period after it."""
    return [min(VDD, max(0.0, VDD / 2 + VDD * math.sin(2 * math.pi * (moment - delay) / period)))
            for moment in times]


def test_edge_shifts_are_read_against_the_nominal_copy():
    times = [k * 1e-12 for k in range(2000)]
    outputs = {"nominal": square(times, 40e-12), "seed0": square(times, 41.5e-12), "seed1": square(times, 38e-12)}
    shifts = buffer.edge_shifts(times, outputs, VDD / 2, 0.5e-9)
    assert shifts["nominal"] == 0
    assert shifts["seed0"] == pytest.approx(1.5e-12, abs=0.2e-12)
    assert shifts["seed1"] == pytest.approx(-2e-12, abs=0.2e-12)


def test_an_edge_count_that_differs_or_a_silent_copy_fails():
    times = [k * 1e-12 for k in range(2000)]
    outputs = {"nominal": square(times, 40e-12), "seed0": [0.0] * len(times)}
    with pytest.raises(BenchError, match="seed0 has 0 rising edges"):
        buffer.edge_shifts(times, outputs, VDD / 2, 0.5e-9)
    with pytest.raises(BenchError, match="nominal has 0 rising edges"):
        buffer.edge_shifts(times, {"nominal": [0.0] * len(times)}, VDD / 2, 0.5e-9)


def test_offset_deck_runs_at_its_step_and_writes_under_its_own_name(monkeypatch):
    monkeypatch.setattr(buffer, "HEADER", "header.spice", raising=False)
    monkeypatch.setattr(buffer, "NETLIST", "cells.spice", raising=False)
    lines = buffer.offset_deck("kit.sp", "copies.sp", ["nominal", "seed0"], 0.5, 0.37, "offset_fine", 10e-12).splitlines()
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[4]) == pytest.approx(10e-12)
    assert any(line.startswith("wrdata offset_fine.dat v(vd) v(out_nominal) v(out_seed0)") for line in lines)
    assert lines[0] == "buffer offset_fine"


def test_edges_are_read_over_whole_periods_after_the_first():
    assert buffer.EDGE_WINDOW * buffer.EDGE_HZ >= 2
    assert buffer.EDGE_STOP - buffer.EDGE_WINDOW >= 1 / buffer.EDGE_HZ
