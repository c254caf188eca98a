import numpy as np
import pytest

from solidquad import loop_model, noise
from solidquad.measure import MeasurementError

F0 = 2.5e9
CHARGE = 0.6e-15


def kicked_pair(isf, charge=CHARGE, kicks=24, cycles=6):
    """A still and a kicked sine whose phase steps by isf(x) charge at each kick."""
    period = 1 / F0
    t = np.arange(0, (3 + kicks * cycles + cycles) * period, period / 200)
    count = np.arange(kicks)
    centres = 3 * period + count * cycles * period + (count + 0.5) / kicks * period
    phases = 2 * np.pi * ((centres / period) % 1)
    steps = isf(phases) * charge
    phase = np.zeros_like(t)
    for centre, step in zip(centres, steps):
        phase[t >= centre] += step
    return t, np.sin(2 * np.pi * F0 * t), np.sin(2 * np.pi * F0 * t + phase), centres, phases


def test_kick_response_recovers_sinusoidal_isf():
    def isf(x):
        return 2e13 * np.cos(x + 0.7) + 4e12

    t, still, kicked, centres, phases = kicked_pair(isf)
    phase, sensitivity, period = noise.kick_response(t, still, t, kicked, centres, CHARGE)
    assert period == pytest.approx(1 / F0, rel=1e-6)
    assert phase == pytest.approx(phases, abs=1e-6)
    assert sensitivity == pytest.approx(isf(phases), rel=2e-3, abs=2e10)
    figures = noise.isf_figures(phase, sensitivity)
    assert figures["rms"] == pytest.approx(np.sqrt(4e12**2 + 2e13**2 / 2), rel=0.01)
    assert figures["dc"] == pytest.approx(4e12, rel=0.02)


def test_kick_response_sign_follows_the_charge():
    t, still, kicked, centres, _ = kicked_pair(lambda x: np.full_like(x, 1e13))
    _, positive, _ = noise.kick_response(t, still, t, kicked, centres, CHARGE)
    _, negative, _ = noise.kick_response(t, still, t, kicked, centres, -CHARGE)
    assert np.all(positive > 0) and np.all(negative < 0)


def test_kick_response_rejects_bad_runs():
    t, still, kicked, centres, _ = kicked_pair(lambda x: np.full_like(x, 1e13))
    with pytest.raises(MeasurementError):
        noise.kick_response(t, still, t[:-5], kicked[:-5] * 0, centres, CHARGE)
    with pytest.raises(MeasurementError):
        noise.kick_response(t, still, t, np.where(t > 20e-9, np.nan, kicked), centres, CHARGE)
    with pytest.raises(MeasurementError):
        noise.kick_response(t, still, t, kicked, centres[:1], CHARGE)
    with pytest.raises(MeasurementError):
        noise.kick_response(t, still, t, kicked, centres, 0.0)


def test_cycle_mean_of_a_sine_and_its_square():
    phase = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    rng = np.random.default_rng(3)
    shuffled = rng.permutation(phase)
    assert noise.cycle_mean(shuffled, 3 + np.sin(shuffled)) == pytest.approx(3, abs=1e-9)
    assert noise.cycle_mean(shuffled, np.sin(shuffled) ** 2) == pytest.approx(0.5, rel=0.01)


def test_white_noise_integrated_over_the_band():
    offsets = np.logspace(3, 9, 61)
    density = np.full(offsets.size, 1e-14)
    jitter = noise.integrated_jitter(offsets, density, F0)
    expected = np.sqrt(1e-14 * (40e6 - 10e3)) / (2 * np.pi * F0)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_first_order_low_pass_integrated():
    offsets = np.logspace(3, 9, 601)
    corner = 2e6
    density = 1e-12 / (1 + (offsets / corner) ** 2)
    jitter = noise.integrated_jitter(offsets, density, F0)
    expected = np.sqrt(1e-12 * corner * (np.arctan(40e6 / corner) - np.arctan(10e3 / corner))) / (2 * np.pi * F0)
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_integration_needs_the_whole_band():
    offsets = np.logspace(5, 9, 41)
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(offsets, np.ones(offsets.size), F0)
    offsets = np.logspace(3, 9, 41)
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(offsets, np.where(offsets > 1e6, np.nan, 1.0), F0)
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(offsets[::-1], np.ones(offsets.size), F0)


