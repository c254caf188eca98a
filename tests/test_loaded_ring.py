import numpy as np
import pytest

from solidquad import loaded_ring, ngspice
from solidquad.measure import MeasurementError


# lock point on a tuning curve

def test_target_vctrl_interpolates_a_rising_curve():
    volts = [1.0, 1.4, 1.8]
    assert loaded_ring.target_vctrl(volts, [2.3, 2.5, 2.8], 2.5) == pytest.approx(1.4)
    assert loaded_ring.target_vctrl(volts, [2.3, 2.5, 2.8], 2.65) == pytest.approx(1.6)
    assert loaded_ring.target_vctrl(volts, [2.3, 2.5, 2.8], 2.4) == pytest.approx(1.2)


def test_target_vctrl_outside_the_curve_is_none():
    assert loaded_ring.target_vctrl([1.0, 1.4, 1.8], [2.3, 2.5, 2.8], 2.2) is None
    assert loaded_ring.target_vctrl([1.0, 1.4, 1.8], [2.3, 2.5, 2.8], 2.9) is None


def test_target_vctrl_fails_on_a_falling_or_flat_curve():
    with pytest.raises(MeasurementError):
        loaded_ring.target_vctrl([1.0, 1.4, 1.8], [2.8, 2.5, 2.3], 2.5)
    with pytest.raises(MeasurementError):
        loaded_ring.target_vctrl([1.0, 1.4, 1.8], [2.3, 2.3, 2.8], 2.5)


# control-voltage windows

def test_windows_are_measure_long_and_settle_apart():
    spans = loaded_ring.windows(3)
    assert spans[0] == pytest.approx((loaded_ring.START, loaded_ring.START + loaded_ring.MEASURE))
    for begin, stop in spans:
        assert stop - begin == pytest.approx(loaded_ring.MEASURE)
    for (_, stop), (begin, _) in zip(spans[:-1], spans[1:]):
        assert begin - stop == pytest.approx(loaded_ring.SETTLE)


