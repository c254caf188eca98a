import dataclasses
import math
import pathlib
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from solidquad import loop_model  # noqa: E402

F_REF = 156.25e6
F_CLK = F_REF / 2
T_CLK = 1 / F_CLK
RATIO = 16
F_TARGET = RATIO * F_REF
VMID = 1.4
VCTRL_LOW, VCTRL_HIGH = 1.0, 1.8
DAC_BASE = 36
TRIM_STEP_DEG = 0.5
DUTY_SHIFT_PCT = 1.5
LOOP_CYCLES = 1024
# comparator latency in clk cycles, for the duty comparators and for the quadrature detector, whose
# average settles within one cycle
DECISION_LATENCY = 2
QUADRATURE_LATENCY = 1


class Corner(NamedTuple):
    funit: float
    kt1: float
    kt2: float
    kvco: float
    icp: float
    r: float
    c1: float
    c2: float
    settle_s: float


# f = funit (36 + band) (1 + kt1 dv + kt2 dv^2), dv = vctrl - vmid, with the fit, Kvco, Icp and filter of the loop bench (make test on a clean clone, 2026-12-20, with the same
# figures in scratch runs build/trio_tt, trio_ss_hot and trio2_ff_cold); band_settle_ns of the ring bench
# (runs build/ringnoise/ring3_tt, ring3_ss_hot and ring3_ff_cold). all from the schematic with estimated wire.
CORNERS = {
    "tt": Corner(44408269.142, 0.0514547, -0.00202977, 153.602e6, 60.832e-6, 33983.0, 28.030e-12, 0.6654e-12,
                 425.82e-9),
    "ss_hot": Corner(30134213.994, 0.0337606, -0.00141721, 90.212e6, 142.262e-6, 38132.7, 30.839e-12,
                     0.7313e-12, 520.76e-9),
    "ff_cold": Corner(60848290.531, 0.0724984, 0.00754383, 215.603e6, 40.995e-6, 30303.3, 25.226e-12,
                      0.6003e-12, 343.74e-9),
}


@dataclasses.dataclass
class Scenario:
    corner: str = "tt"
    # multiplies the fitted ring frequency at every band (process shift, drift)
    scale: float = 1.0
    # ring state at each start, the last repeated: "differential", "common" or "still"
    starts: tuple = ("differential",)
    # common mode runs near half the differential frequency; the main divider then stops or
    # self-oscillates at common_fb_hz
    common_ratio: float = 0.48
    common_fb_hz: float = 0.0
    fb_dead: bool = False
    mode_dead: bool = False
    # quadrature error of the ring at mid-code, and the detector's offset (port skew and comparator)
    quadrature_deg: float = 1.2
    detector_offset_deg: float = 0.3
    duty_i_pct: float = 50.3
    duty_q_pct: float = 49.8


class Controls(NamedTuple):
    band: int
    qtrim: int
    ring_en: int
    mode_en: int
    cp_en: int
    preset: int
    qd_swap: int
    dc_shift: int


class Step(NamedTuple):
    fb_edges: list
    mode_edges: list
    qd_out: int
    dc_i: int
    dc_q: int


def fit(corner, scale=1.0):
    """Ring fit in the form of solidquad.loop_model."""
    values = CORNERS[corner]
    return {"funit": values.funit * scale, "kt1": values.kt1, "kt2": values.kt2, "base": DAC_BASE}


def ring_frequency(corner, band, vctrl, scale=1.0):
    return float(loop_model.ring_fit_frequency(fit(corner, scale), band, vctrl, VMID))


def nearest_band(corner, scale=1.0):
    """Band whose frequency at vmid lies nearest the target, as band search must find it."""
    errors = [abs(ring_frequency(corner, band, VMID, scale) - F_TARGET) for band in range(64)]
    return int(np.argmin(errors))


def lock_vctrl(corner, band, scale=1.0):
    """Control voltage of lock in band, or None where the fitted ring never reaches the target."""
    try:
        return loop_model.ring_fit_vctrl(fit(corner, scale), band, F_TARGET, VMID)
    except ValueError:
        return None


def quadrature_error(scenario, code):
    return scenario.quadrature_deg + (code - 16) * TRIM_STEP_DEG


def detector(scenario, code, swap):
    """qd_out for a trim code. Swapping exchanges the ports and inverts one input, so the error
    changes sign and the offset does not."""
    error = quadrature_error(scenario, code)
    seen = -error if swap else error
    return int(seen + scenario.detector_offset_deg > 0)


def duty_decision(duty_pct, dc_shift):
    if dc_shift not in (0, 1, 2):
        raise ValueError(f"dc_shift {dc_shift:02b} moves the threshold both ways at once")
    threshold = 50.0 + DUTY_SHIFT_PCT * ((dc_shift & 1) - (dc_shift >> 1))
    return int(duty_pct > threshold)


def edges(phase_start, phase_end, t_start, duration):
    """Times and levels of a divided clock whose phase (cycles) runs linearly over the step.

    The output is high over the first half of each cycle."""
    if phase_end < phase_start:
        raise ValueError("divider phase runs backwards")
    found = []
    half = math.floor(2 * phase_start) + 1
    while half <= 2 * phase_end:
        fraction = (half / 2 - phase_start) / (phase_end - phase_start)
        found.append((t_start + fraction * duration, int(half % 2 == 0)))
        half += 1
    return found


