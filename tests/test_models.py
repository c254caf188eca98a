import numpy as np
import pytest

from solidquad import loop_model, measure, ngspice
from solidquad.ngspice import ROOT

F_UNIT, BASE, KT1, KT2, CODE, DELAY, PHASE0 = 40e6, 36, 0.06, 0.01, 27, 100e-12, 4.0


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    path = folder / "waves.txt"
    deck = ngspice.render(ROOT / "tests/cases/behavioural_models.sp", {"waves": path})
    ngspice.run(deck, folder, "behavioural")
    return ngspice.read_wrdata(path)


def slope(t, phase, start, stop):
    inside = (t >= start) & (t <= stop)
    return np.polyfit(t[inside], phase[inside], 1)[0]


def test_frequency_follows_band_and_vctrl(waves):
    t, phase = waves["time"], waves["v(phase)"]
    assert slope(t, phase, 5e-9, 95e-9) == pytest.approx(F_UNIT * (BASE + CODE), rel=1e-6)
    dv = 0.2
    assert slope(t, phase, 110e-9, 200e-9) == pytest.approx(F_UNIT * (BASE + CODE) * (1 + KT1 * dv + KT2 * dv**2), rel=1e-6)


def test_phase_starts_at_phase0_and_holds_while_disabled(waves):
    t = waves["time"]
    assert waves["v(phase)"][0] == pytest.approx(PHASE0, abs=1e-6)
    assert np.ptp(waves["v(phase2)"][t < 19.9e-9]) == pytest.approx(0, abs=1e-6)
    assert waves["v(phase2)"][-1] == pytest.approx(F_UNIT * (20 + CODE) * 180e-9, rel=1e-3)


def test_fb_divides_by_16_after_the_delay(waves):
    t, phase = waves["time"], waves["v(phase)"]
    fb = measure.edge_times(t, waves["v(fb)"], 0.6, stop=95e-9)
    ring = loop_model.ring_edges(t, phase)
    f = F_UNIT * (BASE + CODE)
    assert np.allclose(np.diff(fb), 16 / f, rtol=1e-4)

    # every fb edge follows a ring edge at a multiple of 16 cycles by the delay and the 5 ps output RC
    late = np.interp(fb, t, phase) - f * (DELAY + 5e-12)
    assert np.allclose(late, 16 * np.round(late / 16), atol=0.004)
    counts = np.diff(np.searchsorted(ring, fb))
    assert np.all(counts == 16)


def test_fb_levels_and_edge(waves):
    t, fb = waves["time"], waves["v(fb)"]
    assert np.max(fb) == pytest.approx(1.2, abs=0.01)
    assert np.min(fb) == pytest.approx(0.0, abs=0.01)
    rise = measure.edge_times(t, fb, 0.12, stop=95e-9)
    top = measure.edge_times(t, fb, 1.08, stop=95e-9)
    assert np.median(top - rise) == pytest.approx(40e-12, rel=0.3)
