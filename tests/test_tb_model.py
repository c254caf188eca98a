import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import pll_model  # noqa: E402
from pll_model import Controls, PllModel, Scenario  # noqa: E402

RUNNING = Controls(band=20, qtrim=32, ring_en=1, mode_en=1, cp_en=0, preset=1, qd_swap=0, dc_shift=0)


def run(model, controls, cycles):
    fb, mode = [], []
    for _ in range(cycles):
        step = model.step(controls)
        fb += step.fb_edges
        mode += step.mode_edges
    return fb, mode


def rising(found):
    return sum(1 for _, level in found if level)


# fitted ring

@pytest.mark.parametrize("corner, band, vctrl", [("tt", 21, 1.36847), ("ss_hot", 46, 1.39646), ("ff_cold", 6, 1.46421)])
def test_lock_point_of_the_loop_bench(corner, band, vctrl):
    assert pll_model.nearest_band(corner) == band
    assert pll_model.lock_vctrl(corner, band) == pytest.approx(vctrl, abs=1e-4)
    assert pll_model.ring_frequency(corner, band, vctrl) == pytest.approx(2.5e9, rel=1e-5)


def test_nearest_band_either_side():
    for position, band in ((0.35, 24), (0.65, 25)):
        scale = pll_model.F_TARGET / pll_model.ring_frequency("tt", 24 + position, pll_model.VMID)
        assert pll_model.nearest_band("tt", scale) == band


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        PllModel(Scenario(corner="nokit"))


# divided clocks

def test_edges_known_answer():
    found = pll_model.edges(0.5, 2.5, 1e-9, 4e-9)
    assert [level for _, level in found] == [1, 0, 1, 0]
    assert [t for t, _ in found] == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9])
    assert pll_model.edges(0.6, 0.9, 0.0, 1e-9) == []


def test_edges_backwards_fails():
    with pytest.raises(ValueError):
        pll_model.edges(2.0, 1.0, 0.0, 1e-9)


def test_open_loop_count_at_vmid():
    model = PllModel(Scenario(bias_settled=True))
    fb, mode = run(model, RUNNING, 512)
    expected = pll_model.ring_frequency("tt", 20, pll_model.VMID) / 16 * 512 * pll_model.T_CLK
    assert rising(fb) == pytest.approx(expected, abs=1)
    assert rising(mode) == pytest.approx(expected, abs=1)


def test_band_step_lags_by_its_time_constant():
    model = PllModel(Scenario(bias_settled=True))
    run(model, RUNNING, 4)
    start = model.fb_phase
    settle = pll_model.CORNERS["tt"].settle_s
    cycles = 40 + int(20 * settle / pll_model.T_CLK)
    run(model, RUNNING._replace(band=40), cycles)
    slow, fast = (pll_model.ring_frequency("tt", band, pll_model.VMID) for band in (20, 40))
    deficit = fast / 16 * cycles * pll_model.T_CLK - (model.fb_phase - start)
    assert deficit == pytest.approx((fast - slow) * settle / 16, rel=0.01)


def test_closed_loop_locks_to_the_reference():
    model = PllModel(Scenario(bias_settled=True))
    run(model, RUNNING, 10)
    closed = RUNNING._replace(cp_en=1, preset=0, mode_en=0)
    run(model, closed, 600)
    start = model.fb_phase
    fb, mode = run(model, closed, 1024)
    assert model.fb_phase - start == pytest.approx(2048, abs=0.01)
    assert model.vctrl == pytest.approx(pll_model.lock_vctrl("tt", 20))
    assert mode == []


def test_target_out_of_reach_rails_vctrl():
    model = PllModel(Scenario(scale=1.10, bias_settled=True))
    run(model, RUNNING, 10)
    run(model, RUNNING._replace(cp_en=1, preset=0), 100)
    assert model.vctrl == pll_model.VCTRL_LOW
    start = model.fb_phase
    run(model, RUNNING._replace(cp_en=1, preset=0), 512)
    assert model.fb_phase - start > 1024 * 1.02


