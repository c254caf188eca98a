import pytest

from solidquad import measure_detector
from solidquad.measure import MeasurementError

HIGH = 1.2


def bisection_log(trip, span=20e-3, steps=12, offset=0.4e-3):
    # a comparator that decides high above trip, searched as the deck does
    low, high, lines = -span, span, ["Circuit: detector", "No. of Data Rows : 1001"]
    for _ in range(steps):
        middle = (low + high) / 2
        level = middle + offset
        decision = HIGH if level > trip else 0.0
        lines.append(f"bisect {middle:.6e} {level:.6e} {decision:.6e}")
        if decision > HIGH / 2:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


# bisection and trip point

@pytest.mark.parametrize("trip", [-3.1e-3, 0.0, 2.7e-3])
def test_trip_of_a_known_comparator(trip):
    records = measure_detector.bisection_records(bisection_log(trip))
    assert len(records) == 12
    # 40 mV over 2^12 steps leaves 10 uV
    assert measure_detector.trip_point(records, HIGH) == pytest.approx(trip, abs=10e-6)


def test_trip_is_taken_at_the_comparator_input_not_the_source():
    records = measure_detector.bisection_records(bisection_log(1e-3, offset=5e-3))
    assert measure_detector.trip_point(records, HIGH) == pytest.approx(1e-3, abs=10e-6)


def test_trip_from_records_in_either_order():
    records = [(1e-3, HIGH), (-1e-3, 0.0), (0.5e-3, HIGH), (-0.2e-3, 0.0)]
    assert measure_detector.trip_point(records, HIGH) == pytest.approx(0.15e-3)
    assert measure_detector.trip_point(records[::-1], HIGH) == pytest.approx(0.15e-3)


def test_trip_outside_the_span_fails():
    records = measure_detector.bisection_records(bisection_log(30e-3))
    with pytest.raises(MeasurementError, match="every decision is low"):
        measure_detector.trip_point(records, HIGH)


def test_decisions_out_of_order_fail():
    with pytest.raises(MeasurementError, match="decided low"):
        measure_detector.trip_point([(1e-3, 0.0), (-1e-3, HIGH)], HIGH)


def test_decision_between_levels_fails():
    with pytest.raises(MeasurementError, match="between logic levels"):
        measure_detector.trip_point([(1e-3, 0.6), (-1e-3, 0.0)], HIGH)


def test_log_without_bisection_fails():
    with pytest.raises(MeasurementError, match="no bisect line"):
        measure_detector.bisection_records("Circuit: detector\n")


@pytest.mark.parametrize("line", ["bisect 1e-3 2e-3", "bisect 1e-3 nan 1.2", "bisect 1e-3 x 1.2"])
def test_garbled_bisection_line_fails(line):
    with pytest.raises(MeasurementError):
        measure_detector.bisection_records(line + "\n")


# slope and threshold

def test_slope_of_two_levels():
    assert measure_detector.slope_per_deg(14e-3, 0, 25e-3, 2) == pytest.approx(5.5e-3)
    assert measure_detector.slope_per_deg(25e-3, 2, 14e-3, 0) == pytest.approx(5.5e-3)


def test_slope_of_equal_errors_fails():
    with pytest.raises(MeasurementError, match="equal"):
        measure_detector.slope_per_deg(14e-3, 1, 25e-3, 1)


def test_threshold_of_known_levels():
    # level 11 mV at 0 degrees, 5.5 mV a degree, trip 0: crossing at -2 degrees
    assert measure_detector.threshold_deg(0.0, 11e-3, 0, 5.5e-3) == pytest.approx(-2.0)
    # a trip 2.75 mV up moves it half a degree later
    assert measure_detector.threshold_deg(2.75e-3, 11e-3, 0, 5.5e-3) == pytest.approx(-1.5)
    # swap high: the same level at +2 degrees with the slope reversed
    assert measure_detector.threshold_deg(0.0, 11e-3, 2, -5.5e-3) == pytest.approx(4.0)


def test_threshold_with_a_flat_average_fails():
    with pytest.raises(MeasurementError, match="too little"):
        measure_detector.threshold_deg(0.0, 11e-3, 0, 1e-6)


def test_threshold_with_nan_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        measure_detector.threshold_deg(float("nan"), 11e-3, 0, 5.5e-3)


# statistics over samples

def test_statistics_of_known_values():
    found = measure_detector.statistics([1.0, -1.0, 3.0, -3.0])
    assert found["mean"] == pytest.approx(0.0)
    assert found["sigma"] == pytest.approx((20 / 3) ** 0.5)


def test_worst_keeps_its_sign_in_either_order():
    assert measure_detector.statistics([0.5, -2.5, 2.0])["worst"] == -2.5
    assert measure_detector.statistics([2.0, -2.5, 0.5])["worst"] == -2.5
    assert measure_detector.statistics([-2.0, 2.5, 0.5])["worst"] == 2.5
    assert measure_detector.statistics([0.5, 2.5, -2.0])["worst"] == 2.5


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], ["a", "b"]])
def test_statistics_of_too_few_or_bad_values_fail(values):
    with pytest.raises(MeasurementError):
        measure_detector.statistics(values)


# values of a seed run

def write_logs(folder, values, name="offset_swap0_deg"):
    for sample, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir()
        text = "" if value is None else f"trip_mv = 2.4\n{name} = {value}\noffset_cpu_min = 1.6\n"
        (run / "command.log").write_text(text)


def test_sample_values_in_sample_order(tmp_path):
    write_logs(tmp_path, ["0.25", "-0.5", "1.5"])
    assert measure_detector.sample_values(tmp_path, "offset_swap0_deg", 3) == [0.25, -0.5, 1.5]


def test_figure_names_must_match_whole(tmp_path):
    write_logs(tmp_path, ["0.25"], name="offset_swap0_deg_extra")
    with pytest.raises(MeasurementError, match="printed 0 times"):
        measure_detector.sample_values(tmp_path, "offset_swap0_deg", 1)


def test_missing_sample_fails(tmp_path):
    write_logs(tmp_path, ["0.25"])
    with pytest.raises(MeasurementError, match="tt_sample_2"):
        measure_detector.sample_values(tmp_path, "offset_swap0_deg", 2)


def test_failed_sample_without_figures_fails(tmp_path):
    write_logs(tmp_path, ["0.25", None])
    with pytest.raises(MeasurementError, match="printed 0 times"):
        measure_detector.sample_values(tmp_path, "offset_swap0_deg", 2)


def test_garbled_sample_value_fails(tmp_path):
    write_logs(tmp_path, ["fail"])
    with pytest.raises(MeasurementError, match="'fail'"):
        measure_detector.sample_values(tmp_path, "offset_swap0_deg", 1)


def test_more_samples_than_asked_fails(tmp_path):
    write_logs(tmp_path, ["0.25", "0.5"])
    with pytest.raises(MeasurementError, match="more than 1"):
        measure_detector.sample_values(tmp_path, "offset_swap0_deg", 1)
