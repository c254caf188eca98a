import numpy as np
import pytest

from solidquad.measure import MeasurementError
from solidquad.measure_div import cycles_per_period, division_ratio, divides_exactly, output_delay

PERIOD = 400e-12


def clock(count, period=PERIOD, offset=0.0):
    return offset + period * np.arange(count)


def divided(input_edges, pattern, first=3, delay=0.3 * PERIOD):
    # output edges a fixed delay after chosen input edges, the gaps given by pattern
    picks = [first]
    for gap in pattern:
        picks.append(picks[-1] + gap)
    return input_edges[picks] + delay


# known answers

def test_divide_by_16():
    inputs = clock(200)
    outputs = divided(inputs, [16] * 5)
    np.testing.assert_array_equal(cycles_per_period(inputs, outputs), [16] * 5)
    assert division_ratio(inputs, outputs, 4) == 16
    assert divides_exactly(inputs, outputs, 16, 4)


def test_divide_by_8_is_not_16():
    inputs = clock(200)
    outputs = divided(inputs, [8] * 8)
    assert division_ratio(inputs, outputs, 4) == 8
    assert not divides_exactly(inputs, outputs, 16, 4)


def test_divide_by_32_is_not_16():
    inputs = clock(300)
    outputs = divided(inputs, [32] * 4)
    assert division_ratio(inputs, outputs, 3) == 32
    assert not divides_exactly(inputs, outputs, 16, 3)


def test_delay_beyond_one_input_period_keeps_the_count():
    inputs = clock(200)
    outputs = divided(inputs, [16] * 4, delay=2.6 * PERIOD)
    assert divides_exactly(inputs, outputs, 16, 4)


def test_alternating_counts_average_but_do_not_divide_exactly():
    inputs = clock(200)
    outputs = divided(inputs, [15, 17, 15, 17])
    assert division_ratio(inputs, outputs, 4) == 16
    assert not divides_exactly(inputs, outputs, 16, 4)


def test_one_bad_period_fails_in_either_place():
    inputs = clock(200)
    assert not divides_exactly(inputs, divided(inputs, [17, 16, 16]), 16, 3)
    assert not divides_exactly(inputs, divided(inputs, [16, 16, 17]), 16, 3)


def test_only_the_last_periods_count():
    inputs = clock(200)
    outputs = divided(inputs, [9, 16, 16])
    assert divides_exactly(inputs, outputs, 16, 2)
    assert not divides_exactly(inputs, outputs, 16, 3)
    assert division_ratio(inputs, outputs, 2) == 16


# stopped outputs and garbled inputs

def test_stopped_output_does_not_divide():
    inputs = clock(100)
    assert not divides_exactly(inputs, inputs[[5]] + 1e-12, 16, 2)
    assert not divides_exactly(inputs, np.empty(0), 16, 2)
    assert not divides_exactly(inputs, divided(inputs, [16]), 16, 2)


def test_too_few_periods_for_a_ratio():
    inputs = clock(100)
    with pytest.raises(MeasurementError):
        division_ratio(inputs, divided(inputs, [16]), 2)
    with pytest.raises(MeasurementError):
        cycles_per_period(inputs, inputs[[5]])


def test_swapped_input_and_output_fail():
    inputs = clock(200)
    outputs = divided(inputs, [16] * 5)
    with pytest.raises(MeasurementError):
        cycles_per_period(outputs, inputs)


def test_input_record_must_cover_the_output():
    inputs = clock(100)
    outputs = divided(inputs, [16] * 5, first=0)
    with pytest.raises(MeasurementError):
        cycles_per_period(inputs[:40], outputs)
    with pytest.raises(MeasurementError):
        cycles_per_period(inputs[10:], outputs)


@pytest.mark.parametrize("bad", [[0.0, np.nan, 1e-9], [0.0, 2e-9, 1e-9], [[0.0, 1e-9]], [0.0, 0.0, 1e-9]])
def test_garbled_edges_fail(bad):
    inputs = clock(100)
    outputs = divided(inputs, [16] * 3)
    with pytest.raises(MeasurementError):
        cycles_per_period(bad, outputs)
    with pytest.raises(MeasurementError):
        divides_exactly(bad, outputs, 16, 2)
    with pytest.raises(MeasurementError):
        divides_exactly(inputs, bad, 16, 1)


@pytest.mark.parametrize("periods", [0, 1.5, -2])
def test_periods_must_be_whole(periods):
    inputs = clock(200)
    outputs = divided(inputs, [16] * 5)
    with pytest.raises(MeasurementError):
        division_ratio(inputs, outputs, periods)
    with pytest.raises(MeasurementError):
        divides_exactly(inputs, outputs, 16, periods)


# delay of the output after the input edge that caused it

def test_output_delay_known():
    inputs = clock(200)
    outputs = divided(inputs, [16] * 5, delay=0.3 * PERIOD)
    assert output_delay(inputs, outputs) == pytest.approx(0.3 * PERIOD, rel=1e-9)


def test_output_delay_is_from_the_last_input_edge():
    # a delay longer than an input period is read modulo the input period, from the nearest preceding edge
    inputs = clock(200)
    outputs = divided(inputs, [16] * 5, delay=1.25 * PERIOD)
    assert output_delay(inputs, outputs) == pytest.approx(0.25 * PERIOD, rel=1e-9)


def test_output_delay_median_picks_the_typical_edge():
    inputs = clock(200)
    outputs = divided(inputs, [16] * 4, delay=0.2 * PERIOD)
    outputs[0] += 0.5 * PERIOD
    assert output_delay(inputs, outputs) == pytest.approx(0.2 * PERIOD, rel=1e-9)
    shifted = outputs.copy()
    shifted[0] -= 0.5 * PERIOD
    shifted[-1] += 0.5 * PERIOD
    assert output_delay(inputs, shifted) == pytest.approx(0.2 * PERIOD, rel=1e-9)


def test_output_delay_needs_an_earlier_input():
    inputs = clock(10, offset=1e-9)
    with pytest.raises(MeasurementError):
        output_delay(inputs, [0.5e-9])
    with pytest.raises(MeasurementError):
        output_delay(inputs, [2e-9, np.nan])
    with pytest.raises(MeasurementError):
        output_delay([], [2e-9])


# counts in a window

def test_window_count_scales_the_span():
    from solidquad.measure_div import window_count
    edges = clock(10, period=12.8e-9)
    # 5 edges (0 to 51.2 ns) in a 60 ns span, scaled to 102.4 ns
    assert window_count(edges, 0.0, 60e-9, 102.4e-9) == pytest.approx(5 * 102.4 / 60)
    # a divider at half the rate counts half
    assert window_count(clock(10, period=25.6e-9), 0.0, 60e-9, 102.4e-9) == pytest.approx(3 * 102.4 / 60)
    # edges outside the span are left out
    assert window_count(edges, 20e-9, 40e-9, 20e-9) == pytest.approx(2)


def test_window_count_of_a_stopped_output_is_zero():
    from solidquad.measure_div import window_count
    assert window_count([], 0.0, 30e-9, 102.4e-9) == 0


def test_window_count_rejects_bad_input():
    from solidquad.measure_div import window_count
    with pytest.raises(MeasurementError):
        window_count(clock(5), 30e-9, 10e-9, 102.4e-9)
    with pytest.raises(MeasurementError):
        window_count(clock(5), 0.0, 10e-9, 0.0)
    with pytest.raises(MeasurementError):
        window_count([2e-9, 1e-9], 0.0, 10e-9, 102.4e-9)
    with pytest.raises(MeasurementError):
        window_count([1e-9, float("nan")], 0.0, 10e-9, 102.4e-9)