def test_vctrl_steps_after_each_window():
    points = [float(word) for word in loaded_ring.vctrl_pwl([1.0, 1.4, 1.8]).split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [1.0, 1.0, 1.4, 1.4, 1.8]
    spans = loaded_ring.windows(3)
    assert times[1] == pytest.approx(spans[0][1], rel=1e-4)
    assert times[2] - times[1] == pytest.approx(loaded_ring.EDGE, rel=1e-3)
    assert times[3] == pytest.approx(spans[1][1], rel=1e-4)


# bias pins and their receivers

def test_receivers_copy_each_pins_own_reference():
    plain = loaded_ring.receivers(["iref_main0"])
    assert plain == ["XQload_iref_main0 iref_main0 iref_main0 e_iref_main0 0 npn13G2 Nx=1",
                     "XRload_iref_main0 e_iref_main0 0 0 rppd w=1u l=4.5u"]
    sensed = loaded_ring.receivers(["iref_bufi"], sensed=True)
    assert "XRload_iref_bufi e_iref_bufi sense_iref_bufi 0 rppd w=1u l=17u" in sensed
    assert sensed[-1] == "vsense_iref_bufi sense_iref_bufi 0 0"


def test_every_bias_pin_has_a_receiver_and_an_unknown_one_fails():
    assert set(loaded_ring.PIN_RECEIVERS) == set(loaded_ring.BIAS_PINS)
    with pytest.raises(KeyError):
        loaded_ring.receivers(["iref_nowhere"])


def test_bias_cell_leaves_the_deck_pins_to_their_blocks():
    text = loaded_ring.bias_cell()
    assert text.splitlines()[0].startswith("Xbias iref_ring iref_main0 ")
    for pin in loaded_ring.BIAS_PINS:
        assert (f"load_{pin} " in text) == (pin not in loaded_ring.DECK_PINS)


# starting state

def test_merged_start_takes_the_later_group_and_skips_held_nets(tmp_path):
    path = loaded_ring.merged_start([{"a": 1.0, "vcc": 2.5, "band3": 1.2}, {"a": 2.0, "b": 0.5, "drive_ph0p": 2.5}],
                                    tmp_path / "start.sp")
    lines = path.read_text().splitlines()
    assert lines[1:] == [".ic v(a)=2 v(b)=0.5"]
    nodeset = loaded_ring.merged_start([{"a": 1.0, "vcc": 2.5}], tmp_path / "nodeset.sp", card=".nodeset")
    assert nodeset.read_text().splitlines()[1:] == [".nodeset v(a)=1"]


def test_completed_fails_on_a_short_record(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text("time v(x)\n0 0\n1e-9 1\n2e-9 0\n")
    assert loaded_ring.completed(path, 2e-9)["v(x)"].size == 3
    with pytest.raises(ngspice.SimulationError):
        loaded_ring.completed(path, 4e-9)
    with pytest.raises(ngspice.SimulationError):
        loaded_ring.completed(tmp_path / "missing.dat", 1e-9)


# device stress nodes

RING_TEXT = """.subckt ring vctrl vmid vswing iref band5 band4 band3 band2 band1 band0 ring_en icp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc vdd gnd
XS s0p vctrl tail gnd sg13_lv_nmos w=1u l=1u
XT s0n ph0p tail gnd inner
.ends ring
.subckt inner c b e gnd
XQ c b e gnd npn13G2 Nx=1
.ends inner
"""


def test_stress_nodes_name_the_nets_as_ngspice_does():
    lv, npn = loaded_ring.stress_nodes(RING_TEXT)
    assert lv == [["xring.s0p", "vctrl", "xring.tail", "0"]]
    assert npn == [["xring.s0n", "xring.tail"]]


def test_stress_nodes_fail_on_a_ring_of_other_ports():
    with pytest.raises(ngspice.SimulationError):
        loaded_ring.stress_nodes(RING_TEXT.replace(" mode_in", ""))


def test_stress_nodes_fail_without_the_devices():
    with pytest.raises(ngspice.SimulationError):
        loaded_ring.stress_nodes(RING_TEXT.replace("sg13_lv_nmos", "sg13_hv_nmos"))


def test_dac_base_is_the_base_leg_over_the_unit_leg():
    text = ".subckt ring_dac a b\nXL0 a b sg13_lv_nmos m=1\nXL6 a b sg13_lv_nmos m=36\n.ends ring_dac\n"
    assert loaded_ring.dac_base(text) == 36
    assert loaded_ring.dac_base(text.replace("m=1\n", "m=2\n")) == 18
    with pytest.raises(ngspice.SimulationError):
        loaded_ring.dac_base(text.replace("XL6", "XL5"))


# kvco from one run a side

def ring_runs(monkeypatch, curve):
    """Stands in for the ring runs with frequency curve(v) in GHz, and records each run's control voltages."""
    runs = []

    def frequency(corner, band, volts, folder):
        runs.append(list(volts))
        return [curve(v) for v in volts]

    monkeypatch.setattr(loaded_ring, "frequency", frequency)
    return runs


def test_kvco_is_the_slope_from_one_run_a_side(monkeypatch, tmp_path):
    runs = ring_runs(monkeypatch, lambda v: 2.5 + 0.107 * (v - 1.35))
    assert loaded_ring.kvco({}, 20, 1.35, tmp_path) == pytest.approx(107e6)
    assert runs == [[pytest.approx(1.25)], [pytest.approx(1.45)]]


def test_kvco_takes_the_local_slope_of_a_bent_curve(monkeypatch, tmp_path):
    ring_runs(monkeypatch, lambda v: 2.5 + 0.15 * (v - 1.4) + 0.2 * (v - 1.4) ** 2)
    assert loaded_ring.kvco({}, 5, 1.6, tmp_path) == pytest.approx(0.15e9 + 0.4e9 * 0.2)
    assert loaded_ring.kvco({}, 5, 1.2, tmp_path) == pytest.approx(0.15e9 - 0.4e9 * 0.2)


def test_kvco_moves_inward_at_the_ends(monkeypatch, tmp_path):
    runs = ring_runs(monkeypatch, lambda v: 2.5 + 0.1 * v)
    loaded_ring.kvco({}, 5, 1.0, tmp_path)
    loaded_ring.kvco({}, 5, 1.78, tmp_path)
    assert [volts[0] for volts in runs] == pytest.approx([1.0, 1.2, 1.6, 1.8])


@pytest.mark.parametrize("curve", [lambda v: 2.5 - 0.1 * v, lambda v: 2.5, lambda v: float("nan")])
def test_kvco_of_a_falling_flat_or_broken_curve_fails(monkeypatch, tmp_path, curve):
    ring_runs(monkeypatch, curve)
    with pytest.raises(MeasurementError):
        loaded_ring.kvco({}, 20, 1.4, tmp_path)
