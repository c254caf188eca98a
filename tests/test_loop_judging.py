import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from solidquad import ngspice, whole_deck  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

F_REF = 156.25e6


def clocks(delay, cycles=80, ratio=16, step=5e-12):
    """Reference and fb sines, fb late by delay, and ring edges at ratio times the reference, a quarter ring cycle off."""
    t = np.arange(0, cycles / F_REF, step)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * F_REF * t)
    fb = 0.6 + 0.6 * np.sin(2 * np.pi * F_REF * (t - delay))
    out = (np.arange(cycles * ratio) + 0.25) / (ratio * F_REF)
    return t, ref, fb, out


def test_lock_inside_the_window():
    t, ref, fb, out = clocks(10e-12)
    _, error, held, counts, locked, _ = loop.lock_figures(t, ref, fb, out, 1.2, 2 / F_REF)
    assert locked == 1
    assert np.allclose(held, 10e-12, atol=0.5e-12)
    assert np.all(counts == 16)


@pytest.mark.parametrize("delay", [30e-12, -30e-12])
def test_offset_outside_the_window_either_way(delay):
    t, ref, fb, out = clocks(delay)
    _, _, held, _, locked, _ = loop.lock_figures(t, ref, fb, out, 1.2, 2 / F_REF)
    assert locked == 0
    assert np.sign(held.mean()) == np.sign(delay)


def test_wrong_ring_count_is_not_lock():
    t, ref, fb, out = clocks(0.0, ratio=15)
    *_, counts, locked, _ = loop.lock_figures(t, ref, fb, out, 1.2, 2 / F_REF)
    assert locked == 0
    assert np.all(counts == 15)


def test_too_short_a_run_fails():
    t, ref, fb, out = clocks(0.0, cycles=40)
    with pytest.raises(MeasurementError):
        loop.lock_figures(t, ref, fb, out, 1.2, 2 / F_REF)


def test_stopped_fb_fails():
    t, ref, _, out = clocks(0.0)
    with pytest.raises(MeasurementError):
        loop.lock_figures(t, ref, np.zeros_like(t), out, 1.2, 2 / F_REF)


def test_missing_ring_edges_fail():
    t, ref, fb, out = clocks(0.0)
    with pytest.raises(MeasurementError):
        loop.lock_figures(t, ref, fb, out[: out.size // 2], 1.2, 2 / F_REF)


TOP_TEXT = """.subckt solidquad ref band5 ring_en
+ cp_en fb vcc vdd gnd
Xring vctrl vmid ring
XCw_ref refin gnd cparasitic c=15f
Rpull a b 1k
.ends solidquad
"""


def test_top_ports_and_instances():
    ports = whole_deck.top_ports(TOP_TEXT)
    assert ports == ["ref", "band5", "ring_en", "cp_en", "fb", "vcc", "vdd", "gnd"]
    assert whole_deck.top_instances(TOP_TEXT) == {"xring", "xcw_ref"}
    line = whole_deck.dut_line(ports)
    assert line.split()[0] == "Xdut" and line.split()[-1] == "solidquad"
    assert line.split()[-2] == "0" and "gnd" not in line


def test_top_without_the_subcircuit_fails():
    with pytest.raises(Exception):
        whole_deck.top_ports(".subckt other a b\n.ends\n")


def test_cut_groups_carry_top_names():
    known = whole_deck.top_instances()
    for group in whole_deck.CUT_GROUPS:
        assert whole_deck.group_instances(group)
        assert whole_deck.group_instances(group) <= known


def test_merged_state_names():
    bias = {"xbias.core": 0.8, "vmid": 1.39, "vcc": 2.5}
    cut = {"vctrl": 1.45, "xring.s0p": 2.39, "fb": 0.0, "i_p": 1.2, "li1": 0.0, "cut_ph1p": 2.5, "vdd": 1.2,
           "cut_ph1p_source": 2.5}
    state = whole_deck.merged_state(bias, cut, 1.43, {"fb", "i_p", "vcc", "vdd"})
    assert state == {
        "xdut.xbias.core": 0.8, "xdut.vmid": 1.39, "xdut.vctrl": 1.43, "xdut.xring.s0p": 2.39, "fb": 0.0,
        "i_p": 1.2, "li1": 0.0, "xdut.xfilter.zero": 1.43,
    }


def test_solution_reads_node_voltages_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vctrl = 1.400000e+00\nxdut.xq1#base = 0.8\nv1#branch = -1e-3\nxdut.vmid = 1.39\n")
    assert ngspice.operating_point(path) == {"vctrl": 1.4, "xdut.vmid": 1.39}


def test_solution_missing_or_garbled_fails(tmp_path):
    with pytest.raises(Exception):
        ngspice.operating_point(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("no operating point here\n")
    with pytest.raises(Exception):
        ngspice.operating_point(garbled)
    bad_number = tmp_path / "bad.txt"
    bad_number.write_text("vctrl = one volt\n")
    with pytest.raises(ValueError):
        ngspice.operating_point(bad_number)


def test_reference_edges_and_source():
    edges = whole_deck.reference_edges(1e-9, 7.5e-9, 30e-9)
    assert np.allclose(edges, [1e-9, 7.5e-9, 13.9e-9, 20.3e-9, 26.7e-9])
    points = whole_deck.reference_pwl(edges, 30e-9).replace("\n+", " ").split()
    times = np.array([float(value) for value in points[::2]])
    levels = points[1::2]
    assert np.all(np.diff(times) > 0)

    # each edge passes half the swing at its own time: the mean of its low and high points
    rising = [(times[k] + times[k + 1]) / 2 for k in range(len(levels) - 1) if levels[k] == "0" and levels[k + 1] == "{vdd}"]
    assert np.allclose(rising, edges, atol=1e-15)


def test_reference_too_close_or_too_early_fails():
    with pytest.raises(MeasurementError):
        whole_deck.reference_pwl(np.array([1e-9, 3e-9]), 10e-9)
    with pytest.raises(MeasurementError):
        whole_deck.reference_pwl(np.array([0.0, 6.4e-9]), 10e-9)
