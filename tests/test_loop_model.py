import itertools

import numpy as np
import pytest

from solidquad import loop_model

PLANNED = dict(Icp=50e-6, Kvco=150e6, R=34e3, C1=28e-12, C2=0.7e-12, N=16)
F_REF = 156.25e6


def spread(Icp, Kvco, R, C1, C2, N, gains=(0.65, 1.35), resistors=(0.89, 1.11), capacitors=(0.9, 1.1)):
    for gain, r, c in itertools.product(gains, resistors, capacitors):
        yield loop_model.bandwidth_peaking(Icp * gain, Kvco, R * r, C1 * c, C2 * c, N)


# planned loop at typical

def test_planned_loop_figures():
    figures = loop_model.bandwidth_peaking(**PLANNED)
    assert figures.unity_gain_hz == pytest.approx(2.35e6, rel=0.02)
    assert figures.bandwidth_hz == pytest.approx(3.56e6, rel=0.02)
    assert figures.phase_margin_deg == pytest.approx(67.0, abs=1.0)
    assert figures.peaking_db == pytest.approx(0.51, abs=0.05)


def test_open_loop_is_unity_at_crossover():
    figures = loop_model.bandwidth_peaking(**PLANNED)
    L = loop_model.open_loop(figures.unity_gain_hz, **PLANNED)
    assert abs(L) == pytest.approx(1, rel=1e-6)
    H = loop_model.closed_loop(figures.bandwidth_hz, **PLANNED)
    assert 20 * np.log10(abs(H)) == pytest.approx(-3.01, abs=0.01)


def test_slips_move_the_figures():
    planned = loop_model.bandwidth_peaking(**PLANNED)
    slips = [
        dict(PLANNED, Icp=2 * PLANNED["Icp"]),
        dict(PLANNED, Kvco=PLANNED["Kvco"] / 2),
        dict(PLANNED, Kvco=2 * np.pi * PLANNED["Kvco"]),
        dict(PLANNED, C1=PLANNED["C2"], C2=PLANNED["C1"]),
    ]
    for slip in slips:
        figures = loop_model.bandwidth_peaking(**slip)
        moved_fc = figures.unity_gain_hz != pytest.approx(planned.unity_gain_hz, rel=0.02)
        moved_peaking = figures.peaking_db != pytest.approx(planned.peaking_db, abs=0.05)
        assert moved_fc or moved_peaking


def test_planned_step_settles():
    step = 0.4e-9
    error = loop_model.phase_step(**PLANNED, f_ref=F_REF, step_s=step, cycles=640)
    assert error[0] == pytest.approx(step, rel=1e-9)
    assert loop_model.settling_time(error, step, F_REF, 0.05) == pytest.approx(0.44e-6, abs=0.01e-6)
    assert loop_model.settling_time(error, step, F_REF, 0.01) == pytest.approx(1.87e-6, abs=0.05e-6)
    assert np.min(error) == pytest.approx(-0.072 * step, abs=0.005 * step)


def test_control_voltage_after_steps():
    vctrl = loop_model.control_step(**PLANNED, f_ref=F_REF, step_s=0.4e-9, cycles=640)
    assert vctrl[0] == 0
    assert np.max(vctrl) == pytest.approx(0.0734, abs=0.002)
    assert abs(vctrl[-1]) < 0.001

    # an output 1 MHz fast ends with vctrl lower by 1 MHz / Kvco
    vctrl = loop_model.control_step(**PLANNED, f_ref=F_REF, step_s=0, freq_error_hz=1e6, cycles=640)
    assert vctrl[-1] == pytest.approx(-1e6 / PLANNED["Kvco"], rel=0.01)


def test_step_sign_follows_the_step():
    up = loop_model.phase_step(**PLANNED, f_ref=F_REF, step_s=0.4e-9, cycles=64)
    down = loop_model.phase_step(**PLANNED, f_ref=F_REF, step_s=-0.4e-9, cycles=64)
    np.testing.assert_allclose(up, -down, atol=1e-20)


def test_frequency_error_starts_as_a_ramp():
    # fb of an output 1 MHz fast gains 2.56 ps a reference cycle at first
    error = loop_model.phase_step(**PLANNED, f_ref=F_REF, step_s=0, freq_error_hz=1e6, cycles=400)
    assert error[0] == 0
    assert error[1] == pytest.approx(-1e6 / 2.5e9 / F_REF, rel=0.02)
    assert abs(error[-1]) < 0.1 * np.max(np.abs(error))


