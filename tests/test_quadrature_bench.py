import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import quadrature  # noqa: E402
from solidquad import measure_detector, trim_search  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

HIGH = 1.2
PERIOD = 0.4e-9


# decision tables from recorded codes

def test_trip_lies_between_opposite_decisions_in_either_sense():
    assert measure_detector.decision_rule([-2e-3, 1e-3, 3e-3], [0, 1, 1]) == pytest.approx((-0.5e-3, 1))
    trip, sense = measure_detector.decision_rule([3e-3, 1e-3, -2e-3], [0, 0, 1])
    assert (trip, sense) == (pytest.approx(-0.5e-3), -1)


def test_alike_decisions_keep_every_level_of_their_span():
    trip, sense = measure_detector.decision_rule([1e-3, 4e-3], [1, 1])
    assert all(sense * (level - trip) > 0 for level in (1e-3, 2e-3, 4e-3))
    trip, sense = measure_detector.decision_rule([1e-3, 4e-3], [0, 0])
    assert not any(sense * (level - trip) > 0 for level in (1e-3, 2e-3, 4e-3))


@pytest.mark.parametrize("levels, decisions", [
    ([1e-3, 2e-3, 3e-3], [1, 0, 1]),
    ([1e-3, float("nan")], [0, 1]),
    ([1e-3, 2e-3], [0, 0.5]),
    ([1e-3, 2e-3], [0]),
    ([], []),
])
def test_unseparable_or_garbled_decisions_fail(levels, decisions):
    with pytest.raises(MeasurementError):
        measure_detector.decision_rule(levels, decisions)


def test_decisions_cross_where_the_interpolated_level_meets_the_trip():
    # the level falls 0.1 mV a code from +2 mV at code 0, so it meets a trip of -1 mV near code 30
    codes = [0, 32, 63]
    levels = [[2e-3, 2e-3], [-1.2e-3, -1.2e-3], [-4.3e-3, -4.3e-3]]
    decisions = [[0, 0], [1, 1], [1, 1]]
    table, trip, sense = measure_detector.decisions_over_codes(codes, levels, decisions)
    assert sense == -1 and trip == pytest.approx(0.4e-3)
    assert table == [0] * 17 + [1] * 47
    flipped, _, sense = measure_detector.decisions_over_codes(codes, levels, [[1, 1], [0, 0], [0, 0]])
    assert sense == 1 and flipped == [1 - value for value in table]


def test_codes_beyond_the_recorded_ones_decide_as_the_nearest():
    table, _, _ = measure_detector.decisions_over_codes([0, 32], [[2e-3], [-1.2e-3]], [[0], [1]])
    assert table == [0] * 17 + [1] * 47


@pytest.mark.parametrize("codes", [[32, 0, 63], [0, 64], [-1, 32], [32], [0, 0, 63]])
def test_recorded_codes_must_rise_within_the_range(codes):
    with pytest.raises(MeasurementError):
        measure_detector.decisions_over_codes(codes, [[0.0]] * len(codes), [[0]] * len(codes))


def test_searches_look_in_the_half_that_the_middle_points_to():
    # a raw decision of 1 unswapped, or 0 swapped, clears the bit under trial
    assert quadrature.halves({"decisions0": [1], "decisions1": [0]}) == [0, 32]
    assert quadrature.halves({"decisions0": [0], "decisions1": [1]}) == [32, 63]
    assert quadrature.halves({"decisions0": [1], "decisions1": [1]}) == [0, 32, 63]
    assert quadrature.halves({"decisions0": [0], "decisions1": [0]}) == [0, 32, 63]
    assert quadrature.halves({"decisions0": [1, 0], "decisions1": [0, 0]}) == [0, 32, 63]


# the search of pll_ctrl in Icarus

def thresholds(low, high):
    """Raw qd_out by code for a detector that decides code >= threshold, inverted when swapped as the real one."""
    return [int(code >= low) for code in range(64)], [int(code >= high) ^ 1 for code in range(64)]


@pytest.mark.parametrize("cycles", [3, 16])
def test_search_finds_each_threshold_and_the_mean(tmp_path, cycles):
    low, high, mean, taken = trim_search.run(*thresholds(41, 30), cycles, tmp_path)
    assert (low, high, mean) == (40, 29, 35)
    assert taken == 12 * (cycles + 1)
    # the thresholds the other way round give other codes, so neither state is read in place of the other
    assert trim_search.run(*thresholds(30, 41), cycles, tmp_path)[:3] == (29, 40, 35)


