import dataclasses
import math
import pathlib
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from solidquad import loop_model  # noqa: E402

import analog_fits  # noqa: E402

F_REF = 156.25e6
F_CLK = F_REF / 2
T_CLK = 1 / F_CLK
RATIO = 16
F_TARGET = RATIO * F_REF
VMID = 1.4
VCTRL_LOW, VCTRL_HIGH = 1.0, 1.8
FIT_BASE = 36
TRIM_MID = 32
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
    base: float
    kvco: float
    icp: float
    r: float
    c1: float
    c2: float
    settle_s: float
    trim_step_deg: float
    corrector_s: float
    bias_s: float


def fit_band(funit, kt1, kt2, base):
    """Band nearest the target at vmid for a fit of base units."""
    return int(np.argmin([abs(funit * (base + band) - F_TARGET) for band in range(64)]))


def corners_from(fits):
    """Model corners from the fits table.

    The DAC base is set so that the largest band step, that of band 0 to 1, is the ring bench's, and
    funit is scaled so that the fit's lock band keeps its frequency."""
    corners = {}
    for corner in analog_fits.CORNERS:
        value = {name: fit["values"][corner] for name, fit in fits.items()}
        base = 100 / value["band_step_pct"]
        band = fit_band(value["funit_hz"], value["kt1"], value["kt2"], FIT_BASE)
        funit = value["funit_hz"] * (FIT_BASE + band) / (base + band)
        corners[corner] = Corner(funit, value["kt1"], value["kt2"], base, value["kvco_mhz_v"] * 1e6,
                                 value["icp_ua"] * 1e-6, value["r_ohm"], value["c1_pf"] * 1e-12,
                                 value["c2_pf"] * 1e-12, value["band_settle_ns"] * 1e-9, value["trim_step_deg"],
                                 value["corrector_settle_ns"] * 1e-9, value["bias_settle_us"] * 1e-6)
    return corners


CORNERS = corners_from(analog_fits.load_fits())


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
    # the bias has settled before the run starts, as in the selftest bench
    bias_settled: bool = False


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
    return {"funit": values.funit * scale, "kt1": values.kt1, "kt2": values.kt2, "base": values.base}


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


def trim_step(scenario):
    return CORNERS[scenario.corner].trim_step_deg


def quadrature_error(scenario, code):
    return scenario.quadrature_deg + (code - TRIM_MID) * trim_step(scenario)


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
        self.enabled = False
        # time of the last qtrim change; the Q corrector starts settled
        self.trim_changed = -math.inf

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

        # the ring has almost no current until the bias filters have charged
        biased = scenario.bias_settled or self.time >= self.corner.bias_s
        enabled = bool(controls.ring_en) and biased
        if enabled and not self.enabled:
            states = scenario.starts
            self.ring_state = states[min(self.starts, len(states) - 1)]
            self.starts += 1
            self.band_current = controls.band
        if not enabled:
            self.ring_state = "still"
        self.enabled = enabled
        if controls.qtrim != previous.qtrim:
            self.trim_changed = self.time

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
        # a trim step moves the Q duty, and until the Q corrector has settled both the detector and the
        # Q duty comparator give the wrong answer
        unsettled = int(self.time - self.trim_changed < self.corner.corrector_s)
        result = Step(fb_edges, mode_edges,
                      detector(scenario, quadrature_seen.qtrim, quadrature_seen.qd_swap) ^ unsettled,
                      duty_decision(scenario.duty_i_pct, seen.dc_shift),
                      duty_decision(scenario.duty_q_pct, seen.dc_shift) ^ unsettled)

        self.previous = controls
        self.time += duration
        return result