def test_step_matches_a_discrete_loop():
    # a charge-pump loop integrated in small steps, with the pump current averaged over a cycle
    step = 0.4e-9
    model = loop_model.phase_step(**PLANNED, f_ref=F_REF, step_s=step, cycles=100)
    Icp, Kvco, R, C1, C2, N = (PLANNED[key] for key in ("Icp", "Kvco", "R", "C1", "C2", "N"))
    dt = 1 / F_REF / 200
    v1 = v2 = 0.0
    fb_delay = 0.0
    sampled = []
    for n in range(100 * 200):
        if n % 200 == 0:
            sampled.append(fb_delay + step)
        current = Icp * F_REF * (fb_delay + step)
        through_r = (v2 - v1) / R
        v1 += dt * through_r / C1
        v2 += dt * (current - through_r) / C2
        fb_delay -= dt * Kvco * v2 / (N * F_REF)
    np.testing.assert_allclose(sampled, model, atol=0.01 * step)


# spread of Icp Kvco, rppd and cap_cmim

def test_planned_filter_over_the_spread():
    figures = list(spread(**PLANNED))
    assert max(f.peaking_db for f in figures) == pytest.approx(0.91, abs=0.02)
    assert min(f.bandwidth_hz for f in figures) == pytest.approx(1.93e6, rel=0.02)
    assert max(f.bandwidth_hz for f in figures) == pytest.approx(5.34e6, rel=0.02)


def test_narrow_filter_misses_peaking_at_ff_cold():
    narrow = dict(PLANNED, R=37e3, C1=12.5e-12, C2=0.6e-12)
    figures = next(spread(**narrow, gains=(0.65,), resistors=(0.89,), capacitors=(0.9,)))
    assert figures.peaking_db > 1.5
    assert figures.peaking_db == pytest.approx(1.59, abs=0.03)


# model agreement

def test_model_error_pct():
    modelled = np.array([-0.4e-9, -0.3e-9, -0.1e-9, 0.0])
    measured = modelled + np.array([0, 20e-12, -40e-12, 10e-12])
    assert loop_model.model_error_pct(measured, modelled, 0.4e-9) == pytest.approx(10.0)
    assert loop_model.model_error_pct(modelled, measured, -0.4e-9) == pytest.approx(10.0)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        loop_model.model_error_pct([], [], 0.4e-9)
    with pytest.raises(ValueError):
        loop_model.model_error_pct([0.1, 0.2], [0.1], 0.4e-9)
    with pytest.raises(ValueError):
        loop_model.model_error_pct([0.1, np.nan], [0.1, 0.2], 0.4e-9)
    with pytest.raises(ValueError):
        loop_model.model_error_pct([0.1], [0.1], 0.0)
    with pytest.raises(ValueError):
        loop_model.bandwidth_peaking(**dict(PLANNED, Icp=0))
    with pytest.raises(ValueError):
        loop_model.bandwidth_peaking(**dict(PLANNED, C2=np.nan))
    with pytest.raises(ValueError):
        loop_model.phase_step(**PLANNED, f_ref=F_REF, step_s=0.4e-9, cycles=0)


# behavioural ring parameters

def test_ring_fit_recovers_the_curve():
    vctrl = np.linspace(1.0, 1.8, 9)
    dv = vctrl - 1.4
    f = 31.2e6 * (36 + 29) * (1 + 0.058 * dv - 0.012 * dv**2)
    fit = loop_model.ring_fit(29, vctrl, f, 36)
    assert fit["funit"] == pytest.approx(31.2e6, rel=1e-9)
    assert fit["base"] == 36
    assert loop_model.ring_fit(29, vctrl, f, 18)["funit"] == pytest.approx(31.2e6 * 65 / 47, rel=1e-9)
    assert loop_model.ring_fit_frequency(fit, 29, vctrl) == pytest.approx(f, rel=1e-9)
    assert fit["kt1"] == pytest.approx(0.058, rel=1e-6)
    assert fit["kt2"] == pytest.approx(-0.012, rel=1e-6)
    falling = loop_model.ring_fit(29, vctrl, 31.2e6 * (36 + 29) * (1 - 0.058 * dv), 36)
    assert falling["kt1"] == pytest.approx(-0.058, rel=1e-6)