def test_search_that_never_flips_ends_at_a_limit(tmp_path):
    low, high, _, _ = trim_search.run([0] * 64, [1] * 64, 3, tmp_path)
    assert (low, high) == (63, 63)
    assert trim_search.at_limit(low, high) == 1
    assert trim_search.at_limit(40, 29) == 0
    assert trim_search.at_limit(0, 29) == 1


def test_trial_length_comes_from_pll_ctrl(tmp_path):
    # 160 ns of duty settling is 13 cycles of 12.8 ns, and the detector takes 3 more
    assert trim_search.decision_cycles(tmp_path) == 16


@pytest.mark.parametrize("text", ["", "decision_cycles\n", "decision_cycles 0\n", "decision_cycles 16\ndecision_cycles 3\n"])
def test_trial_length_is_read_once(text):
    with pytest.raises(MeasurementError):
        trim_search.parse_decision_cycles(text)


@pytest.mark.parametrize("text", ["", "search 1 2 3\n", "search 1 2 3 4\nsearch 1 2 3 4\n", "search 64 2 3 4\n",
                                  "search timed out\n"])
def test_garbled_search_output_fails(text):
    with pytest.raises(MeasurementError):
        trim_search.parse_search(text)


@pytest.mark.parametrize("table", [[0] * 63, [0] * 63 + [2]])
def test_decision_table_of_wrong_size_or_value_fails(table):
    with pytest.raises(MeasurementError):
        trim_search.table_bits(table)


def test_table_bits_put_code_63_first():
    assert trim_search.table_bits([1] + [0] * 63) == "0" * 63 + "1"


# bench plumbing

def test_code_bits_lowest_first():
    assert quadrature.code_bits(37) == {"code0": 1, "code1": 0, "code2": 1, "code3": 0, "code4": 0, "code5": 1}
    with pytest.raises(MeasurementError):
        quadrature.code_bits(64)


def test_reads_fall_in_order_around_the_swap():
    timing = quadrature.run_timing(60e-9)
    assert timing["low"][0] >= 60e-9
    assert timing["low"][-1] < timing["swap"] < timing["high"][0]
    # the detector gets at least its 12.3 ns after the swap
    assert timing["high"][0] - timing["swap"] >= 12.3e-9 - 1e-15
    assert timing["windows"][0][1] == timing["windows"][1][0] and timing["windows"][1][1] <= timing["low"][0]
    assert timing["windows"][2][1] < timing["stop"]
    assert np.allclose(np.diff(timing["low"] + timing["high"]), quadrature.T_CLK)
    final = quadrature.final_timing(25e-9)
    assert final["windows"][0][1] <= final["windows"][1][0] and final["windows"][1][1] < final["stop"]


def draws(value=0.25):
    lines = [f"@n.{path}.nr1[{parameter}] = {value:.6e}" for path in quadrature.DRAW_PROBES
             for parameter in quadrature.DRAW_PARAMETERS]
    return "\n".join(["Doing analysis at TEMP = 27"] + lines) + "\n"


def test_runs_that_drew_alike_are_counted_and_others_fail():
    same = quadrature.drawn(draws())
    assert quadrature.same_draws([same, dict(same), dict(same)]) == 3
    with pytest.raises(MeasurementError, match="run 2"):
        quadrature.same_draws([same, dict(same), quadrature.drawn(draws(0.26))])
    with pytest.raises(MeasurementError):
        quadrature.same_draws([same])


def test_log_without_every_draw_fails():
    with pytest.raises(MeasurementError):
        quadrature.drawn(draws().split("\n", 2)[0])


def test_state_skips_driven_nets_and_device_nodes(tmp_path):
    path = tmp_path / "end.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(xqbuf.intp) = 0.61\n.ic v(vdd) = 1.2\n"
                    ".ic v(sq3) = 1.2\n.ic v(xring.q1#base) = 0.8\n.ic v(i_p) = 0.3\n")
    assert quadrature.read_state(path) == {"xqbuf.intp": 0.61, "i_p": 0.3}
    path.write_text("* nothing\n")
    with pytest.raises(Exception):
        quadrature.read_state(path)


def test_chosen_code_takes_its_corrector_between_the_recorded_ones():
    states = {code: {node: 0.5 + code / 100 for node in quadrature.Q_CORRECTOR} | {"i_p": code}
              for code in (0, 32, 63)}
    state = quadrature.interpolated(40, states)
    assert state["i_p"] == 32
    assert state["xqbuf.intp"] == pytest.approx(0.9)
    assert quadrature.interpolated(50, states)["i_p"] == 63
    with pytest.raises(MeasurementError):
        quadrature.interpolated(64, states)


