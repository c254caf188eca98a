import numpy as np
import pytest

from solidquad import measure_ac
from solidquad.measure_ac import MeasurementError

F = np.logspace(6, 11, 5001)


def single_pole(a0, fp, f=F):
    return a0 / (1 + 1j * f / fp)


# phase crossing

def test_single_pole_crosses_45_degrees_at_its_pole():
    f, magnitude = measure_ac.phase_crossing(F, single_pole(2.0, 2.5e9), -45)
    assert f == pytest.approx(2.5e9, rel=1e-3)
    assert magnitude == pytest.approx(2.0 / np.sqrt(2), rel=1e-3)


def test_two_equal_poles_cross_90_degrees_at_the_pole():
    f, magnitude = measure_ac.phase_crossing(F, single_pole(3.0, 1e9) ** 2, -90)
    assert f == pytest.approx(1e9, rel=1e-3)
    assert magnitude == pytest.approx(4.5, rel=1e-3)


def test_inverted_stage_has_no_crossing():
    with pytest.raises(MeasurementError):
        measure_ac.phase_crossing(F, -single_pole(2.0, 2.5e9), -45)


def test_phase_that_never_falls_far_enough_fails():
    with pytest.raises(MeasurementError):
        measure_ac.phase_crossing(F, single_pole(2.0, 2.5e9), -95)


# garbled input

@pytest.mark.parametrize(
    "frequency, gain",
    [
        (F[::-1], single_pole(2.0, 2.5e9)),
        (F[:-1], single_pole(2.0, 2.5e9)),
        (F, np.where(F > 1e9, np.nan, single_pole(2.0, 2.5e9))),
        (np.zeros(3), np.ones(3)),
        (F[:2], single_pole(2.0, 2.5e9, F[:2])),
    ],
)
def test_garbled_sweep_fails(frequency, gain):
    with pytest.raises(MeasurementError):
        measure_ac.phase_crossing(frequency, gain, -45)


# frequency from both edges

def test_edge_frequency_of_sine():
    t = np.linspace(0, 2e-9, 20001)
    v = 2.3 + 0.15 * np.sin(2 * np.pi * 1.4e9 * t + 0.3)
    assert measure_ac.edge_frequency(t, v, 2.3) == pytest.approx(1.4e9, rel=1e-5)


def test_edge_frequency_of_uneven_duty_is_exact_over_whole_periods():
    t = np.linspace(0, 3e-9, 30001)
    phase = np.mod(t * 2.5e9, 1.0)
    v = np.where(phase < 0.3, 1.0, -1.0) + 1e-3 * t / 3e-9
    assert measure_ac.edge_frequency(t, v) == pytest.approx(2.5e9, rel=1e-3)


def test_edge_frequency_needs_a_whole_period():
    t = np.linspace(0, 0.5e-9, 1001)
    v = np.sin(2 * np.pi * 2.5e9 * t + 0.1)
    with pytest.raises(MeasurementError):
        measure_ac.edge_frequency(t, v)


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1e-9, 11)[::-1], np.sin(np.arange(11.0))),
    (np.linspace(0, 1e-9, 11), np.full(11, np.nan)),
    (np.linspace(0, 1e-9, 11), np.ones(10)),
])
def test_edge_frequency_garbled_input_fails(t, v):
    with pytest.raises(MeasurementError):
        measure_ac.edge_frequency(t, v)


# tuning and drift margins

def test_margin_is_the_nearer_end():
    assert measure_ac.tuning_margin(2.4, 2.7, 2.5) == pytest.approx(0.1)
    assert measure_ac.tuning_margin(2.3, 2.55, 2.5) == pytest.approx(0.05)


def test_margin_outside_the_range_is_negative():
    assert measure_ac.tuning_margin(2.6, 2.9, 2.5) == pytest.approx(-0.1)
    assert measure_ac.tuning_margin(2.1, 2.3, 2.5) == pytest.approx(-0.2)


