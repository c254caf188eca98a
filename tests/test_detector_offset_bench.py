import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import quadrature  # noqa: E402
from solidquad import measure  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

HIGH = 1.2


def wave(text):
    numbers = np.array(text.replace("\n+ ", " ").split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_q_follows_each_phase_error_and_swap_rises_between_phases():
    sources = quadrature.offset_sources(HIGH)
    ends = quadrature.offset_schedule()
    t_i, v_i = wave(sources["i_wave"])
    t_q, v_q = wave(sources["q_wave"])
    t = np.arange(0, ends[-1], 1e-12)
    i_edges = measure.crossings(t, np.interp(t, t_i, v_i), HIGH / 2, rising=True)
    q_edges = measure.crossings(t, np.interp(t, t_q, v_q), HIGH / 2, rising=True)
    assert i_edges[0] == pytest.approx(quadrature.QUADRATURE_START, abs=1e-12)
    starts = [quadrature.QUADRATURE_START] + ends[:-1]
    for start, end, (_, error, _) in zip(starts, ends, quadrature.OFFSET_PHASES):
        inside = i_edges[(i_edges > start + 1e-9) & (i_edges < end - 1e-9)]
        lag = q_edges[np.searchsorted(q_edges, inside)] - inside
        assert np.allclose(lag * 360 / quadrature.PERIOD, 90 + error, atol=0.01)
    t_s, v_s = wave(sources["swap_wave"])
    assert np.interp(ends[1] - 1e-9, t_s, v_s) == 0
    assert np.interp(ends[1] + 1e-9, t_s, v_s) == HIGH


def test_still_clocks_until_the_quadrature_part():
    sources = quadrature.offset_sources(HIGH)
    for name in ("i_wave", "ib_wave", "q_wave", "qb_wave"):
        t, v = wave(sources[name])
        assert np.all(v[t < quadrature.QUADRATURE_START - quadrature.OFFSET_EDGE] == 0)
    t, v = wave(sources["clk_wave"])
    assert v[-1] == 0 and t[-1] < quadrature.QUADRATURE_START


def judged(levels, trip=1e-3):
    ends = quadrature.offset_schedule()
    t = np.arange(0, ends[-1] + 1e-12, 5e-12)
    difference = np.interp(t, [0] + ends, [levels[0]] + list(levels))
    difference = np.where(t <= ends[0], levels[0], difference)
    for end, level in zip(ends, levels):
        difference = np.where((t > end - 2e-9) & (t <= end), level, difference)
    waves = {"time": t, "v(fxd)": 1.0 + difference, "v(fy)": np.full_like(t, 1.0)}
    log = "".join(f"bisect 0 {trip + step:.6e} {HIGH if step > 0 else 0.0}\n"
                  for step in (-4e-3, 2e-3, -1e-5, 1e-5, -2e-3, 4e-3, -3e-3, 3e-3, -5e-3, 5e-3))
    return quadrature.judge_offset({"vdd": HIGH}, log, waves, ends)


def test_offsets_of_known_levels():
    # 5.5 mV a degree, 3.85 mV at 0 degrees and swap low, trip at 1 mV
    slope = 5.5e-3
    figures = judged([3.85e-3, 3.85e-3 + 2 * slope, -(3.85e-3 + 2 * slope) + 2e-3])
    assert figures["slope_mv_per_deg"] == pytest.approx(5.5, rel=1e-6)
    assert figures["trip_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["offset_swap0_deg"] == pytest.approx((1e-3 - 3.85e-3) / slope, abs=1e-4)
    # swap high: level at +2 degrees on the reversed slope
    assert figures["offset_swap1_deg"] == pytest.approx(2 + (1e-3 - (-(3.85e-3 + 2 * slope) + 2e-3)) / -slope,
                                                        abs=1e-4)
    assert figures["drift_deg"] == pytest.approx(0, abs=1e-6)


def test_flat_average_fails():
    with pytest.raises(MeasurementError, match="too little"):
        judged([3.85e-3, 3.85e-3, 3.85e-3])


def test_short_bisection_fails():
    ends = quadrature.offset_schedule()
    t = np.arange(0, ends[-1], 5e-12)
    waves = {"time": t, "v(fxd)": np.ones_like(t), "v(fy)": np.ones_like(t)}
    with pytest.raises(MeasurementError, match="bisection steps"):
        quadrature.judge_offset({"vdd": HIGH}, "bisect 0 1e-3 1.2\nbisect 0 -1e-3 0\n", waves, ends)