def stage_inputs(points=8, offsets=(1e4, 1e6)):
    offsets = np.array(offsets)
    kick_phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    bias_phase = np.linspace(0, 2 * np.pi, points, endpoint=False)
    return offsets, kick_phase, bias_phase


def test_stage_phase_noise_white_and_flicker():
    offsets, kick_phase, bias_phase = stage_inputs()
    differential = 1e13 * np.cos(kick_phase) + 2e12
    white = np.tile([1e-23, 0.0, 0.0], (8, 1))
    flicker = np.zeros((8, 3, 2))
    flicker[:, 0, :] = [1e-21, 1e-23]
    result = noise.stage_phase_noise(offsets, kick_phase, differential, np.zeros(64), bias_phase, white, flicker, 4)
    rms2 = 2e12**2 + 1e26 / 2
    expected = 4 * (rms2 * 1e-23 + 2e12**2 * np.array([1e-21, 1e-23])) / (2 * np.pi * offsets) ** 2
    assert result == pytest.approx(expected, rel=0.01)


def test_stage_phase_noise_counts_the_sides_correlation():
    # sides of density S with rho = -0.4 against the same sides taken as uncorrelated nodes
    offsets, kick_phase, bias_phase = stage_inputs()
    gain = 1e13 * np.sin(kick_phase)
    side, rho = 1e-23, -0.4
    white = np.tile([side * (1 - rho) / 2, side * (1 + rho) / 2, 0.0], (8, 1))
    paired = noise.stage_phase_noise(offsets, kick_phase, gain, np.zeros(64), bias_phase, white,
                                     np.zeros((8, 3, 2)), 4)
    # a charge into one side is half differential and half common, so one node sees gain / 2
    nodes = 8 * np.mean((gain / 2) ** 2) * side / (2 * np.pi * offsets) ** 2
    assert paired / nodes == pytest.approx(1.4, rel=0.01)


def test_stage_phase_noise_cross_term_sign():
    offsets, kick_phase, bias_phase = stage_inputs()
    ones = np.full(64, 1e13)
    results = []
    for cross in (0.5e-23, -0.5e-23):
        white = np.tile([1e-23, 1e-23, cross], (8, 1))
        results.append(noise.stage_phase_noise(offsets, kick_phase, ones, ones, bias_phase, white,
                                               np.zeros((8, 3, 2)), 1)[0])
    scale = 1e26 / (2 * np.pi * offsets[0]) ** 2
    assert results[0] == pytest.approx(3e-23 * scale, rel=1e-6)
    assert results[1] == pytest.approx(1e-23 * scale, rel=1e-6)


def test_stage_phase_noise_follows_the_bias_point():
    offsets, kick_phase, bias_phase = stage_inputs(points=64, offsets=(1e6,))
    sensitivity = 1e13 * np.where(kick_phase < np.pi, 1.0, 0.0)
    zero = np.zeros(64)

    def white(where):
        rows = np.zeros((64, 3))
        rows[:, 0] = np.where(where, 1e-22, 0.0)
        return rows

    flicker = np.zeros((64, 3, 1))
    sensitive = noise.stage_phase_noise(offsets, kick_phase, sensitivity, zero, bias_phase, white(bias_phase < np.pi),
                                        flicker, 1)
    elsewhere = noise.stage_phase_noise(offsets, kick_phase, sensitivity, zero, bias_phase,
                                        white(bias_phase >= np.pi), flicker, 1)
    assert sensitive[0] > 10 * elsewhere[0]


@pytest.mark.parametrize("sides, expected", [("independent", (1.0 + 4.0) / 2), ("common", 4.0)])
def test_stage_phase_noise_flicker_side_by_side(sides, expected):
    # Gamma / qmax of 1e13 differential and 2e13 common at every phase, and a flicker of F on each side,
    # either independent (F / 2 each in differential and common) or one source on both (all common)
    offsets, kick_phase, bias_phase = stage_inputs(offsets=(1e4,))
    level = 1e-21
    flicker = np.zeros((8, 3, 1))
    flicker[:, :2, 0] = [level / 2, level / 2] if sides == "independent" else [0.0, level]
    result = noise.stage_phase_noise(offsets, kick_phase, np.full(64, 1e13), np.full(64, 2e13), bias_phase,
                                     np.zeros((8, 3)), flicker, 1)
    assert result[0] * (2 * np.pi * offsets[0]) ** 2 == pytest.approx(expected * 1e26 * level, rel=1e-6)


