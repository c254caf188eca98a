import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import duty  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402


def test_trim_figures_of_known_spacings():
    figures = duty.trim_figures({0: 84.0, 32: 90.0, 63: 98.0}, 32, 0, 63)
    assert figures["span_down_deg"] == pytest.approx(6.0)
    assert figures["span_up_deg"] == pytest.approx(8.0)
    assert figures["step_deg"] == pytest.approx(8.0 / 31)


def test_trim_figures_take_the_larger_step_either_way():
    lower = duty.trim_figures({0: 80.0, 32: 90.0, 63: 93.1}, 32, 0, 63)
    upper = duty.trim_figures({0: 86.9, 32: 90.0, 63: 100.0}, 32, 0, 63)
    assert lower["step_deg"] == pytest.approx(10.0 / 32)
    assert upper["step_deg"] == pytest.approx(10.0 / 31)


def test_trim_figures_of_a_reversed_trim_fail():
    with pytest.raises(MeasurementError):
        duty.trim_figures({0: 96.0, 32: 90.0, 63: 84.0}, 32, 0, 63)


@pytest.mark.parametrize("spacing", [{0: 84.0, 63: 96.0}, {0: 84.0, 32: "x", 63: 96.0}, {0: 84.0, 32: float("nan"), 63: 96.0}])
def test_trim_figures_of_missing_or_garbled_spacing_fail(spacing):
    with pytest.raises(MeasurementError):
        duty.trim_figures(spacing, 32, 0, 63)
