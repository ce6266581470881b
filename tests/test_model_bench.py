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


def linear(trips, slope_mv=12.0):
    # sense node minus reference in mV, falling with the cell's conductance
    def measure(trials):
        return [slope_mv * 1e3 * (1 / trip - 1 / r) * trip for r, trip in zip(trials, trips)]
    return measure


def test_balance_finds_a_linear_crossing():
    found = model_bench.balance(linear([54e3]), [48e3])
    assert found[0] == pytest.approx(54e3, rel=1e-3)


def test_balance_keeps_the_cases_apart_in_either_order():
    found = model_bench.balance(linear([44e3, 61e3]), [50e3, 50e3])
    assert found == pytest.approx([44e3, 61e3], rel=1e-3)
    found = model_bench.balance(linear([61e3, 44e3]), [50e3, 50e3])
    assert found == pytest.approx([61e3, 44e3], rel=1e-3)


def test_balance_follows_a_curved_difference():
    # a sense node that saturates away from the trip
    def measure(trials):
        return [300.0 * math.tanh(3.0 * math.log(r / 52e3)) for r in trials]
    found = model_bench.balance(measure, [40e3])
    assert found[0] == pytest.approx(52e3, rel=2e-3)


def test_balance_counts_the_runs():
    runs = []

    def measure(trials):
        runs.append(trials)
        return linear([54e3])(trials)
    model_bench.balance(measure, [48e3])
    assert len(runs) == 3


def test_balance_ends_at_a_first_trial_on_the_trip():
    runs = []

    def measure(trials):
        runs.append(trials)
        return linear([54e3])(trials)
    assert model_bench.balance(measure, [54.005e3]) == [54.005e3]
    assert len(runs) == 1


def test_balance_steps_towards_the_trip_from_either_side():
    for start in (40e3, 70e3):
        runs = []

        def measure(trials):
            runs.append(trials[0])
            return linear([54e3])(trials)
        model_bench.balance(measure, [start])
        assert abs(runs[1] - 54e3) < abs(runs[0] - 54e3)


def test_balance_with_the_sign_swapped_fails():
    # a sense node that rises as the cell conducts more is no current compare
    def measure(trials):
        return [-v for v in linear([54e3])(trials)]
    with pytest.raises(ValueError, match="does not fall"):
        model_bench.balance(measure, [48e3])


def test_balance_outside_the_bracket_fails():
    with pytest.raises(ValueError, match="bracket"):
        model_bench.balance(linear([2e6]), [200e3])
    with pytest.raises(ValueError, match="bracket"):
        model_bench.balance(linear([54e3]), [500.0])


def test_balance_that_never_settles_fails():
    # a difference that jumps by 10 mV at the trip has no crossing within 2 mV
    def measure(trials):
        return [10.0 if r > 54e3 else -10.0 for r in trials]
    with pytest.raises(ValueError):
        model_bench.balance(measure, [48e3])


def test_latch_must_read_the_side_of_its_inputs():
    model_bench.check_latch(-100.0, 0.99)
    model_bench.check_latch(100.0, 0.01)
    with pytest.raises(ValueError, match="reads 0"):
        model_bench.check_latch(-100.0, 0.01)
    with pytest.raises(ValueError, match="reads 1"):
        model_bench.check_latch(100.0, 0.99)


def test_latch_near_its_trip_may_read_either_way():
    model_bench.check_latch(10.0, 0.99)
    model_bench.check_latch(-10.0, 0.01)


def test_undecided_latch_away_from_the_trip_fails():
    with pytest.raises(ValueError, match="undecided"):
        model_bench.check_latch(-100.0, 0.5)


def test_neighbour_shift_is_relative_to_blank_neighbours():
    assert model_bench.neighbour_shift_pct(50e3, 45e3) == pytest.approx(10.0)
    assert model_bench.neighbour_shift_pct(45e3, 50e3) == pytest.approx(100 * 5 / 45)


def test_trip_error_takes_the_worse_case_in_either_order():
    assert model_bench.trip_error_pct(50e3, [45e3, 52e3]) == pytest.approx(100 * 5 / 45)
    assert model_bench.trip_error_pct(50e3, [52e3, 45e3]) == pytest.approx(100 * 5 / 45)


def test_trip_error_is_relative_to_the_transistors():
    assert model_bench.trip_error_pct(55e3, [50e3]) == pytest.approx(10.0)
    assert model_bench.trip_error_pct(45e3, [50e3]) == pytest.approx(10.0)
    assert not math.isclose(model_bench.trip_error_pct(100e3, [50e3]), 50.0)


def test_unknown_arguments_fail():
    with pytest.raises(ValueError, match="unknown"):
        model_bench.main(["--model"])
