import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import logic  # noqa: E402


def test_cases_and_their_failures():
    cases = logic.parse_cases("case_cold_n8 = 0\ncase_cannot_lock = 1\n\nfailures = 1\n", "run")
    assert cases == {"cold_n8": 0, "cannot_lock": 1}


def test_failures_must_count_the_failed_cases():
    with pytest.raises(logic.LogicError, match="failures reads 0"):
        logic.parse_cases("case_cold_n8 = 1\nfailures = 0\n", "run")


def test_missing_failures_line_fails():
    with pytest.raises(logic.LogicError, match="no failures line"):
        logic.parse_cases("case_cold_n8 = 0\n", "run")


def test_no_case_fails():
    with pytest.raises(logic.LogicError, match="no case"):
        logic.parse_cases("failures = 0\n", "run")


@pytest.mark.parametrize("line", ["case_cold_n8 = 2", "case_cold_n8 = passed", "case_cold_n8 0", "cold_n8 = 0",
                                  "failures = -1", "case_ = 0"])
def test_garbled_case_line_fails(line):
    with pytest.raises(logic.LogicError, match="unparsed line"):
        logic.parse_cases(f"case_ratio_write = 0\n{line}\nfailures = 0\n", "run")


def test_case_given_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_cases("case_a = 0\ncase_a = 0\nfailures = 0\n", "run")


def test_reset_line_among_other_output():
    assert logic.parse_reset("reset test: 24 outputs checked\nreset_unknown = 3\n") == 3
    assert logic.parse_reset("reset_unknown = 0") == 0


def test_missing_reset_line_fails():
    with pytest.raises(logic.LogicError, match="0 reset_unknown lines"):
        logic.parse_reset("reset test done\n")


def test_reset_line_twice_fails():
    with pytest.raises(logic.LogicError, match="2 reset_unknown lines"):
        logic.parse_reset("reset_unknown = 0\nreset_unknown = 0\n")


@pytest.mark.parametrize("line", ["reset_unknown = x", "reset_unknown = -1", "reset_unknown = 1.5"])
def test_garbled_reset_line_fails(line):
    with pytest.raises(logic.LogicError, match="unparsed line"):
        logic.parse_reset(line)
