import numpy as np
import pytest

from solidquad.measure_pump import crossings, cycle_charge, mismatch_pct, pulse_widths, window_mean, worst

TIME = np.linspace(0, 100e-9, 10001)


def test_window_mean_of_a_step():
    current = np.where(TIME < 40e-9, 0.0, 50e-6)
    assert window_mean(TIME, current, 50e-9, 90e-9) == pytest.approx(50e-6, rel=1e-6)
    assert window_mean(TIME, current, 20e-9, 60e-9) == pytest.approx(25e-6, rel=1e-3)


def test_pulse_widths_and_edge_direction():
    wave = np.where((TIME > 10e-9) & (TIME < 10.25e-9), 1.2, 0.0)
    assert pulse_widths(TIME, wave, 0.6) == pytest.approx([0.25e-9], abs=2e-11)
    assert crossings(TIME, wave, 0.6, True)[0] < crossings(TIME, wave, 0.6, False)[0]
    inverted = 1.2 - wave
    assert crossings(TIME, inverted, 0.6, False)[0] == pytest.approx(10e-9, abs=2e-11)


def test_pulse_widths_need_a_pulse():
    with pytest.raises(ValueError):
        pulse_widths(TIME, np.zeros_like(TIME), 0.6)


def test_mismatch_sign_and_size():
    assert mismatch_pct(51.0, 49.0) == pytest.approx(4.0)
    assert mismatch_pct(49.0, 51.0) == pytest.approx(-4.0)
    with pytest.raises(ValueError):
        mismatch_pct(50.0, 0.0)


def test_worst_in_both_orders():
    assert worst([0.5, -1.9, 1.2]) == -1.9
    assert worst([1.2, -1.9, 0.5]) == -1.9
    assert worst([-0.5, 2.1]) == 2.1
    assert worst([2.1, -0.5]) == 2.1
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, np.nan])


def test_cycle_charge_of_a_pulse_train():
    period = 6.4e-9
    current = np.where((TIME % period) < 0.4e-9, 50e-6, 0.0)
    assert cycle_charge(TIME, current, 0.0, period, 10) == pytest.approx(20e-15, rel=0.03)


@pytest.mark.parametrize(
    "time, values",
    [(TIME, TIME[:-1]), (TIME, np.where(TIME > 5e-8, np.nan, 0.0)), (TIME[::-1], TIME), (TIME[:1], TIME[:1])],
    ids=["length", "nan", "backwards", "single"],
)
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(ValueError):
        window_mean(time, values, 1e-9, 2e-9)