def clocks(lag_deg, lag_b_deg, stop=80e-9, step=2e-12):
    t = np.arange(0, stop, step)

    def square(delay):
        return HIGH / 2 * (1 + np.sin(2 * np.pi * (t - delay) / PERIOD))

    quarter = PERIOD / 4
    return t, {
        "v(i_p)": square(0.0), "v(i_n)": square(PERIOD / 2),
        "v(q_p)": square(quarter + lag_deg / 360 * PERIOD), "v(q_n)": square(PERIOD / 2 + quarter + lag_b_deg / 360 * PERIOD),
    }


def run_waves(lag_deg, lag_b_deg, decided):
    timing = quadrature.run_timing(20e-9)
    t, waves = clocks(lag_deg, lag_b_deg, stop=timing["stop"] + 1e-9)
    edges = timing["low"] + timing["high"]
    waves["v(clk)"] = np.zeros_like(t)
    waves["v(qd_out)"] = np.zeros_like(t)
    waves["v(xdetect.fx)"] = np.full_like(t, 2e-3)
    waves["v(xdetect.fy)"] = np.zeros_like(t)
    for edge, value in zip(edges, decided):
        high = (t >= edge) & (t < edge + 6.4e-9)
        waves["v(clk)"][high] = HIGH
        waves["v(qd_out)"][(t >= edge + 0.5e-9) & (t < edge + quadrature.T_CLK)] = HIGH * value
    return {"code": 32, "waves": {"time": t} | waves, "timing": timing}


def test_record_reads_both_pairs_and_each_swap_state():
    found = quadrature.record({"vdd": HIGH}, run_waves(3.0, -1.0, [1, 0]))
    assert found["iq_deg"] == pytest.approx(3.0, abs=0.05)
    assert found["ibqb_deg"] == pytest.approx(-1.0, abs=0.05)
    assert found["freq_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert found["iq_swapped_deg"] == pytest.approx(3.0, abs=0.05)
    assert found["decisions0"] == [1] and found["decisions1"] == [0]
    assert found["levels0"] == pytest.approx([2e-3])
    assert found["drift_deg"] == pytest.approx(0, abs=0.05)


def test_record_without_qd_out_fails():
    run = run_waves(3.0, -1.0, [1, 0])
    del run["waves"]["v(qd_out)"]
    with pytest.raises(KeyError):
        quadrature.record({"vdd": HIGH}, run)


def test_record_of_a_ring_off_frequency_fails():
    run = run_waves(0.0, 0.0, [1, 1])
    run["waves"]["time"] = run["waves"]["time"] * 1.1
    with pytest.raises(MeasurementError, match="GHz"):
        quadrature.record({"vdd": HIGH}, run, decisions=False)


def test_table_moves_only_the_q_corrector_by_its_nominal_change():
    table = {32: {node: 0.70 for node in quadrature.CORRECTOR_NODES},
             0: {node: 0.75 for node in quadrature.CORRECTOR_NODES}}
    state = {node: 0.60 for node in quadrature.CORRECTOR_NODES} | {"i_p": 0.3}
    moved = quadrature.with_table(state, table, 0)
    assert moved["xqbuf.intp"] == pytest.approx(0.65)
    assert moved["xibuf.intp"] == pytest.approx(0.60) and moved["i_p"] == 0.3
    assert quadrature.with_table(state, table, 63) == state


def test_slow_or_fast_sample_moves_band_and_vctrl_toward_the_target():
    band, volts = quadrature.sample_point(20, 1.3247, 107e6, 0.0254, 2.4186)
    assert band == 21 and volts == pytest.approx(1.513, abs=1e-3)
    band, volts = quadrature.sample_point(20, 1.3247, 107e6, 0.0254, 2.5814)
    assert band == 19 and volts == pytest.approx(1.1627, abs=1e-3)
    assert quadrature.sample_point(20, 1.3247, 107e6, 0.0254, 2.5) == (20, pytest.approx(1.3247))
    with pytest.raises(MeasurementError):
        quadrature.sample_point(20, 1.3247, 107e6, 0.0254, float("nan"))
    with pytest.raises(MeasurementError):
        quadrature.sample_point(20, 1.3247, 107e6, 0.0254, 1.5)
