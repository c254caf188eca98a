import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

F_REF = 156.25e6


def clocks(delay, cycles=80, ratio=16, step=5e-12):
    """Reference and fb square waves, fb late by delay, and an output sine at ratio times the reference."""
    t = np.arange(0, cycles / F_REF, step)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * F_REF * t)
    fb = 0.6 + 0.6 * np.sin(2 * np.pi * F_REF * (t - delay))
    out = np.sin(2 * np.pi * ratio * F_REF * t - np.pi / 2)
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


def test_solution_reads_node_voltages_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vctrl = 1.400000e+00\nxdut.xq1#base = 0.8\nv1#branch = -1e-3\nxdut.vmid = 1.39\n")
    assert loop.solution(path) == {"vctrl": 1.4, "xdut.vmid": 1.39}


def test_solution_missing_or_garbled_fails(tmp_path):
    with pytest.raises(Exception):
        loop.solution(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("no operating point here\n")
    with pytest.raises(Exception):
        loop.solution(garbled)
    bad_number = tmp_path / "bad.txt"
    bad_number.write_text("vctrl = one volt\n")
    with pytest.raises(ValueError):
        loop.solution(bad_number)
