import csv
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "konringlock-model")
CASES = os.path.join(ROOT, "tests", "cases")
PARAMS = os.path.join(CASES, "model.params")
TABLE = os.path.join(CASES, "model_table.txt")

REFERENCE_HZ = 312.5e6
PERIOD = 1 / REFERENCE_HZ
PS = 1e-12
RATIO_FIGURES = ["band", "vctrl_v", "kvco_ghz_per_v", "code", "icp_ua", "crossover_mhz", "bw_mhz", "pm_deg"]
STEP_FIGURES = ["vctrl_v", "lock_err_ps", "settled_err_ps", "step_peak_ps"]


@pytest.fixture(scope="module", autouse=True)
def built():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def run(*arguments):
    return subprocess.run([MODEL, *arguments], capture_output=True, text=True, timeout=120)


def figures(output, names):
    """The named figures of a run's output; every one must be there."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the model printed no {', '.join(missing)}")
    return found


def entries(path):
    with open(path) as source:
        return source.read().splitlines()


def edited(folder, path, replace=None, drop=(), add=()):
    """A copy of a parameter or table file with entries replaced, dropped or added."""
    replace = replace or {}
    lines = []
    for line in entries(path):
        name = line.split("=")[0].strip()
        if name in drop:
            continue
        if name in replace:
            line = f"{name} = {replace[name]}"
        lines.append(line)
    copy = os.path.join(folder, "edited_" + os.path.basename(path))
    with open(copy, "w") as output:
        output.write("\n".join(lines + list(add)) + "\n")
    return copy


def step(folder, params=PARAMS, table=TABLE, ratio=16, band=12, code=3, phase_step=100e-12, before=20,
         settle=400e-9, extra=()):
    out = os.path.join(folder, "step.csv")
    result = run("step", params, table, "--ratio", str(ratio), "--band", str(band), "--code", str(code),
                 "--vctrl", "0.35", "--phase-step", repr(phase_step), "--before", str(before),
                 "--settle", repr(settle), "--out", out, *extra)
    return result, out


def read_errors(path):
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    assert rows[0] == ["edge_s", "error_s"]
    return [(float(edge), float(error)) for edge, error in rows[1:]]


def quiet(folder, **replace):
    """The made-up parameters with no fixed charge, leakage or vtail droop, unless given."""
    values = {"pump_charge_c": 0, "pump_leak_a": 0, "vtail_droop_v_per_s": 0}
    values.update(replace)
    return edited(folder, PARAMS, replace=values)


# figures of a run

def test_no_figure_is_read_from_an_empty_output():
    with pytest.raises(ValueError):
        figures("", ["bw_min_mhz"])


def test_a_missing_figure_is_named():
    with pytest.raises(ValueError, match="pm_min_deg"):
        figures("bw_min_mhz = 7\nbw_max_mhz = 8\n", ["bw_min_mhz", "bw_max_mhz", "pm_min_deg"])


# sweep

def sweep_figures():
    result = run("sweep", PARAMS, TABLE)
    assert result.returncode == 0, result.stderr
    names = [f"ratio{ratio}_{name}" for ratio in range(8, 17) for name in RATIO_FIGURES]
    return figures(result.stdout, names + ["bw_min_mhz", "bw_max_mhz", "pm_min_deg"])


def test_sweep_picks_the_nearer_of_the_bracketing_bands():
    # vmid frequencies 1.9 GHz x 1.0844^band: 2.5 GHz lies between bands 3 (2.423) and 4 (2.627), 5 GHz
    # between bands 11 (4.630) and 12 (5.021)
    found = sweep_figures()
    assert found["ratio8_band"] == 3
    assert found["ratio16_band"] == 12


def test_sweep_lock_point_and_gain_of_the_band():
    found = sweep_figures()

    # band 12: f = F (1 + 1.3 x - 0.8 x^2), x = vctrl - 0.35, F = 1.9 GHz x 1.0844^12, all points on the quadratic
    scale = 1.9e9 * 1.0844 ** 12
    x = (-1.3 + math.sqrt(1.3 ** 2 - 4 * 0.8 * (5e9 / scale - 1))) / (-1.6)
    assert found["ratio16_vctrl_v"] == pytest.approx(0.35 + x, abs=2e-5)
    assert found["ratio16_kvco_ghz_per_v"] == pytest.approx(scale * (1.3 - 1.6 * x) / 1e9, rel=1e-3)


def test_sweep_takes_the_table_code_and_its_mean_current():
    found = sweep_figures()
    table = dict(line.split(" = ") for line in entries(TABLE) if not line.startswith("#"))
    for ratio in range(8, 17):
        code = int(table[f"code_n{ratio}_b{int(found[f'ratio{ratio}_band'])}"])
        assert found[f"ratio{ratio}_code"] == code
        assert found[f"ratio{ratio}_icp_ua"] == pytest.approx((4 + 2 * code) * 0.995, rel=1e-5)


def test_sweep_worst_figures_are_over_every_ratio():
    found = sweep_figures()
    bandwidths = [found[f"ratio{ratio}_bw_mhz"] for ratio in range(8, 17)]
    margins = [found[f"ratio{ratio}_pm_deg"] for ratio in range(8, 17)]
    assert found["bw_min_mhz"] == min(bandwidths)
    assert found["bw_max_mhz"] == max(bandwidths)
    assert found["pm_min_deg"] == min(margins)
    assert min(bandwidths) < max(bandwidths)


def test_sweep_bandwidth_follows_the_pump_current(tmp_path):
    # every used code is 2 to 5; four times the current moves each crossover well up
    base = sweep_figures()
    stronger = {f"pump_{side}_a_c{code}": value * 4 for code in range(32) for side, value in
                (("up", 4e-6 + 2e-6 * code), ("dn", (4e-6 + 2e-6 * code) * 0.99))}
    result = run("sweep", edited(tmp_path, PARAMS, replace=stronger), TABLE)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, ["bw_min_mhz", "ratio16_crossover_mhz"])
    assert found["ratio16_crossover_mhz"] > 2.5 * base["ratio16_crossover_mhz"]
    assert found["bw_min_mhz"] > 2.5 * base["bw_min_mhz"]


# step

def test_step_settles_to_the_fixed_charge_over_the_down_current(tmp_path):
    # code 3: UP 10 uA, DN 9.9 uA; a positive charge raises vctrl, so the feedback edge leads and DN cancels it
    result, out = step(tmp_path, params=quiet(tmp_path, pump_charge_c=0.02e-15), settle=3e-6)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, STEP_FIGURES + ["before_step_err_ps"])
    assert found["before_step_err_ps"] == pytest.approx(-0.02e-15 / 9.9e-6 / PS, abs=0.002)
    assert found["settled_err_ps"] == pytest.approx(-0.02e-15 / 9.9e-6 / PS, abs=0.002)
    assert found["lock_err_ps"] == pytest.approx(0.02e-15 / 9.9e-6 / PS, abs=0.002)


def test_step_settles_to_a_negative_charge_over_the_up_current(tmp_path):
    result, out = step(tmp_path, params=quiet(tmp_path, pump_charge_c=-0.05e-15))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, STEP_FIGURES + ["before_step_err_ps"])
    assert found["before_step_err_ps"] == pytest.approx(0.05e-15 / 10e-6 / PS, abs=0.002)


def test_step_without_warm_up_starts_on_the_reference_edge(tmp_path):
    result, out = step(tmp_path, params=quiet(tmp_path, pump_charge_c=0.02e-15), extra=("--warmup", "0"))
    assert result.returncode == 0, result.stderr
    rows = read_errors(out)
    assert rows[0] == (pytest.approx(-20 * PERIOD, abs=1e-15), pytest.approx(0, abs=1e-18))
    assert rows[19][1] < -0.5 * PS


def test_step_ignores_the_leak_of_a_pump_in_use(tmp_path):
    result, out = step(tmp_path, params=quiet(tmp_path, pump_charge_c=0.02e-15, pump_leak_a=-1e-9))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, ["before_step_err_ps"])
    assert found["before_step_err_ps"] == pytest.approx(-0.02e-15 / 9.9e-6 / PS, abs=0.002)


def linear_step(icp, kvco, ratio, r, cz, cp, phase_step, stop, points_per_period=400):
    """Phase error of the averaged linear loop after a reference step: the pump's mean current e Icp / T half a
    period late, the filter integrated exactly over each small step, and the feedback edge moved by -df / f."""
    dt = PERIOD / points_per_period
    delay = points_per_period // 2
    frequency = ratio * REFERENCE_HZ
    total = cz + cp
    tau = r * cz * cp / total
    decay = math.exp(-dt / tau)
    error = -phase_step
    history = [0.0] * delay
    vctrl = vzero = 0.0
    times, errors = [], []
    for k in range(int(stop / dt) + 1):
        times.append(k * dt)
        errors.append(error)
        history.append(error)
        current = icp * history.pop(0) / PERIOD
        before = vctrl
        charge = cp * vctrl + cz * vzero + current * dt
        settled = current * r * cz / total
        difference = settled + (vctrl - vzero - settled) * decay
        vctrl = (charge + cz * difference) / total
        vzero = (charge - cp * difference) / total
        error -= kvco * (before + vctrl) / 2 * dt / frequency
    return times, errors


def test_step_agrees_with_the_linear_loop(tmp_path):
    # DN as strong as UP, and the charge curve of both currents times the error
    even = {f"pump_error_charge_early_{error}ps_c": -10e-6 * error * PS for error in (1, 30, 100)}
    params = quiet(tmp_path, pump_dn_a_c3=10e-6, **even)
    result, out = step(tmp_path, params=params, before=200)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, STEP_FIGURES)
    gain = figures(run("sweep", params, TABLE).stdout, ["ratio16_kvco_ghz_per_v"])["ratio16_kvco_ghz_per_v"] * 1e9
    times, linear = linear_step(10e-6, gain, 16, 8e3, 14e-12, 0.7e-12, 100e-12, 400e-9)
    dt = times[1] - times[0]

    after = [(edge, error) for edge, error in read_errors(out) if edge > 0]
    assert after[0][0] == pytest.approx(100e-12, abs=1e-15)
    assert found["step_peak_ps"] == pytest.approx(100, abs=0.01)

    # The pulse's charge lands on Cp at once, where the linear loop spreads it over the period, so the first
    # 20 ns differ by up to 8 ps; the overshoot and the settling agree.
    model_overshoot = max(after, key=lambda pair: pair[1])
    linear_overshoot = max(linear)
    assert model_overshoot[1] == pytest.approx(linear_overshoot, rel=0.1)
    assert model_overshoot[0] - 100e-12 == pytest.approx(times[linear.index(linear_overshoot)], abs=10e-9)
    late = [abs(error - linear[round((edge - 100e-12) / dt)]) for edge, error in after if edge > 50e-9]
    assert max(late) < 1e-12


def test_step_halved_edge_tolerance_moves_no_error(tmp_path):
    first, out = step(tmp_path, before=400)
    assert first.returncode == 0, first.stderr
    coarse = read_errors(out)
    for tolerance in ("5e-17", "1e-19"):
        second, out = step(tmp_path, before=400, extra=("--edge-tolerance", tolerance))
        assert second.returncode == 0, second.stderr
        fine = read_errors(out)
        assert len(fine) == len(coarse)
        assert max(abs(a[1] - b[1]) for a, b in zip(coarse, fine)) < 0.01 * PS


def test_step_table_has_every_reference_edge(tmp_path):
    result, out = step(tmp_path, before=50, settle=100e-9)
    assert result.returncode == 0, result.stderr
    rows = read_errors(out)
    assert len(rows) == 50 + 32
    assert rows[0][0] == pytest.approx(-50 * PERIOD, abs=1e-15)
    assert rows[50][0] == pytest.approx(100e-12, abs=1e-15)


# refused inputs

def refused(result, name):
    assert result.returncode != 0
    assert name in result.stderr


def test_missing_entry_is_named(tmp_path):
    refused(run("sweep", edited(tmp_path, PARAMS, drop=["filter_r_ohm"]), TABLE), "filter_r_ohm")


def test_non_numeric_entry_is_named(tmp_path):
    refused(run("sweep", edited(tmp_path, PARAMS, replace={"pump_charge_c": "0.02f"}), TABLE), "pump_charge_c")


def test_charge_curve_entry_missing_or_not_finite_is_named(tmp_path):
    for name in ("pump_error_charge_code", "pump_error_charge_early_100ps_c", "pump_error_charge_late_1ps_c"):
        refused(run("sweep", edited(tmp_path, PARAMS, drop=[name]), TABLE), f"{name} is missing")
    for value in ("nan", "-inf"):
        params = edited(tmp_path, PARAMS, replace={"pump_error_charge_late_30ps_c": value})
        refused(step(tmp_path, params=params)[0], "pump_error_charge_late_30ps_c is not a number")


def test_step_follows_a_weaker_down_curve(tmp_path):
    # DN leading passes two thirds of its dc charge, so the loop pulls a feedback edge that the step left early
    # in more slowly
    weak = {f"pump_error_charge_early_{error}ps_c": -9.9e-6 * error * PS * 2 / 3 for error in (1, 30, 100)}
    found = {}
    for name, replace in (("even", {}), ("weak", weak)):
        folder = tmp_path / name
        folder.mkdir()
        result, out = step(folder, params=quiet(folder, **replace), settle=40e-9)
        assert result.returncode == 0, result.stderr
        found[name] = [error for edge, error in read_errors(out) if edge > 0]
    assert found["weak"][0] == pytest.approx(found["even"][0], abs=1e-18)
    assert found["weak"][9] < found["even"][9] - 10 * PS


def test_unknown_entry_is_named(tmp_path):
    refused(run("sweep", edited(tmp_path, PARAMS, add=["pump_gain = 1"]), TABLE), "pump_gain")


def test_ring_start_levels_are_taken_and_must_be_numbers(tmp_path):
    result = run("sweep", edited(tmp_path, PARAMS, add=["ring_lift_v = 0.46", "ring_cm_v = 0.47"]), TABLE)
    assert result.returncode == 0, result.stderr
    refused(run("sweep", edited(tmp_path, PARAMS, add=["ring_cm_v = low"]), TABLE), "ring_cm_v")


def test_band_whose_tuning_does_not_rise_is_named(tmp_path):
    params = edited(tmp_path, PARAMS, replace={"tuning_b5_v400_hz": 2.8e9})
    refused(run("sweep", params, TABLE), "tuning_b5")


def test_band_without_its_vmid_point_is_named(tmp_path):
    refused(run("sweep", edited(tmp_path, PARAMS, drop=["tuning_b7_v350_hz"]), TABLE), "tuning_b7_v350_hz")


def test_table_code_outside_the_pump_is_named(tmp_path):
    refused(run("sweep", PARAMS, edited(tmp_path, TABLE, replace={"code_n12_b8": 32})), "code_n12_b8")
    refused(run("sweep", PARAMS, edited(tmp_path, TABLE, replace={"code_n9_b2": -1})), "code_n9_b2")


def test_table_entry_missing_is_named(tmp_path):
    refused(run("sweep", PARAMS, edited(tmp_path, TABLE, drop=["code_n16_b15"])), "code_n16_b15")


def test_ratio_outside_the_divider_is_named(tmp_path):
    refused(step(tmp_path, ratio=17)[0], "--ratio")
    refused(step(tmp_path, ratio=7)[0], "--ratio")


def test_lock_outside_the_window_is_named(tmp_path):
    refused(step(tmp_path, band=9)[0], "ratio16_vctrl_v")


def test_pump_current_not_positive_at_a_used_code_is_named(tmp_path):
    refused(run("sweep", edited(tmp_path, PARAMS, replace={"pump_dn_a_c3": 0}), TABLE), "pump_dn_a_c3")
    refused(step(tmp_path, params=edited(tmp_path, PARAMS, replace={"pump_up_a_c3": -1e-6}))[0], "pump_up_a_c3")


def test_step_option_missing_is_named(tmp_path):
    result = run("step", PARAMS, TABLE, "--ratio", "16", "--band", "12", "--code", "3", "--vctrl", "0.35",
                 "--phase-step", "1e-10", "--before", "20", "--out", os.path.join(tmp_path, "step.csv"))
    refused(result, "--settle")


def test_tuning_entry_of_no_band_is_named(tmp_path):
    refused(run("sweep", edited(tmp_path, PARAMS, add=["tuning_b16_v350_hz = 7e9"]), TABLE), "tuning_b16_v350_hz")
    refused(run("sweep", edited(tmp_path, PARAMS, add=["tuning_b3_v35x_hz = 2e9"]), TABLE), "tuning_b3_v35x_hz")


# the control's runs

def with_preset(folder):
    return edited(folder, PARAMS, add=["preset_r_ohm = 53e3", "preset_v = 0.35"])


def test_control_runs_name_a_missing_preset_entry(tmp_path):
    for mode in ("cold", "relock", "logic"):
        refused(run(mode, PARAMS, TABLE), "preset_r_ohm")
    refused(run("cold", edited(tmp_path, PARAMS, add=["preset_r_ohm = 53e3"]), TABLE), "preset_v")


def test_cold_prints_each_ratio_and_the_worst(tmp_path):
    result = run("cold", with_preset(tmp_path), TABLE)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, ["cold_lock_n8_ns", "cold_lock_n12_ns", "cold_lock_n16_ns", "cold_lock_ns"])
    assert found["cold_lock_ns"] == max(found[f"cold_lock_n{ratio}_ns"] for ratio in (8, 12, 16))
    # bias, start and search alone take 176 + 4 x 24 + 2 x 96 reference cycles
    assert found["cold_lock_ns"] > 464 * PERIOD * 1e9


def test_relock_is_shorter_than_a_cold_lock(tmp_path):
    result = run("relock", with_preset(tmp_path), TABLE, "--ratio", "16")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, ["relock_n16_ns", "relocked_n16", "relock_ns"])
    assert found["relocked_n16"] == 1
    # the restart wait and the 16 qualifying cycles at least
    assert 32 * PERIOD * 1e9 < found["relock_ns"] < 1000


def test_control_run_option_outside_its_call_is_refused(tmp_path):
    refused(run("logic", with_preset(tmp_path), TABLE, "--ratio", "8"), "--ratio")
    refused(run("cold", with_preset(tmp_path), TABLE, "--ratio", "17"), "--ratio")