class PllModel:
    def __init__(self, scenario):
        if scenario.corner not in CORNERS:
            raise ValueError(f"no fit for corner {scenario.corner!r}")
        self.scenario = scenario
        self.corner = CORNERS[scenario.corner]
        self.time = 0.0
        self.starts = 0
        self.ring_state = "still"
        self.band_current = None
        # both dividers start low, half a cycle before a rising edge
        self.fb_phase = 0.5
        self.mode_phase = 0.5
        self.vctrl = VMID
        self.closed = False
        self.loop = None
        self.history = []
        self.previous = None

    # loop

    def _close(self, band):
        """Starts a lock transient at the present time from the present control voltage."""
        scale = self.scenario.scale
        target = lock_vctrl(self.scenario.corner, band, scale)
        start = ring_frequency(self.scenario.corner, band, self.vctrl, scale)
        if target is None or not VCTRL_LOW <= target <= VCTRL_HIGH:
            # the pump drives vctrl to the rail on the side of the error
            self.vctrl = VCTRL_HIGH if start < F_TARGET else VCTRL_LOW
            self.loop = None
            return
        corner = self.corner
        error = loop_model.phase_step(corner.icp, corner.kvco, corner.r, corner.c1, corner.c2, RATIO, F_REF,
                                      0.0, freq_error_hz=start - F_TARGET, cycles=LOOP_CYCLES)
        self.loop = (self.time, self.fb_phase, error)
        self.vctrl = target

    def _loop_phase(self, t):
        start, phase, error = self.loop
        cycles = (t - start) * F_REF
        late = np.interp(cycles, np.arange(error.size), error)
        return phase + cycles - late * F_REF

    def disturb(self, scale):
        """Moves the ring's frequency at every band (drift); a closed loop starts a new transient."""
        self.scenario = dataclasses.replace(self.scenario, scale=scale)
        if self.closed and self.previous is not None:
            self._close(self.previous.band)

    # one clk cycle

    def step(self, controls):
        scenario = self.scenario
        previous = self.previous or controls
        duration = T_CLK

        was_on = self.previous.ring_en if self.previous else 0
        if controls.ring_en and not was_on:
            states = scenario.starts
            self.ring_state = states[min(self.starts, len(states) - 1)]
            self.starts += 1
            self.band_current = controls.band
        if not controls.ring_en:
            self.ring_state = "still"

        closed = bool(controls.cp_en and not controls.preset and controls.ring_en
                      and self.ring_state == "differential")
        if not closed:
            self.loop = None
            self.vctrl = VMID if controls.preset else self.vctrl
        elif not self.closed or controls.band != previous.band:
            self._close(controls.band)
        self.closed = closed

        # ring phase over the step, in ring cycles
        if self.band_current is None:
            self.band_current = controls.band
        decay = math.exp(-duration / self.corner.settle_s)
        band_start = self.band_current
        band_end = controls.band + (band_start - controls.band) * decay
        # exact integral of the first-order lag
        band_mean = controls.band + (band_start - controls.band) * self.corner.settle_s / duration * (1 - decay)
        self.band_current = band_end

        fb_start, mode_start = self.fb_phase, self.mode_phase
        if self.ring_state == "still":
            ring_cycles = 0.0
        elif closed and self.loop is not None:
            ring_cycles = RATIO * (self._loop_phase(self.time + duration) - self.fb_phase)
        else:
            ring_cycles = ring_frequency(scenario.corner, band_mean, self.vctrl, scenario.scale) * duration

        if self.ring_state == "differential":
            fb_cycles = ring_cycles / RATIO
            mode_cycles = ring_cycles / RATIO
        elif self.ring_state == "common":
            fb_cycles = scenario.common_fb_hz * duration / RATIO
            mode_cycles = scenario.common_ratio * ring_cycles / RATIO
        else:
            fb_cycles = mode_cycles = 0.0

        if scenario.fb_dead:
            fb_cycles = 0.0
        if scenario.mode_dead or not controls.mode_en:
            mode_cycles = 0.0

        self.fb_phase = fb_start + fb_cycles
        fb_edges = edges(fb_start, self.fb_phase, self.time, duration)
        if controls.mode_en:
            self.mode_phase = mode_start + mode_cycles
            mode_edges = edges(mode_start, self.mode_phase, self.time, duration)
        else:
            # a disabled mode divider rests low
            self.mode_phase = 0.5
            mode_edges = [(self.time, 0)] if previous.mode_en else []

        # comparators see the settings of DECISION_LATENCY cycles ago
        self.history.append(controls)
        seen = self.history[-1 - DECISION_LATENCY] if len(self.history) > DECISION_LATENCY else self.history[0]
        del self.history[:-DECISION_LATENCY - 1]
        quadrature_seen = self.history[-1 - QUADRATURE_LATENCY] if len(self.history) > QUADRATURE_LATENCY else seen
        result = Step(fb_edges, mode_edges, detector(scenario, quadrature_seen.qtrim, quadrature_seen.qd_swap),
                      duty_decision(scenario.duty_i_pct, seen.dc_shift),
                      duty_decision(scenario.duty_q_pct, seen.dc_shift))

        self.previous = controls
        self.time += duration
        return result
