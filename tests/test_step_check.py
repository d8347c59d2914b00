import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
spec = importlib.util.spec_from_file_location("step_check", os.path.join(ROOT, "bench", "step_check.py"))
step_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_check)

LIMITS = step_check.bounds("loop_phase")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as log:
        log.write(text)
    return path


def test_lock_row_bounds_come_from_the_limits():
    assert LIMITS["lock_err_ps"] == (None, 10)
    assert step_check.bounds("vco")["fmin_ghz"] == (None, 2.5)
    assert step_check.bounds("vco")["fmax_ghz"] == (5.0, None)


def test_shift_is_held_against_a_tenth_of_the_margin():
    (figure, full, half, shift, allowed), = step_check.compare("loop_phase", {"lock_err_ps": 4.0},
                                                             {"lock_err_ps": 4.5}, LIMITS)
    assert (figure, full, half) == ("lock_err_ps", 4.0, 4.5)
    assert shift == pytest.approx(0.5)
    assert allowed == pytest.approx(0.6)


def test_shift_counts_either_direction():
    forward = step_check.compare("loop_phase", {"lock_err_ps": 4.0}, {"lock_err_ps": 5.0}, LIMITS)
    backward = step_check.compare("loop_phase", {"lock_err_ps": 5.0}, {"lock_err_ps": 4.0}, LIMITS)
    assert forward[0][3] == pytest.approx(backward[0][3]) == pytest.approx(1.0)
    assert forward[0][4] == pytest.approx(0.6)
    assert backward[0][4] == pytest.approx(0.5)


def test_lower_bound_margin_and_unmet_row():
    assert step_check.allowed_shift("fmax_ghz", 7.0, {"fmax_ghz": (5.0, None)}, {}) == pytest.approx(0.2)
    assert step_check.allowed_shift("fmin_ghz", 3.0, {"fmin_ghz": (None, 2.5)}, {}) == 0.0
    assert step_check.allowed_shift("kvco_centre_ghz_per_v", -5.0, {}, {}) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        step_check.allowed_shift("chatter_mhz", 1.0, {}, {})


def test_main_fails_on_a_large_shift(tmp_path, capsys):
    full = write(tmp_path, "full.log", "lock_err_ps = 4\ncpu_s = 100\n")
    near = write(tmp_path, "near.log", "lock_err_ps = 4.3\n")
    far = write(tmp_path, "far.log", "lock_err_ps = 6\n")
    assert step_check.main("loop_phase", full, near) == 0
    assert step_check.main("loop_phase", full, far) == 1
    assert "1 over" in capsys.readouterr().out


def test_missing_or_garbled_logs_fail(tmp_path):
    full = write(tmp_path, "full.log", "lock_err_ps = 4\n")
    with pytest.raises(ValueError, match="missing"):
        step_check.compare("loop_phase", step_check.read_figures(full),
                           step_check.read_figures(write(tmp_path, "empty.log", "")), LIMITS)
    with pytest.raises(ValueError, match="not a name = value"):
        step_check.read_figures(write(tmp_path, "garbled.log", "lock_err_ps 4\n"))
    with pytest.raises(ValueError, match="not a number"):
        step_check.read_figures(write(tmp_path, "word.log", "lock_err_ps = four\n"))
    with pytest.raises(OSError):
        step_check.read_figures(os.path.join(tmp_path, "absent.log"))