def test_drift_margin_picks_the_smaller_in_either_order():
    cold, hot = (2.4, 2.7), (2.45, 2.9)
    assert measure_ac.drift_margin([cold, hot], 2.5) == pytest.approx(0.05)
    assert measure_ac.drift_margin([hot, cold], 2.5) == pytest.approx(0.05)


@pytest.mark.parametrize("low, high, target", [
    (2.7, 2.4, 2.5),
    (2.5, 2.5, 2.5),
    (np.nan, 2.7, 2.5),
    (2.4, np.inf, 2.5),
    (2.4, 2.7, None),
])
def test_garbled_range_fails(low, high, target):
    with pytest.raises((MeasurementError, TypeError)):
        measure_ac.tuning_margin(low, high, target)


def test_drift_margin_without_ranges_fails():
    with pytest.raises(MeasurementError):
        measure_ac.drift_margin([], 2.5)


# two-input stage

def test_input_responses_recover_both_transfers():
    h_main, h_aux = single_pole(2.0, 2.5e9), 0.7 * single_pole(1.0, 1e9)
    first = np.array([np.ones_like(F), 0.01 * np.ones_like(F)])
    second = np.array([0.02j * np.ones_like(F), np.exp(0.3j) * np.ones_like(F)])
    out = h_main * first + h_aux * second
    found_main, found_aux = measure_ac.input_responses(out, first, second)
    np.testing.assert_allclose(found_main, h_main, rtol=1e-9)
    np.testing.assert_allclose(found_aux, h_aux, rtol=1e-9)
    swapped_aux, swapped_main = measure_ac.input_responses(out, second, first)
    np.testing.assert_allclose(swapped_main, h_main, rtol=1e-9)
    np.testing.assert_allclose(swapped_aux, h_aux, rtol=1e-9)


def test_input_responses_of_dependent_runs_fail():
    first = np.array([np.ones_like(F), 2 * np.ones_like(F)])
    second = 3 * first
    with pytest.raises(MeasurementError):
        measure_ac.input_responses(first + second, first, second)


@pytest.mark.parametrize("bad", ["nan", "one run", "short"])
def test_input_responses_of_garbled_runs_fail(bad):
    first = np.array([np.ones_like(F), 0.01 * np.ones_like(F)])
    second = np.array([0.01 * np.ones_like(F), np.ones_like(F)])
    out = first + second
    if bad == "nan":
        out[1, 7] = np.nan
    elif bad == "one run":
        out = out[:1]
    else:
        out = out[:, :-1]
    with pytest.raises(MeasurementError):
        measure_ac.input_responses(out, first, second)


# loop closures

def test_three_pole_inverting_stage_closes_at_dc_and_at_root_three():
    found = measure_ac.loop_closures(F, -single_pole(0.3, 1e8) / (1 + 1j * F / 1e8) ** 2, 2)
    assert len(found) == 2
    assert found[0] == (F[0], pytest.approx(0.09, rel=1e-3))
    assert found[1][0] == pytest.approx(np.sqrt(3) * 1e8, rel=2e-3)
    assert found[1][1] == pytest.approx(0.09 / 64, rel=2e-3)


def test_loop_that_never_closes_fails():
    with pytest.raises(MeasurementError):
        measure_ac.strongest_closure(F, 0.5j * np.ones_like(F), 2)


# dual-path ring

def cubic(a0, fp, f=F):
    return -a0 / (1 + 1j * f / fp) ** 3


