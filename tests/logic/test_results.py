import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/logic"))

import run  # noqa: E402
from benches import logic  # noqa: E402

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results"><testsuite name="all" package="all">
<testcase name="start_up/corner=nominal" classname="cases" time="11.2"/>
<testcase name="standby" classname="cases" time="5.3"><failure message="relock took 4.1 us"/></testcase>
<testcase name="overrides" classname="cases" time="0.5"/>
<testcase name="loss_of_lock" classname="cases" time="1.6"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


# COCOTB RESULTS

def test_cases_and_failures_are_counted(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert run.results(path) == (4, 2, ["standby", "loss_of_lock"])


def test_passing_cases_give_no_failure(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS.replace('<failure message="relock took 4.1 us"/>', "")
                    .replace('<error message="crash"/>', ""))
    assert run.results(path) == (4, 0, [])


def test_missing_results_fail(tmp_path):
    with pytest.raises(run.ResultError):
        run.results(tmp_path / "results.xml")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(run.ResultError):
        run.results(path)


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="results"><testsuite name="all"/></testsuites>')
    with pytest.raises(run.ResultError):
        run.results(path)


# RESET TEST OUTPUT

def test_unknown_outputs_are_read():
    assert logic.unknown_outputs("unknown output bit 29\nchecks = 8040\nunknown_outputs = 7\n") == 7
    assert logic.unknown_outputs("checks = 8040\nunknown_outputs = 0\n") == 0


def test_reset_output_without_the_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("checks = 8040\n")


def test_garbled_reset_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("unknown_outputs = x\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 3\n")
