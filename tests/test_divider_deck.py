import numpy as np
import pytest

from solidquad import divider_deck
from solidquad.measure import MeasurementError

F_IN = 2.5e9
STEP = 5e-12


def tap_wave(frequency=F_IN, stop=20e-9):
    t = np.arange(0, stop, STEP)
    return t, 2.3 + 0.15 * np.sin(2 * np.pi * frequency * t)


def output_wave(t, input_period, ratio, vdd=1.2, delay=100e-12):
    """A CMOS square wave of input_period * ratio, rising delay after the first input cycle."""
    phase = ((t - delay) / (input_period * ratio)) % 1
    return np.where((t >= delay) & (phase < 0.5), vdd, 0.0)


# chain inputs

def test_tap_edges_count_the_driven_cycles():
    t, v = tap_wave()
    edges = divider_deck.tap_edges({"time": t, "v(ph1p)": v}, "ph1p", F_IN)
    assert edges.size == pytest.approx(50, abs=1)
    assert np.median(np.diff(edges)) == pytest.approx(1 / F_IN, rel=1e-3)


def test_tap_edges_fail_at_another_frequency():
    t, v = tap_wave()
    with pytest.raises(MeasurementError):
        divider_deck.tap_edges({"time": t, "v(ph1p)": v}, "ph1p", 2 * F_IN)
    with pytest.raises(MeasurementError):
        divider_deck.tap_edges({"time": t, "v(ph1p)": v}, "ph1p", F_IN / 2)


def test_mode_in_is_read_against_the_mid_level():
    t, v = tap_wave()
    wave = {"time": t, "v(mode_in)": v, "v(phmid)": np.full_like(t, 2.3)}
    edges = divider_deck.tap_edges(wave, "mode_in", F_IN)
    assert edges.size == pytest.approx(50, abs=1)

    # a mid-level above the whole swing leaves no edge, which must fail
    wave["v(phmid)"] = np.full_like(t, 2.6)
    with pytest.raises(MeasurementError):
        divider_deck.tap_edges(wave, "mode_in", F_IN)


# chain outputs and counts

def test_count_of_a_chain_dividing_by_16_and_by_8():
    t, v = tap_wave(stop=40e-9)
    for ratio in (16, 8):
        wave = {"time": t, "v(ph1p)": v, "v(fb)": output_wave(t, 1 / F_IN, ratio), "v(mode_in)": v,
                "v(phmid)": np.full_like(t, 2.3), "v(mode)": output_wave(t, 1 / F_IN, 2 * ratio)}
        edges = divider_deck.chains(wave, 1.2, F_IN)
        assert divider_deck.count(*edges["main"]) == ratio
        assert divider_deck.count(*edges["mode"]) == 2 * ratio


def test_output_edges_drop_the_settling_edges():
    t, v = tap_wave(stop=40e-9)
    inputs = divider_deck.tap_edges({"time": t, "v(ph1p)": v}, "ph1p", F_IN)
    outputs = divider_deck.output_edges({"time": t, "v(fb)": output_wave(t, 1 / F_IN, 4)}, "fb", 1.2, inputs)
    assert outputs[0] >= divider_deck.SETTLE
    assert outputs[-1] <= inputs[-1]
    assert np.diff(outputs) == pytest.approx(4 / F_IN, abs=1.5 * STEP)


def test_a_stopped_output_counts_zero():
    t, v = tap_wave()
    inputs = divider_deck.tap_edges({"time": t, "v(ph1p)": v}, "ph1p", F_IN)
    assert divider_deck.count(inputs, np.array([5e-9])) == 0.0
    assert divider_deck.count(inputs, np.array([])) == 0.0


def test_count_fails_on_outputs_outside_the_inputs():
    t, v = tap_wave()
    inputs = divider_deck.tap_edges({"time": t, "v(ph1p)": v}, "ph1p", F_IN)
    with pytest.raises(MeasurementError):
        divider_deck.count(inputs, np.array([5e-9, 50e-9]))


# clocks and run length

def test_balanced_clocks_drive_the_n_side_inverted():
    lines = divider_deck.clock_sources(F_IN, "balanced", 0.3).splitlines()
    assert lines[0].startswith("vsrc1p src1p 0 pulse({vcc-0.3000} {vcc} 0 ")
    assert lines[1].startswith("vsrc1n src1n 0 pulse({vcc} {vcc-0.3000} 0 ")
    common = divider_deck.clock_sources(F_IN, "common", 0.3).splitlines()
    assert common[1].startswith("vsrc1n src1n 0 pulse({vcc-0.3000} {vcc} 0 ")
    assert divider_deck.clock_sources(F_IN, "still", 0.3, balanced=2.39).splitlines()[2] == "vsrc3p src3p 0 2.390000"


def test_common_and_still_runs_hold_the_logic_window():
    balanced = divider_deck.stop_time(F_IN)
    assert balanced == pytest.approx(divider_deck.SETTLE + (2 * 16 + 1.5) / F_IN + divider_deck.CHAIN_DELAY)
    assert divider_deck.stop_time(F_IN, "still") >= divider_deck.SETTLE + divider_deck.WINDOW