def test_dual_path_ring_of_known_stages():
    result = measure_ac.dual_path_loop_gains(F, single_pole(2.0, 1e9), single_pole(1.0, 1e9), cubic(0.3, 1e9),
                                             cubic(0.5, 2e9))
    summed = 2.0 + np.exp(1j * np.pi / 4)
    angle = np.pi / 4 + np.angle(summed)
    assert result["fosc_hz"] == pytest.approx(1e9 * np.tan(angle), rel=2e-3)
    assert result["dm_loop_gain"] == pytest.approx((abs(summed) * np.cos(angle)) ** 4, rel=5e-3)
    assert result["cm_aux_loop_gain"] == pytest.approx(0.25, rel=1e-3)
    assert result["cm_main_loop_gain"] == pytest.approx(0.3**4, rel=1e-3)
    assert result["cm_loop_gain_peak"] == pytest.approx(0.25, rel=1e-3)
    assert result["gain_ratio"] == pytest.approx(result["dm_loop_gain"] / result["cm_loop_gain_peak"], rel=1e-12)
    assert result["gain_ratio"] == pytest.approx(16.0, rel=5e-3)


def test_auxiliary_lagging_the_main_input_gives_another_answer():
    right = measure_ac.dual_path_loop_gains(F, single_pole(2.0, 1e9), single_pole(1.0, 1e9), cubic(0.3, 1e9),
                                            cubic(0.5, 2e9))
    lagging = measure_ac.dual_path_loop_gains(F, single_pole(2.0, 1e9), -1j * single_pole(1.0, 1e9),
                                              cubic(0.3, 1e9), cubic(0.5, 2e9))
    assert lagging["fosc_hz"] < 0.8 * right["fosc_hz"]


@pytest.mark.parametrize("aux, main, larger", [(0.5, 0.3, "aux"), (0.2, 0.7, "main")])
def test_peak_is_the_larger_common_mode_loop_in_either_order(aux, main, larger):
    result = measure_ac.dual_path_loop_gains(F, single_pole(2.0, 1e9), single_pole(1.0, 1e9), cubic(main, 1e9),
                                             cubic(aux, 2e9))
    expected = {"aux": aux**2, "main": main**4}
    assert result["cm_loop_gain_peak"] == pytest.approx(expected[larger], rel=1e-3)
    assert result["cm_loop_gain_peak"] == pytest.approx(max(expected.values()), rel=1e-3)


def test_dual_path_ring_needs_an_even_ring_and_equal_sweeps():
    with pytest.raises(MeasurementError):
        measure_ac.dual_path_loop_gains(F, single_pole(2.0, 1e9), single_pole(1.0, 1e9), cubic(0.3, 1e9),
                                        cubic(0.5, 2e9), stages=3)
    with pytest.raises(MeasurementError):
        measure_ac.dual_path_loop_gains(F, single_pole(2.0, 1e9), single_pole(1.0, 1e9), cubic(0.3, 1e9),
                                        cubic(0.5, 2e9, F[:-1]))


# capacitance of a swept .ac run

LOAD_F = np.logspace(5, 8, 31)


def test_capacitance_of_a_flat_sweep():
    assert measure_ac.capacitance_at(LOAD_F, np.full(LOAD_F.size, 0.58e-12), 3e6) == pytest.approx(0.58e-12, rel=1e-9)


def test_capacitance_is_interpolated_against_log_frequency():
    # 1 pF at 1 MHz falling to 0.5 pF at 10 MHz, linear in log f, is 0.75 pF at the geometric middle
    values = np.interp(np.log10(LOAD_F), [6, 7], [1e-12, 0.5e-12])
    assert measure_ac.capacitance_at(LOAD_F, values, np.sqrt(1e6 * 1e7)) == pytest.approx(0.75e-12, rel=1e-6)


@pytest.mark.parametrize("values, at_hz", [
    (np.full(LOAD_F.size, 0.58e-12), 1e9),
    (np.full(LOAD_F.size, -0.58e-12), 3e6),
    (np.zeros(LOAD_F.size), 3e6),
    (np.where(LOAD_F > 1e7, np.nan, 0.58e-12), 3e6),
    (np.full(LOAD_F.size - 1, 0.58e-12), 3e6),
    (np.full(LOAD_F.size, 0.58e-12) * (1 + 1j), 3e6),
])
def test_capacitance_refuses_a_garbled_sweep(values, at_hz):
    with pytest.raises(MeasurementError):
        measure_ac.capacitance_at(LOAD_F, values, at_hz)
