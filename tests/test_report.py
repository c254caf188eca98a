import numpy as np
import pytest

from solidquad import report
from solidquad.measure import MeasurementError


def test_figures_print_in_order(capsys):
    report.print_figures({"error_pct": 1.23456789, "settled": 1, "buffer_ma": 2.5e-4, "dc_up": np.float64(-0.5)})
    assert capsys.readouterr().out == "error_pct = 1.23457\nsettled = 1\nbuffer_ma = 0.00025\ndc_up = -0.5\n"


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, None, "1.2 mA"])
def test_figure_that_is_no_number_fails(capsys, value):
    with pytest.raises(MeasurementError, match="cpu_s"):
        report.print_figures({"error_pct": 1.5, "cpu_s": value, "buffer_ma": 2.0})
    assert capsys.readouterr().out == "error_pct = 1.5\n"