def test_ring_fit_vctrl_inverts_the_fit():
    fit = {"funit": 31.2e6, "kt1": 0.058, "kt2": 0.05, "base": 30}
    for v in (1.2, 1.4, 1.55):
        dv = v - 1.4
        f = 31.2e6 * (30 + 29) * (1 + 0.058 * dv + 0.05 * dv**2)
        assert loop_model.ring_fit_vctrl(fit, 29, f) == pytest.approx(v, abs=1e-9)
    assert loop_model.ring_fit_vctrl({**fit, "kt2": 0.0}, 29, 31.2e6 * 59 * 1.0058) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(ValueError):
        loop_model.ring_fit_vctrl({**fit, "kt2": 10.0}, 29, 31.2e6 * 59 * 0.5)


def test_ring_fit_garbled_fails():
    vctrl = np.linspace(1.0, 1.8, 5)
    f = np.full(5, 2.5e9)
    with pytest.raises(ValueError):
        loop_model.ring_fit(64, vctrl, f, 36)
    with pytest.raises(ValueError):
        loop_model.ring_fit(27, vctrl[:2], f[:2], 36)
    with pytest.raises(ValueError):
        loop_model.ring_fit(27, vctrl, f[:4], 36)
    with pytest.raises(ValueError):
        loop_model.ring_fit(27, vctrl, np.where(vctrl > 1.5, np.nan, f), 36)
    with pytest.raises(ValueError):
        loop_model.ring_fit(27, np.full(5, 1.4), f, 36)
    with pytest.raises(ValueError):
        loop_model.ring_fit(27, vctrl, f, 0)


# ring edges, deck lock point and pump charge

def test_ring_edges_of_a_known_phase():
    t = np.linspace(0, 10e-9, 2001)
    phase = 0.3 + 2.5e9 * t
    edges = loop_model.ring_edges(t, phase)
    assert edges.size == 25
    assert edges[0] == pytest.approx(0.7 / 2.5e9, abs=1e-15)
    assert np.allclose(np.diff(edges), 0.4e-9, atol=1e-15)


def test_ring_edges_with_a_held_phase():
    t = np.array([0, 1, 2, 3, 4], dtype=float) * 1e-9
    phase = np.array([0.5, 0.5, 0.5, 1.5, 2.5])
    assert np.allclose(loop_model.ring_edges(t, phase), [2.5e-9, 3.5e-9])


def test_ring_edges_garbled_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        loop_model.ring_edges(t, np.linspace(0, 3, 10))
    with pytest.raises(ValueError):
        loop_model.ring_edges(t, np.linspace(3, 0, 11))
    with pytest.raises(ValueError):
        loop_model.ring_edges(t, np.full(11, 0.5))
    with pytest.raises(ValueError):
        loop_model.ring_edges(t, np.where(t > 5e-10, np.nan, t))


def test_deck_lock_point_interpolates():
    v, gain = loop_model.deck_lock_point(1.40, 2.49e9, 1.50, 2.52e9, 2.5e9)
    assert v == pytest.approx(1.40 + 0.1 / 3, abs=1e-9)
    assert gain == pytest.approx(300e6, rel=1e-9)


def test_deck_lock_point_keeps_the_bend_beyond_the_runs():
    def bench(v):
        return 2.5e9 * (1 + 0.09 * (v - 1.4) + 0.05 * (v - 1.4) ** 2)

    def deck(v):
        return 1.013 * bench(v)

    # the deck runs 1.3% fast, so its lock point lies below both runs
    v, gain = loop_model.deck_lock_point(1.34, deck(1.34), 1.44, deck(1.44), 2.5e9, shape=bench)
    assert deck(v) == pytest.approx(2.5e9, rel=1e-9)
    assert gain == pytest.approx(1.013 * 2.5e9 * (0.09 + 0.1 * (v - 1.4)), rel=1e-4)
    linear, _ = loop_model.deck_lock_point(1.34, deck(1.34), 1.44, deck(1.44), 2.5e9)
    assert abs(deck(linear) - 2.5e9) > 1e6


def test_edge_at_a_period():
    assert loop_model.edge_at(400e-12, 7.6e-9, 390e-12, 7.4e-9, 395e-12) == pytest.approx(7.5e-9, rel=1e-12)
    assert loop_model.edge_at(390e-12, 7.4e-9, 400e-12, 7.6e-9, 410e-12) == pytest.approx(7.8e-9, rel=1e-12)
    with pytest.raises(ValueError):
        loop_model.edge_at(400e-12, 7.6e-9, 400e-12, 7.4e-9, 395e-12)


