import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seq_flow  # noqa: E402
from seq_flow import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_flow"


def text(name):
    return (CASES / name).read_text()


def corners(slow, fast, side):
    return seq_flow.worst_of({
        "slow": seq_flow.parse_worst_slack(text(slow), side),
        "fast": seq_flow.parse_worst_slack(text(fast), side),
    })


# slack

def test_slack_of_each_corner():
    assert seq_flow.parse_worst_slack(text("timing_slow.log"), "max") == pytest.approx(1.6936, abs=1e-6)
    assert seq_flow.parse_worst_slack(text("timing_slow.log"), "min") == pytest.approx(0.6482, abs=1e-6)
    assert seq_flow.parse_worst_slack(text("timing_fast.log"), "max") == pytest.approx(3.8195, abs=1e-6)
    assert seq_flow.parse_worst_slack(text("timing_fast.log"), "min") == pytest.approx(0.1583, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert seq_flow.parse_worst_slack(text("timing_slow_violating.log"), "max") == pytest.approx(-0.052, abs=1e-6)
    assert seq_flow.parse_worst_slack(text("timing_slow_violating.log"), "min") == pytest.approx(-0.214, abs=1e-6)


@pytest.mark.parametrize("slow, fast, side, worst, corner", [
    ("timing_slow.log", "timing_fast.log", "max", 1.6936, "slow"),
    ("timing_slow.log", "timing_fast_violating.log", "max", -0.421, "fast"),
    ("timing_slow.log", "timing_fast.log", "min", 0.1583, "fast"),
    ("timing_slow_violating.log", "timing_fast.log", "min", -0.214, "slow"),
])
def test_worst_corner_in_either_order(slow, fast, side, worst, corner):
    value, found = corners(slow, fast, side)
    assert value == pytest.approx(worst, abs=1e-6)
    assert found == corner


@pytest.mark.parametrize("name, side", [
    ("timing_garbled.log", "min"),
    ("timing_unconstrained.log", "max"),
    ("drc_clean.rpt", "max"),
])
def test_unreadable_slack_raises(name, side):
    with pytest.raises(FigureError):
        seq_flow.parse_worst_slack(text(name), side)


def test_repeated_slack_line_raises():
    with pytest.raises(FigureError):
        seq_flow.parse_worst_slack(text("timing_slow.log") + text("timing_fast.log"), "max")


def test_no_corner_raises():
    with pytest.raises(FigureError):
        seq_flow.worst_of({})


# derate

def test_derate_read_back():
    assert seq_flow.parse_derate_pct(text("readback.sdc")) == pytest.approx(5.0, abs=1e-6)


def test_smallest_derate_of_cells_and_nets():
    assert seq_flow.parse_derate_pct(text("readback_split.sdc")) == pytest.approx(3.0, abs=1e-6)


def test_instance_derate_counts():
    assert seq_flow.parse_derate_pct(text("readback_instance.sdc")) == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("name", ["readback_late_only.sdc", "readback_garbled.sdc", "drc_clean.rpt"])
def test_missing_derate_raises(name):
    with pytest.raises(FigureError):
        seq_flow.parse_derate_pct(text(name))


# route

def test_clean_route():
    assert seq_flow.route_violations(text("drc_clean.rpt"), text("route_clean.json")) == 0


def test_route_violations_counted():
    assert seq_flow.route_violations(text("drc_three.rpt"), text("route_three.json")) == 3


@pytest.mark.parametrize("report, metrics", [
    ("drc_truncated.rpt", "route_three.json"),
    ("drc_three.rpt", "route_clean.json"),
    ("drc_clean.rpt", "route_unfinished.json"),
    ("drc_clean.rpt", "power_idle.log"),
])
def test_unreadable_route_raises(report, metrics):
    with pytest.raises(FigureError):
        seq_flow.route_violations(text(report), text(metrics))


# power

def test_reading_current():
    power = seq_flow.parse_total_power(text("power_read.log"))
    assert seq_flow.current_ua(power) == pytest.approx(64.617, abs=1e-3)


def test_idle_current():
    assert seq_flow.parse_annotation(text("power_idle.log")) == 3119
    power = seq_flow.parse_total_power(text("power_idle.log"))
    assert seq_flow.current_ua(power) == pytest.approx(4.953, abs=1e-3)


@pytest.mark.parametrize("name", ["power_no_total.log", "power_unbalanced.log", "timing_slow.log"])
def test_unreadable_power_raises(name):
    with pytest.raises(FigureError):
        seq_flow.parse_total_power(text(name))


@pytest.mark.parametrize("name", ["power_unannotated.log", "timing_slow.log"])
def test_missing_activity_raises(name):
    with pytest.raises(FigureError):
        seq_flow.parse_annotation(text(name))


# flow variables

def test_flow_variables():
    found = seq_flow.parse_flow_variables(text("variables.log"), ["CORNERS", "FAST_LIB_FILES"])
    assert found["CORNERS"] == "slow fast"
    assert found["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_missing_flow_variable_raises():
    with pytest.raises(FigureError):
        seq_flow.parse_flow_variables(text("variables.log"), ["CORNERS", "RESULTS_DIR"])
