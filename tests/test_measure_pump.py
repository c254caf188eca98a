import numpy as np
import pytest

from solidquad.measure import MeasurementError
from solidquad.measure_pump import (
    charge_line, crossings, cycle_charge, cycle_charges, filter_time_constant, mismatch_pct, pulse_widths,
    pulses_from, remaining_excursion, static_offset, window_mean, worst)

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


PERIOD = 6.4e-9
LADDER = np.array([-40e-12, -20e-12, 0.0, 20e-12, 40e-12])


def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 4 * PERIOD, 40001)
    # 50 uA for 400 ps in the first cycles, then 30 uA for 200 ps in the last
    phase = time % PERIOD
    current = np.where(time < 2 * PERIOD, np.where(phase < 0.4e-9, 50e-6, 0.0), np.where(phase < 0.2e-9, 30e-6, 0.0))
    charges = cycle_charges(time, current, [1.0 * PERIOD, 2.0 * PERIOD, 3.0 * PERIOD], PERIOD)
    assert charges == pytest.approx([20e-15, 10e-15, 6e-15], rel=0.01)


def test_cycle_charges_outside_the_waveform_fail():
    time = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasurementError):
        cycle_charges(time, np.zeros_like(time), [1.8 * PERIOD], PERIOD)
    with pytest.raises(MeasurementError):
        cycle_charges(time, np.zeros_like(time), [], PERIOD)


def test_charge_line_of_a_width_ladder():
    charges = 0.5e-15 + 50e-6 * LADDER
    slope, intercept, residual = charge_line(LADDER, charges)
    assert slope == pytest.approx(50e-6, rel=1e-9)
    assert intercept == pytest.approx(0.5e-15, rel=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-21)
    assert static_offset(charges[2], slope) == pytest.approx(10e-12, rel=1e-9)


def test_charge_line_reports_a_bent_ladder():
    charges = 50e-6 * LADDER + np.array([0.0, 0.0, 0.0, 0.0, 0.4e-15])
    _, _, residual = charge_line(LADDER, charges)
    assert residual == pytest.approx(0.16e-15, rel=1e-6)


def test_swapped_up_and_down_fail():
    with pytest.raises(MeasurementError):
        charge_line(LADDER, -50e-6 * LADDER)
    with pytest.raises(MeasurementError):
        static_offset(0.5e-15, -50e-6)


def test_static_offset_sign():
    assert static_offset(-0.25e-15, 50e-6) == pytest.approx(-5e-12)
    assert static_offset(0.25e-15, 50e-6) == pytest.approx(5e-12)


@pytest.mark.parametrize(
    "offsets, charges",
    [(LADDER[:2], LADDER[:2]), (LADDER[2:], 50e-6 * LADDER[2:]), (LADDER, np.full(5, np.nan)), (LADDER, LADDER[:4])],
    ids=["two points", "one side", "nan", "length"],
)
def test_garbled_ladders_fail(offsets, charges):
    with pytest.raises(MeasurementError):
        charge_line(offsets, charges)


def test_pulses_from_gives_starts_and_widths():
    wave = np.where(((TIME > 10e-9) & (TIME < 10.3e-9)) | ((TIME > 30e-9) & (TIME < 30.5e-9)), 1.2, 0.0)
    starts, widths = pulses_from(TIME, wave, 0.6)
    assert starts == pytest.approx([10e-9, 30e-9], abs=2e-11)
    assert widths == pytest.approx([0.3e-9, 0.5e-9], abs=2e-11)
    with pytest.raises(MeasurementError):
        pulses_from(TIME, np.zeros_like(TIME), 0.6)


def test_filter_time_constant():
    assert filter_time_constant(48e3, 15e-12, 0.31e-12) == pytest.approx(14.58e-9, rel=1e-3)
    assert filter_time_constant(48e3, 15e-12, 0.62e-12) == pytest.approx(28.58e-9, rel=1e-3)
    for values in [(48e3, 15e-12, 0.0), (-48e3, 15e-12, 0.31e-12), (48e3, np.nan, 0.31e-12)]:
        with pytest.raises(MeasurementError):
            filter_time_constant(*values)


def test_remaining_excursion_of_a_decay():
    ratio = np.exp(-PERIOD / 15e-9)
    cycles = np.arange(12)
    falling = 1.4 + 40e-3 * ratio**cycles
    assert remaining_excursion(falling, ratio) == pytest.approx(40e-3 * ratio**11, rel=1e-9)
    rising = 1.4 - 10e-3 * ratio**cycles
    assert remaining_excursion(rising, ratio) == pytest.approx(-10e-3 * ratio**11, rel=1e-9)
    assert remaining_excursion(np.full(5, 1.4), ratio) == 0.0


@pytest.mark.parametrize(
    "samples, ratio",
    [([1.4], 0.6), ([1.4, np.nan], 0.6), ([1.41, 1.40], 1.0), ([1.41, 1.40], 0.0), ([[1.41, 1.40]], 0.6)],
    ids=["one sample", "nan", "no decay", "no ratio", "shape"],
)
def test_garbled_decays_fail(samples, ratio):
    with pytest.raises(MeasurementError):
        remaining_excursion(samples, ratio)
