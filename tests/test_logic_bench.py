# ============================================================================
# test_logic_bench.py  figures and failures of logic_bench.py
# ============================================================================

import os

import pytest

from scripts import logic_bench

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")
NAMES = ["checks", "failures"]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return logic_bench.read_figures(handle.read(), NAMES)


# -- figures -----------------------------------------------------------------
def test_passing_run():
    assert read_case("passing.log") == {"checks": 44221, "failures": 0}


def test_failing_run():
    assert read_case("failing.log")["failures"] == 832


@pytest.mark.parametrize("name", ["missing.log", "twice.log", "garbled.log", "no_checks.log"])
def test_bad_output_fails(name):
    with pytest.raises(logic_bench.BenchError):
        read_case(name)


# -- simulator runs -----------------------------------------------------------
@pytest.mark.parametrize("name", ["broken_tb", "crash_tb"])
def test_compile_error_and_crash_fail(tmp_path, name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench(str(tmp_path), os.path.join(CASES, f"{name}.sv"), name, NAMES)


def test_hang_times_out(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "TIMEOUT_S", 1)
    with pytest.raises(logic_bench.BenchError, match="timed out"):
        logic_bench.run_bench(str(tmp_path), os.path.join(CASES, "hang_tb.sv"), "hang_tb", NAMES)
