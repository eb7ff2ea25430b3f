import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

BENCH = """  corner_typ: code 15, count 512, lock after 17.56 us
case corner_typ: passed
  check failed: code 15 is 16
case tie_odd: failed
cases = 2
refloss_flag_periods = 7.175
relock_us = 0.728
failures = 1
"""

RESET = "outputs_checked = 84\nunknown_outputs = 3\n"


def test_bench_output_is_read():
    found = logic.parse_bench(BENCH)
    assert found["failures"] == 1 and found["cases"] == 2
    assert found["refloss_flag_periods"] == pytest.approx(7.175)
    assert found["relock_us"] == pytest.approx(0.728)
    assert found["results"] == {"corner_typ": True, "tie_odd": False}


def test_reset_output_is_read():
    assert logic.parse_reset(RESET) == {"outputs_checked": 84, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    BENCH.replace("failures = 1\n", ""),
    BENCH.replace("failures = 1", "failures = one"),
    BENCH.replace("failures = 1", "failures = nan"),
    BENCH.replace("failures = 1", "failures = 1.5"),
    BENCH.replace("failures = 1", "failures = -1"),
    BENCH.replace("failures = 1", "failures = 0"),
    BENCH.replace("cases = 2", "cases = 3"),
    BENCH.replace("case tie_odd: failed", "case tie_odd: fail"),
    BENCH.replace("relock_us = 0.728", "relock_us = inf"),
    BENCH + "failures = 1\n",
    BENCH.replace("case tie_odd: failed", "case corner_typ: failed"),
    "",
])
def test_bad_bench_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


@pytest.mark.parametrize("text", [
    "outputs_checked = 84\n",
    "unknown_outputs = 0\n",
    "outputs_checked = 84\nunknown_outputs = x\n",
    "outputs_checked = 84\nunknown_outputs = 85\n",
    "outputs_checked = 0\nunknown_outputs = 0\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_missing_tool_fails():
    with pytest.raises(logic.BenchError):
        logic.tool("nokit-simulator")
