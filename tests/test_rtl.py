import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join("tests", "faults", "band_search_direction.patch")


def make(target, cwd=ROOT, *settings):
    return subprocess.run(["make", "--no-print-directory", target, *settings], cwd=cwd, capture_output=True,
                          text=True)


def test_rtl_check_is_clean():
    result = make("rtl-check")
    assert result.returncode == 0, result.stdout + result.stderr


def test_rtl_unit_tests_pass():
    result = make("rtl-test")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^rtl-test: \d+ tests, 0 failed$", result.stdout, re.M), result.stdout


def test_reset_test_prints_one_figure_of_zero():
    result = make("reset-test")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M)
    assert figures == [("reset_unknown", "0")], result.stdout


def test_reset_test_fails_without_its_simulator():
    result = make("reset-test", ROOT, "IVERILOG=missing-iverilog", "RTL_BUILD=build/rtl-missing")
    assert result.returncode != 0
    assert "reset_unknown" not in result.stdout


def copy_tree(tmp_path):
    copy = tmp_path / "tree"
    copy.mkdir()
    for folder in ("rtl", "tests", "tools"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    shutil.copy(os.path.join(ROOT, "Makefile"), copy / "Makefile")
    return copy


def test_reset_test_counts_a_flip_flop_without_reset(tmp_path):
    copy = copy_tree(tmp_path)
    source = copy / "rtl" / "band_search.sv"
    text = source.read_text()
    assert text.count("      lower <= '0;\n") == 1
    source.write_text(text.replace("      lower <= '0;\n", ""))
    result = make("reset-test", cwd=copy)
    assert result.returncode == 0, result.stdout + result.stderr
    unknown = re.search(r"^reset_unknown = (\d+)$", result.stdout, re.M)
    assert unknown and int(unknown.group(1)) > 0, result.stdout


@pytest.mark.parametrize("source, old, new", [
    ("konringlock_ctrl.sv", "    .locked(locked),\n", ""),
    ("band_search.sv", "    decided = band;\n", ""),
    ("konringlock_ctrl.sv", "  assign clock = \\ref ;\n", "  assign clock = \\ref ;\n  assign clock = fb;\n"),
], ids=["undriven output", "latch", "two drivers"])
def test_rtl_check_refuses_a_broken_design(tmp_path, source, old, new):
    copy = copy_tree(tmp_path)
    path = copy / "rtl" / source
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    result = make("rtl-check", cwd=copy)
    assert result.returncode != 0, result.stdout + result.stderr


def test_band_search_fault_applies_and_is_caught(tmp_path):
    dry = subprocess.run(["patch", "-p1", "--dry-run", "-i", FAULT], cwd=ROOT, capture_output=True, text=True)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    assert "offset" not in dry.stdout and "fuzz" not in dry.stdout, dry.stdout

    copy = copy_tree(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-i", FAULT], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = make("rtl-test", cwd=copy)
    assert result.returncode != 0
    assert "FAIL bottom" in result.stdout, result.stdout
