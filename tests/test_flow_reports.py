import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "flow"


def call(command):
    script = f"source {{{ROOT / 'flow' / 'flow.tcl'}}}\nputs [{command}]\n"
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, cwd=CASES, timeout=60)


def value(command):
    result = call(command)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def fails(command):
    result = call(command)
    return result.returncode != 0 and result.stdout.strip() == ""


def test_known_slacks_and_area():
    assert float(value("read_slack slow.rpt max")) == pytest.approx(1.2352)
    assert float(value("read_slack slow.rpt min")) == pytest.approx(0.2992)
    assert float(value("read_slack fast.rpt min")) == pytest.approx(0.0975)
    assert float(value("read_area slow.rpt")) == pytest.approx(20577)


@pytest.mark.parametrize("order", [["slow.rpt", "fast.rpt"], ["fast.rpt", "slow.rpt"]])
def test_worst_of_two_in_either_order(order):
    reports = " ".join(order)
    assert float(value(f"worst_slack {{{reports}}} max")) == pytest.approx(1.2352)
    assert float(value(f"worst_slack {{{reports}}} min")) == pytest.approx(0.0975)


def test_negative_slack_keeps_its_sign():
    assert float(value("read_slack negative.rpt max")) == pytest.approx(-0.3170)
    assert float(value("worst_slack {slow.rpt negative.rpt} min")) == pytest.approx(-0.0420)


@pytest.mark.parametrize("command", [
    "read_slack absent.rpt max",
    "read_slack garbled.rpt max",
    "read_slack no_slack.rpt min",
    "read_slack infinite.rpt max",
    "read_slack twice.rpt max",
    "worst_slack {slow.rpt garbled.rpt} max",
    "worst_slack {fast.rpt absent.rpt} min",
    "worst_slack {} max",
    "read_area no_area.rpt",
])
def test_a_missing_or_garbled_timing_report_fails(command):
    assert fails(command)


def test_route_violations_from_metric_and_report():
    assert value("read_route_violations route_clean.json route_clean_drc.rpt") == "0"
    assert value("read_route_violations route_three.json route_three_drc.rpt") == "3"


@pytest.mark.parametrize("command", [
    "read_route_violations route_mismatch.json route_three_drc.rpt",
    "read_route_violations route_three.json route_clean_drc.rpt",
    "read_route_violations route_no_metric.json route_clean_drc.rpt",
    "read_route_violations route_truncated.json route_clean_drc.rpt",
    "read_route_violations route_clean.json absent_drc.rpt",
    "read_route_violations absent.json route_clean_drc.rpt",
])
def test_a_missing_or_garbled_route_report_fails(command):
    assert fails(command)


def test_cpu_seconds():
    assert float(value("read_cpu cpu.time")) == pytest.approx(199.00 + 11.98)
    assert fails("read_cpu cpu_garbled.time")
    assert fails("read_cpu absent.time")
