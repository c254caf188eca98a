import numpy as np
import pytest

from solidquad import measure, ngspice
from solidquad.ngspice import ROOT

F_UNIT, KT1, KT2, CODE = 33.3e6, 0.06, 0.01, 27


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    path = folder / "waves.txt"
    deck = ngspice.render(ROOT / "tests/cases/behavioural_models.sp", {"waves": path})
    ngspice.run(deck, folder, "behavioural")
    return ngspice.read_wrdata(path)


def tap(waves, k):
    return waves[f"v(p{k}p)"] - waves[f"v(p{k}n)"]


def test_ring_follows_band_and_vctrl(waves):
    t = waves["time"]
    early = t < 40e-9
    assert measure.frequency(t[early], tap(waves, 0)[early], 0.0, start=5e-9) == pytest.approx(
        F_UNIT * (48 + CODE), rel=1e-5
    )
    dv = 0.2
    assert measure.frequency(t, tap(waves, 0), 0.0, start=45e-9) == pytest.approx(
        F_UNIT * (48 + CODE) * (1 + KT1 * dv + KT2 * dv**2), rel=1e-5
    )


def test_ring_enabled_in_the_operating_point(waves):
    t = waves["time"]
    ring = waves["v(q0p)"] - waves["v(q0n)"]
    assert measure.frequency(t, ring, 0.0) == pytest.approx(F_UNIT * (48 + CODE), rel=1e-5)
    assert measure.crossings(t, ring, 0.0)[0] < 1.5 / (F_UNIT * (48 + CODE))


def test_taps_are_45_degrees_apart(waves):
    t = waves["time"]
    first = measure.edge_times(t, tap(waves, 0), 0.0, start=10e-9, stop=30e-9)
    period = np.mean(np.diff(first))
    for k in (1, 2, 3):
        edges = measure.edge_times(t, tap(waves, k), 0.0, start=first[0], stop=first[-1])
        assert np.mean(edges - first[: edges.size]) / period * 360 == pytest.approx(45 * k, abs=0.5)


def test_levels_follow_vswing(waves):
    t = waves["time"]
    running = t > 10e-9
    assert np.max(waves["v(p0p)"][running]) == pytest.approx(2.5, abs=0.01)
    assert np.min(waves["v(p0p)"][running]) == pytest.approx(2.2, abs=0.01)
    assert waves["v(pmid)"][-1] == pytest.approx(2.35, abs=0.005)


def test_divider_divides_by_16(waves):
    t = waves["time"]
    fb = measure.edge_times(t, waves["v(fb)"], 0.6, start=5e-9, stop=40e-9)
    ring = measure.edge_times(t, tap(waves, 1), 0.0, start=fb[0] - 1e-12, stop=fb[-1] - 1e-12)
    assert ring.size == 16 * (fb.size - 1)
    assert np.min(waves["v(fb)"][t > 10e-9]) == pytest.approx(0, abs=0.01)
    assert np.max(waves["v(fb)"][t > 10e-9]) == pytest.approx(1.2, abs=0.01)