def test_common_mode_and_still_ring():
    model = PllModel(Scenario(starts=("common", "still"), bias_settled=True))
    fb, mode = run(model, RUNNING, 512)
    differential = pll_model.ring_frequency("tt", 20, pll_model.VMID) / 16 * 512 * pll_model.T_CLK
    assert rising(fb) == 0
    assert rising(mode) == pytest.approx(0.48 * differential, abs=1)
    run(model, RUNNING._replace(ring_en=0), 4)
    fb, mode = run(model, RUNNING, 100)
    assert fb == [] and mode == []


# comparators

def test_detector_swap_inverts_error_not_offset():
    step = pll_model.CORNERS["tt"].trim_step_deg
    scenario = Scenario(quadrature_deg=0.0, detector_offset_deg=4 * step)
    # code 38 is six steps late: offset and error add unswapped and oppose when swapped
    assert pll_model.detector(scenario, 38, 0) == 1
    assert pll_model.detector(scenario, 38, 1) == 0
    assert pll_model.detector(scenario, 34, 1) == 1
    assert pll_model.detector(scenario, 26, 0) == 0


def test_trim_step_and_mid_code():
    scenario = Scenario(quadrature_deg=1.0)
    assert pll_model.quadrature_error(scenario, 32) == pytest.approx(1.0)
    assert pll_model.quadrature_error(scenario, 42) == pytest.approx(1.0 + 10 * 0.183)
    assert pll_model.quadrature_error(scenario, 22) == pytest.approx(1.0 - 10 * 0.183)


def test_duty_threshold_moves_both_ways():
    assert (pll_model.duty_decision(50.3, 0b01), pll_model.duty_decision(50.3, 0b10)) == (0, 1)
    assert (pll_model.duty_decision(52.0, 0b01), pll_model.duty_decision(52.0, 0b10)) == (1, 1)
    assert (pll_model.duty_decision(48.0, 0b01), pll_model.duty_decision(48.0, 0b10)) == (0, 0)
    with pytest.raises(ValueError):
        pll_model.duty_decision(50.0, 0b11)


def test_detector_follows_settings_one_cycle_late():
    model = PllModel(Scenario(quadrature_deg=0.0, detector_offset_deg=0.25, bias_settled=True))
    codes = [0] * 3 + [31] * 12
    decisions = [model.step(RUNNING._replace(qtrim=code)).qd_out for code in codes]
    # a code reaches the detector a cycle late, and every answer within the Q corrector's 86.6 ns
    # (seven cycles at tt) of the change is inverted
    assert decisions == [0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1]


def test_wrong_answers_until_the_corrector_settles():
    for corner, wrong in (("tt", 7), ("ss_hot", 9), ("ff_cold", 6)):
        model = PllModel(Scenario(corner=corner, quadrature_deg=0.0, detector_offset_deg=-0.3, duty_q_pct=52.0,
                                  bias_settled=True))
        steps = [model.step(RUNNING._replace(qtrim=code)) for code in [32] * 3 + [33] * 14]
        # qd_out is 0 and dc_q 1 once settled
        assert [step.qd_out for step in steps[3:]] == [1] * wrong + [0] * (14 - wrong)
        assert [step.dc_q for step in steps[3:]] == [0] * wrong + [1] * (14 - wrong)


def test_ring_still_until_the_bias_settles():
    model = PllModel(Scenario(corner="ss_hot"))
    cycles = int(pll_model.CORNERS["ss_hot"].bias_s / pll_model.T_CLK)
    fb, _ = run(model, RUNNING, cycles - 2)
    assert fb == []
    fb, _ = run(model, RUNNING, 64)
    assert rising(fb) > 60


def test_duty_comparators_follow_settings_two_cycles_late():
    model = PllModel(Scenario(duty_q_pct=50.5))
    decisions = [model.step(RUNNING._replace(dc_shift=shift)).dc_q for shift in (1, 1, 1, 2, 2, 2)]
    assert decisions == [0, 0, 0, 0, 0, 1]
