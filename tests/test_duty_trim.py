import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import duty  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

EVEN = {0: [50.0] * 4, 31: [50.0] * 4, 32: [50.0] * 4, 63: [50.0] * 4}


def test_trim_figures_of_known_spacings():
    figures = duty.trim_figures({0: 84.0, 31: 89.6, 32: 90.0, 63: 98.0}, EVEN, 32, 0, 63, 31)
    assert figures["span_down_deg"] == pytest.approx(6.0)
    assert figures["span_up_deg"] == pytest.approx(8.0)
    assert figures["step_deg"] == pytest.approx(8.0 / 31)
    assert figures["carry_step_deg"] == pytest.approx(0.4)
    assert figures["duty_error_pct"] == pytest.approx(0.0)


def test_trim_figures_take_the_larger_step_either_way():
    lower = duty.trim_figures({0: 80.0, 31: 89.7, 32: 90.0, 63: 93.1}, EVEN, 32, 0, 63, 31)
    upper = duty.trim_figures({0: 86.9, 31: 89.7, 32: 90.0, 63: 100.0}, EVEN, 32, 0, 63, 31)
    assert lower["step_deg"] == pytest.approx(10.0 / 32)
    assert upper["step_deg"] == pytest.approx(10.0 / 31)


def test_trim_figures_take_the_worst_duty_of_any_code_and_side():
    spacing = {0: 84.0, 31: 89.8, 32: 90.0, 63: 96.0}
    low_worst = {0: [50.0, 49.2, 50.1, 50.0], 31: [50.0] * 4, 32: [50.3, 50.0, 50.0, 50.0], 63: [50.0, 50.0, 50.5, 50.0]}
    high_worst = {0: [50.0, 50.0, 50.3, 50.0], 31: [50.0] * 4, 32: [50.0, 50.2, 50.0, 50.0], 63: [50.0, 50.0, 50.0, 51.1]}
    assert duty.trim_figures(spacing, low_worst, 32, 0, 63, 31)["duty_error_pct"] == pytest.approx(0.8)
    assert duty.trim_figures(spacing, high_worst, 32, 0, 63, 31)["duty_error_pct"] == pytest.approx(1.1)


def test_trim_figures_of_a_reversed_trim_fail():
    with pytest.raises(MeasurementError):
        duty.trim_figures({0: 96.0, 31: 90.2, 32: 90.0, 63: 84.0}, EVEN, 32, 0, 63, 31)


def test_trim_figures_of_a_step_reversed_at_the_carry_fail():
    with pytest.raises(MeasurementError):
        duty.trim_figures({0: 84.0, 31: 90.2, 32: 90.0, 63: 96.0}, EVEN, 32, 0, 63, 31)


@pytest.mark.parametrize("spacing", [{0: 84.0, 31: 89.8, 63: 96.0}, {0: 84.0, 31: 89.8, 32: "x", 63: 96.0},
                                     {0: 84.0, 31: 89.8, 32: float("nan"), 63: 96.0}, {0: 84.0, 32: 90.0, 63: 96.0}])
def test_trim_figures_of_missing_or_garbled_spacing_fail(spacing):
    with pytest.raises(MeasurementError):
        duty.trim_figures(spacing, EVEN, 32, 0, 63, 31)


@pytest.mark.parametrize("duties", [{0: [50.0] * 4, 31: [50.0] * 4, 63: [50.0] * 4}, EVEN | {32: []}, EVEN | {32: ["x"] * 4},
                                    EVEN | {63: [50.0, float("nan"), 50.0, 50.0]}])
def test_trim_figures_of_missing_or_garbled_duty_fail(duties):
    with pytest.raises(MeasurementError):
        duty.trim_figures({0: 84.0, 31: 89.8, 32: 90.0, 63: 96.0}, duties, 32, 0, 63, 31)
