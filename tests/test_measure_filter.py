import numpy as np
import pytest

from solidquad.measure_filter import filter_impedance, fit_filter

R, C1, C2 = 34e3, 28e-12, 0.7e-12
FREQUENCY = np.logspace(3, 9, 121)


def close(value, expected):
    return abs(value / expected - 1) < 0.01


def test_known_filter_comes_back():
    fitted = fit_filter(FREQUENCY, filter_impedance(FREQUENCY, R, C1, C2))
    assert close(fitted["r_ohm"], R)
    assert close(fitted["c1_f"], C1)
    assert close(fitted["c2_f"], C2)


def test_descending_sweep_gives_the_same_values():
    fitted = fit_filter(FREQUENCY[::-1], filter_impedance(FREQUENCY[::-1], R, C1, C2))
    assert close(fitted["c1_f"], C1) and close(fitted["c2_f"], C2)


def test_other_values_are_told_apart():
    doubled = fit_filter(FREQUENCY, filter_impedance(FREQUENCY, 2 * R, C1, C2))
    assert close(doubled["r_ohm"], 2 * R) and not close(doubled["r_ohm"], R)
    halved = fit_filter(FREQUENCY, filter_impedance(FREQUENCY, R, C1 / 2, C2))
    assert close(halved["c1_f"], C1 / 2) and not close(halved["c1_f"], C1)
    swapped = fit_filter(FREQUENCY, filter_impedance(FREQUENCY, R, C2 * 10, C1 / 10))
    assert not close(swapped["c1_f"], C1) and not close(swapped["c2_f"], C2)


def test_noisy_data_still_fit():
    rng = np.random.default_rng(7)
    z = filter_impedance(FREQUENCY, R, C1, C2) * (1 + 0.002 * rng.standard_normal(FREQUENCY.size))
    fitted = fit_filter(FREQUENCY, z)
    assert close(fitted["r_ohm"], R) and close(fitted["c1_f"], C1) and close(fitted["c2_f"], C2)


@pytest.mark.parametrize(
    "frequency, impedance",
    [
        (FREQUENCY[:5], filter_impedance(FREQUENCY[:5], R, C1, C2)),
        (FREQUENCY, filter_impedance(FREQUENCY, R, C1, C2)[:-1]),
        (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, filter_impedance(FREQUENCY, R, C1, C2))),
        (FREQUENCY, np.full(FREQUENCY.size, 1e3 + 0j)),
        (FREQUENCY, 1 / (2j * np.pi * FREQUENCY * 1e-12) + 5e3 * (FREQUENCY > 1e6)),
        (np.array([]), np.array([])),
    ],
    ids=["too-few", "length-mismatch", "nan", "resistor", "garbled", "empty"],
)
def test_bad_data_fail(frequency, impedance):
    with pytest.raises(ValueError):
        fit_filter(frequency, impedance)
