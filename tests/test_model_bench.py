import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def test_figures_read_echoed_lines():
    values = model_bench.figures((CASES / "read_path.log").read_text(), ["v_bl_mv", "i_ref_ua", "t_wordline_ns"])
    assert values == {"v_bl_mv": 199.297, "i_ref_ua": 3.84174, "t_wordline_ns": 1.4915}


def test_figures_skip_meas_printout():
    # the meas lines of ngspice carry padded names and are not figures
    with pytest.raises(ValueError, match="v_bl"):
        model_bench.figures((CASES / "read_path.log").read_text(), ["v_bl"])


def test_figures_missing_name_fails():
    with pytest.raises(ValueError, match="t_bias_us"):
        model_bench.figures((CASES / "read_path.log").read_text(), ["v_bl_mv", "t_bias_us"])


def test_figures_garbled_value_fails():
    with pytest.raises(ValueError):
        model_bench.figures((CASES / "garbled.log").read_text(), ["v_bl_mv", "i_ref_ua"])


def test_figures_failed_measure_fails():
    with pytest.raises(ValueError, match="nan"):
        model_bench.figures((CASES / "failed_measure.log").read_text(), ["i_ref_ua"])


def test_figures_empty_input_fails():
    with pytest.raises(ValueError):
        model_bench.figures("", ["v_bl_mv"])


def test_decision_levels():
    assert model_bench.decision(0.99) is True
    assert model_bench.decision(0.01) is False
    with pytest.raises(ValueError):
        model_bench.decision(0.5)


def threshold(trips):
    def decide(trials):
        return [[r < trip for r in pair] for pair, trip in zip(trials, trips)]
    return decide


def test_search_finds_two_thresholds():
    found = model_bench.search(threshold([44e3, 61e3]), 2)
    assert abs(found[0] / 44e3 - 1) < 0.004
    assert abs(found[1] / 61e3 - 1) < 0.004


def test_search_keeps_the_cases_apart():
    found = model_bench.search(threshold([61e3, 44e3]), 2)
    assert abs(found[0] / 61e3 - 1) < 0.004
    assert abs(found[1] / 44e3 - 1) < 0.004


def test_search_with_the_sign_swapped_fails():
    # a decision that reads 1 above the trip is not a trip
    def decide(trials):
        return [[r > 44e3 for r in pair] for pair in trials]
    with pytest.raises(ValueError):
        model_bench.search(decide, 1)


def test_search_outside_the_bracket_fails():
    with pytest.raises(ValueError, match="bracket"):
        model_bench.search(threshold([500e3]), 1)
    with pytest.raises(ValueError, match="bracket"):
        model_bench.search(threshold([500.0]), 1)


def test_trip_error_takes_the_worse_case_in_either_order():
    assert model_bench.trip_error_pct(50e3, [45e3, 52e3]) == pytest.approx(100 * 5 / 45)
    assert model_bench.trip_error_pct(50e3, [52e3, 45e3]) == pytest.approx(100 * 5 / 45)


def test_trip_error_is_relative_to_the_transistors():
    assert model_bench.trip_error_pct(55e3, [50e3]) == pytest.approx(10.0)
    assert model_bench.trip_error_pct(45e3, [50e3]) == pytest.approx(10.0)
    assert not math.isclose(model_bench.trip_error_pct(100e3, [50e3]), 50.0)