def test_deck_lock_point_falling_or_garbled_fails():
    with pytest.raises(ValueError):
        loop_model.deck_lock_point(1.40, 2.52e9, 1.50, 2.49e9, 2.5e9)
    with pytest.raises(ValueError):
        loop_model.deck_lock_point(1.50, 2.49e9, 1.40, 2.52e9, 2.5e9)
    with pytest.raises(ValueError):
        loop_model.deck_lock_point(1.40, np.nan, 1.50, 2.52e9, 2.5e9)
    with pytest.raises(ValueError):
        loop_model.deck_lock_point(1.40, 3.0e9, 1.50, 3.1e9, 2.5e9)


def test_net_charge_sign_and_size():
    t = np.linspace(0, 70e-9, 7001)
    c1, c2 = 28e-12, 0.7e-12
    # 5 fC taken off each cycle, as a slow ramp on both capacitors
    volts = 1.4 - 5e-15 / (c1 + c2) * t / 6.4e-9
    edges = 5e-9 + 6.4e-9 * np.arange(11)
    charge = loop_model.net_charge(t, volts, volts, c1, c2, edges, 0.64e-9)
    assert charge == pytest.approx(-50e-15, rel=1e-6)
    rising = loop_model.net_charge(t, volts[::-1], volts[::-1], c1, c2, edges, 0.64e-9)
    assert rising == pytest.approx(50e-15, rel=1e-6)


def test_net_charge_outside_or_garbled_fails():
    t = np.linspace(0, 70e-9, 701)
    volts = np.full_like(t, 1.4)
    with pytest.raises(ValueError):
        loop_model.net_charge(t, volts, volts, 28e-12, 0.7e-12, [5e-9], 0.0)
    with pytest.raises(ValueError):
        loop_model.net_charge(t, volts, volts, 28e-12, 0.7e-12, [5e-9, 80e-9], 0.0)
    with pytest.raises(ValueError):
        loop_model.net_charge(t, volts[:-1], volts, 28e-12, 0.7e-12, [5e-9, 60e-9], 0.0)


# choice of the probes around the deck's lock point

def test_nearest_pair_brackets_the_target_in_either_order():
    items = ["a", "b", "c"]
    assert loop_model.nearest_pair([1.3, 1.5, 1.64], 1.6, items) == ("b", "c")
    assert loop_model.nearest_pair([1.64, 1.5, 1.3], 1.6, items) == ("b", "a")
    assert loop_model.nearest_pair([1.3, 1.5, 1.64], 1.4, items) == ("a", "b")


def test_nearest_pair_beyond_every_probe_takes_the_two_nearest():
    items = ["a", "b", "c"]
    assert loop_model.nearest_pair([1.3, 1.5, 1.6], 1.7, items) == ("b", "c")
    assert loop_model.nearest_pair([1.6, 1.3, 1.5], 1.1, items) == ("b", "c")


def test_nearest_pair_rejects_garbled_input():
    with pytest.raises(ValueError):
        loop_model.nearest_pair([1.3], 1.4, ["a"])
    with pytest.raises(ValueError):
        loop_model.nearest_pair([1.3, np.nan], 1.4, ["a", "b"])
    with pytest.raises(ValueError):
        loop_model.nearest_pair([1.3, 1.5], 1.4, ["a"])
    with pytest.raises(ValueError):
        loop_model.nearest_pair([1.5, 1.5], 1.4, ["a", "b"])


def test_gain_spread_products_and_ratios():
    products, ratios = loop_model.gain_spread(50e-6, [120e6, 150e6, 180e6], 7.5e3)
    assert products == pytest.approx([6.0e3, 7.5e3, 9.0e3])
    assert ratios == pytest.approx([0.8, 1.0, 1.2])


@pytest.mark.parametrize("icp, kvco, reference", [
    (50e-6, [], 7.5e3), (-50e-6, [150e6], 7.5e3), (50e-6, [150e6, np.nan], 7.5e3), (50e-6, [150e6], 0.0),
])
def test_gain_spread_refuses_bad_input(icp, kvco, reference):
    with pytest.raises(ValueError):
        loop_model.gain_spread(icp, kvco, reference)