def test_pair_split_takes_floors_at_one_frequency():
    frequency = np.logspace(3, 9, 61)
    differential = 0.7e-22 + 1e-16 / frequency
    common = 0.3e-22 + 2e-16 / frequency
    side = differential + common + 2 * (-0.1e-22 + 0.5e-16 / frequency)
    white, flicker = noise.pair_split(frequency, side, differential, common, 100e6)
    tail = 1e-16 / 1e9
    assert white == pytest.approx([0.7e-22 + tail, 0.3e-22 + 2 * tail, -0.1e-22 + 0.5 * tail], rel=1e-9)
    assert flicker[0][0] == pytest.approx(1e-16 / 1e3 - tail, rel=1e-6)
    assert flicker[1][0] == pytest.approx(2e-16 / 1e3 - 2 * tail, rel=1e-6)
    assert flicker[2][0] == pytest.approx(0.5e-16 / 1e3 - 0.5 * tail, rel=1e-6)
    with pytest.raises(MeasurementError):
        noise.pair_split(frequency, side, differential, common, 2e9)
    with pytest.raises(MeasurementError):
        noise.pair_split(frequency, side[:10], differential, common, 100e6)


@pytest.mark.parametrize("change", ["short white", "negative", "cross too large", "short sensitivity", "stages"])
def test_stage_phase_noise_refuses_bad_input(change):
    offsets, kick_phase, bias_phase = stage_inputs()
    args = dict(offsets=offsets, kick_phase=kick_phase, differential=np.ones(64) * 1e13, common=np.zeros(64),
                bias_phase=bias_phase, white=np.tile([1e-23, 1e-23, 0.0], (8, 1)), flicker=np.zeros((8, 3, 2)),
                stages=4)
    if change == "short white":
        args["white"] = args["white"][:4]
    elif change == "negative":
        args["white"] = -args["white"]
    elif change == "cross too large":
        args["white"] = np.tile([1e-23, 1e-23, 2e-23], (8, 1))
    elif change == "short sensitivity":
        args["common"] = np.zeros(32)
    else:
        args["stages"] = 0
    with pytest.raises(MeasurementError):
        noise.stage_phase_noise(**args)


def test_pair_spectra_recovers_cross_and_correlation():
    # equal sides with rho = -0.4, then unequal uncorrelated sides whose cross density is (Sp - Sn) / 4
    cross, rho = noise.pair_spectra([1.0, 2.0], [0.7, 0.75], [0.3, 0.75])
    assert cross == pytest.approx([0.0, 0.25])
    assert rho == pytest.approx([-0.4, 0.0], abs=1e-12)
    cross, rho = noise.pair_spectra([1.0], [0.3], [0.7])
    assert rho == pytest.approx([0.4])


def test_pair_spectra_refuses_garbled_densities():
    with pytest.raises(MeasurementError):
        noise.pair_spectra([10.0], [1.0], [1.0])
    with pytest.raises(MeasurementError):
        noise.pair_spectra([1.0, 1.0], [0.5], [0.5])
    with pytest.raises(MeasurementError):
        noise.pair_spectra([np.nan], [0.5], [0.5])


def test_split_spectrum():
    frequency = np.logspace(3, 9, 61)
    psd = 1e-22 + 1e-17 / frequency
    floor, flicker = noise.split_spectrum(frequency, psd, 1e8)
    assert floor == pytest.approx(1e-22 + 1e-17 / 1e9)
    assert flicker[0] == pytest.approx(1e-20, rel=1e-3)
    with pytest.raises(MeasurementError):
        noise.split_spectrum(frequency, psd, 2e9)


