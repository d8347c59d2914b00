import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model_step  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

NS = 1e-9
PS = 1e-12
PERIOD = 3.2 * NS
TOLERANCE = PERIOD / 4


def edges(errors_ps, first=-2, offset=0.0):
    return [((first + k) * PERIOD + offset, error * PS) for k, error in enumerate(errors_ps)]


# transistor run: -6 ps settled, a 100 ps step, then a decay
TRANSISTOR = [-6.0, -6.0, -106.0, -90.0, -70.0, -50.0]


def test_error_pct_known_answer():
    # the largest difference is 10 ps at the fourth edge, of a 106 ps largest error
    model = edges([-6.0, -6.0, -106.0, -80.0, -65.0, -48.0])
    assert model_step.error_pct(model, edges(TRANSISTOR), TOLERANCE) == pytest.approx(100 * 10 / 106)


def test_error_pct_is_zero_for_the_same_run():
    assert model_step.error_pct(edges(TRANSISTOR), edges(TRANSISTOR), TOLERANCE) == 0.0


def test_error_pct_shows_a_swapped_sign():
    swapped = edges([-error for error in TRANSISTOR])
    # the 106 ps edge is off by 212 ps
    assert model_step.error_pct(swapped, edges(TRANSISTOR), TOLERANCE) == pytest.approx(200.0)


def test_error_pct_shows_a_factor_of_two():
    doubled = edges([2 * error for error in TRANSISTOR])
    assert model_step.error_pct(doubled, edges(TRANSISTOR), TOLERANCE) == pytest.approx(100.0)


def test_error_pct_divides_by_the_transistor_run():
    # the same 10 ps difference is 20% of a 50 ps run and 10% of a 100 ps run, whichever run holds the model
    small = edges([0.0, 50.0])
    large = edges([0.0, 100.0])
    assert model_step.error_pct(edges([0.0, 60.0]), small, TOLERANCE) == pytest.approx(20.0)
    assert model_step.error_pct(edges([0.0, 110.0]), large, TOLERANCE) == pytest.approx(10.0)


def test_edges_are_matched_by_time_not_by_order():
    # the model starts one cycle earlier and holds an edge the transistor run lacks
    model = edges([-6.0] + [-6.0, -6.0, -106.0, -90.0, -70.0, -50.0], first=-3)
    assert model_step.error_pct(model, edges(TRANSISTOR), TOLERANCE) == 0.0


def test_an_edge_offset_within_the_tolerance_is_matched():
    shifted = edges(TRANSISTOR, offset=15.7 * PS)
    assert model_step.error_pct(edges(TRANSISTOR), shifted, TOLERANCE) == 0.0


def test_an_unmatched_transistor_edge_fails():
    model = edges(TRANSISTOR[:-1])
    with pytest.raises(ValueError, match="no model edge"):
        model_step.error_pct(model, edges(TRANSISTOR), TOLERANCE)


def test_no_edge_fails():
    with pytest.raises(ValueError):
        model_step.error_pct([], edges(TRANSISTOR), TOLERANCE)
    with pytest.raises(ValueError):
        model_step.error_pct(edges(TRANSISTOR), [], TOLERANCE)


def test_a_transistor_run_without_error_fails():
    with pytest.raises(ValueError, match="zero"):
        model_step.error_pct(edges([0.0, 0.0]), edges([0.0, 0.0]), TOLERANCE)


# the worse of the two runs

def test_the_worse_run_is_taken_in_both_orders():
    model = edges([0.0, 100.0])
    close = edges([0.0, 95.0])
    far = edges([0.0, 80.0])
    worst, settle, ten = model_step.step_errors(model, close, far, TOLERANCE)
    assert (worst, settle, ten) == (pytest.approx(25.0), pytest.approx(100 * 5 / 95), pytest.approx(25.0))
    worst, settle, ten = model_step.step_errors(model, far, close, TOLERANCE)
    assert (worst, settle, ten) == (pytest.approx(25.0), pytest.approx(25.0), pytest.approx(100 * 5 / 95))


# pre-step error

def test_pre_step_is_the_mean_before_the_step():
    assert model_step.pre_step(edges([-4.0, -8.0, -106.0])) == pytest.approx(-6.0 * PS)


def test_pre_step_without_an_edge_before_fails():
    with pytest.raises(ValueError):
        model_step.pre_step(edges([-106.0], first=0))


# csv files

def write(path, text):
    path.write_text(text)
    return str(path)


def test_transistor_csv_is_read_with_the_delay_taken_off(tmp_path):
    path = write(tmp_path / "settle_transient.csv", "time_ns,error_ps\n-3.184,-6.37\n0.116,-106.45\n")
    read = model_step.transistor_edges(path, 15.7 * PS)
    assert read[0][0] == pytest.approx(-3.1997 * NS)
    assert read[1] == (pytest.approx(0.1003 * NS), pytest.approx(-106.45 * PS))


def test_model_csv_is_read_in_seconds(tmp_path):
    path = write(tmp_path / "model_transient.csv", "edge_s,error_s\n-3.2e-09,-6.1e-12\n1e-10,-1.061e-10\n")
    assert model_step.model_edges(path) == [(-3.2e-9, -6.1e-12), (1e-10, -1.061e-10)]


def test_a_missing_csv_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        model_step.model_edges(str(tmp_path / "model_transient.csv"))


@pytest.mark.parametrize("text", [
    "",
    "time_ns,error_ps\n",
    "edge_s,error_s\n-3.2e-09,-6.1e-12\n",
    "time_ns,error_ps\n-3.184,abc\n",
    "time_ns,error_ps\n-3.184\n",
    "time_ns,error_ps\n-3.184,-6.37,1\n",
    "time_ns,error_ps\n-3.184,nan\n",
])
def test_a_garbled_csv_fails(tmp_path, text):
    path = write(tmp_path / "ten_transient.csv", text)
    with pytest.raises(BenchError):
        model_step.transistor_edges(path, 0.0)