def test_frequency_noise_and_pump_referral():
    offsets = np.array([1e5, 1e6])
    assert noise.frequency_to_phase(offsets, [1e2, 1e2]) == pytest.approx([1e-8, 1e-10])
    referred = noise.current_to_phase(np.array([4e-24]), 50e-6, 0.05)
    assert referred[0] == pytest.approx(4e-24 * 0.05 * (2 * np.pi / 50e-6) ** 2)
    with pytest.raises(MeasurementError):
        noise.current_to_phase(np.array([1e-24]), 50e-6, 1.5)
    assert noise.dbc(noise.floor_to_phase([1e4], -150.0))[0] == pytest.approx(-150.0)


def test_shaping_splits_reference_and_oscillator():
    args = (60e-6, 150e6, 34e3, 28e-12, 0.7e-12, 16)
    low, high = 1e3, 1e9
    to_reference, to_oscillator = noise.shaping(np.array([low, high]), *args)
    assert to_reference[0] == pytest.approx(256, rel=1e-3)
    assert to_reference[1] < 1e-3
    assert to_oscillator[0] < 1e-3
    assert to_oscillator[1] == pytest.approx(1, rel=1e-3)
    H = loop_model.closed_loop(2e6, *args)
    assert noise.shaping(np.array([2e6]), *args)[1][0] == pytest.approx(abs(1 - H) ** 2)


def test_load_division_of_the_filter_noise():
    R, C1, C2 = 40e3, 30e-12, 0.3e-12
    # no load passes the noise whole, and far above the zero the load and C2 share it as capacitors do
    assert noise.load_division(np.array([1e6]), R, C1, C2, 0.0)[0] == pytest.approx(1.0)
    far = noise.load_division(np.array([1e11]), R, C1, C2, 0.6e-12)[0]
    assert far == pytest.approx((0.3 / 0.9) ** 2, rel=1e-3)
    # with C1 a short and C2 negligible the filter is R, and the load halves the power at its RC corner
    f = 1 / (2 * np.pi * R * 0.6e-12)
    assert noise.load_division(np.array([f]), R, 1e-9, 1e-18, 0.6e-12)[0] == pytest.approx(0.5, rel=2e-3)
    assert noise.load_division(np.array([f]), R, 1e-9, 1e-18, 0.3e-12)[0] == pytest.approx(0.8, rel=2e-3)
    for bad in (-1e-12, np.nan):
        with pytest.raises(MeasurementError):
            noise.load_division(np.array([1e6]), R, C1, C2, bad)


def test_fom():
    assert noise.fom_db(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise.fom_db(2e-12, 27.9e-3) == pytest.approx(10 * np.log10(4e-24 * 27.9))
    with pytest.raises(MeasurementError):
        noise.fom_db(0.0, 1e-3)


def test_on_fraction():
    assert noise.on_fraction(320e-12, 156.25e6) == pytest.approx(0.05)
    with pytest.raises(MeasurementError):
        noise.on_fraction(10e-9, 156.25e6)


def test_phase_noise_plot(tmp_path):
    from solidquad import plots

    offsets = np.logspace(4, np.log10(40e6), 20)
    spectra = {"ring": 1e-8 / (1 + (offsets / 1e6) ** 2), "pump": np.full(offsets.size, 1e-13)}
    path = plots.phase_noise(offsets, spectra, {"ring": 1.5, "pump": 0.1}, tmp_path / "noise.png")
    assert path.stat().st_size > 1000
    with pytest.raises(ValueError):
        plots.phase_noise(offsets, spectra, {"ring": 1.5}, tmp_path / "bad.png")
    with pytest.raises(ValueError):
        plots.phase_noise(offsets, {"ring": spectra["ring"][:5]}, {"ring": 1.5}, tmp_path / "bad.png")


def test_tracking_interpolates_a_first_order_response():
    frequency = np.logspace(3, 9, 61)
    response = 1 / (1 + 1j * frequency / 1e6)
    offsets = np.array([1e4, 1e6, 3e7])
    result = noise.tracking(offsets, frequency, response)
    assert result == pytest.approx(1 / (1 + 1j * offsets / 1e6), rel=1e-2)
    with pytest.raises(MeasurementError):
        noise.tracking(offsets, frequency, np.where(frequency > 1e8, 0, response))
    with pytest.raises(MeasurementError):
        noise.tracking(offsets, frequency[:10], response)
