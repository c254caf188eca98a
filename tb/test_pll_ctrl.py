import dataclasses
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

import pll_model
from pll_model import Controls, Scenario

CLK_PS = 12800

# sequencer states of pll_ctrl
STATES = {
    "mode check": (2,),
    "band search": (3, 4, 5, 6),
    "lock": (7, 8),
    "trim": (9, 10),
    "monitor": (11, 12, 13, 14, 15),
    "run": (16,),
    "self-test": (1, 2, 20),
}

# failing step codes of the status register
STEP_MODE, STEP_SEARCH, STEP_CAL, STEP_LOCK, STEP_MONITOR = 1, 2, 3, 4, 5

RESET_VALUES = {"band": 32, "qtrim": 32, "ring_en": 0, "mode_en": 0, "cp_en": 0, "preset": 1, "qd_swap": 0,
                "dc_shift": 0, "ready": 0, "locked": 0, "fault": 0, "reg_rdata": 0}

CONTROLS = ("band", "qtrim", "ring_en", "mode_en", "cp_en", "preset", "qd_swap", "dc_shift")
WAKE = ("state", "reg_we", "rst_n")

# pll_ctrl's own waits: five band-step time constants of 12 us, and 110 us of bias settling
BAND_SETTLE_S = 5 * 12e-6
BIAS_SETTLE_S = 110e-6
STOP_CYCLES = 4
# a start or self-test and its three retries
MAX_ATTEMPTS = 4

# a start runs about 39,000 clk cycles (500 us), most of it waits
START_LIMIT_US = 800
FAULT_LIMIT_US = 2500

# waits longer than this are run through without per-cycle edges
SKIP_CYCLES = 64


class Analog:
    """Drives fb, mode and the comparator decisions from the model, one clk cycle a step."""

    active = None

    def __init__(self, dut, scenario):
        Analog.active = self
        self.dut = dut
        self.model = pll_model.PllModel(scenario)
        self.bands_seen = set()
        self.cycle = 0
        # shortest time from a band change to the start of the next count with mode_en low, in clk cycles
        self.settle_cycles = None
        self.since_change = None
        self.counting = 0
        # shortest time from a qtrim change to the next qtrim change or duty read, in clk cycles
        self.trim_cycles = None
        self.trim_changed = None
        # cycles of each ring start, and of each stop before a restart
        self.enables = []
        self.stops = []
        self.disabled_at = None
        self.pumped = False
        # ring starts since the last start or self-test, which end the waits of a case once they
        # pass a start and its three retries
        self.attempts = 0
        self.too_many = Event()

    def controls(self):
        dut = self.dut
        return Controls(*(int(getattr(dut, name).value) for name in CONTROLS))

    def watch(self, controls):
        previous = self.model.previous
        if previous is not None and controls.band != previous.band:
            self.since_change = 0
        elif self.since_change is not None:
            self.since_change += 1
        counting = int(self.dut.count_run.value)
        if counting and not self.counting and self.since_change is not None and not controls.mode_en:
            gap = self.since_change
            self.settle_cycles = gap if self.settle_cycles is None else min(self.settle_cycles, gap)
            self.since_change = None
        self.counting = counting
        if controls.cp_en or not controls.preset:
            self.pumped = True
        if int(self.dut.restart.value):
            self.attempts = 0

        # the duty comparators are read as dc_shift leaves 2'b01
        if previous is not None:
            duty_read = previous.dc_shift == 1 and controls.dc_shift != 1
            if (controls.qtrim != previous.qtrim or duty_read) and self.trim_changed is not None:
                gap = self.cycle - self.trim_changed
                self.trim_cycles = gap if self.trim_cycles is None else min(self.trim_cycles, gap)
            if controls.qtrim != previous.qtrim:
                self.trim_changed = self.cycle
            if controls.ring_en and not previous.ring_en:
                self.enables.append(self.cycle)
                self.attempts += 1
                if self.attempts > MAX_ATTEMPTS:
                    self.too_many.set()
                if self.disabled_at is not None:
                    self.stops.append(self.cycle - self.disabled_at)
            if previous.ring_en and not controls.ring_en:
                self.disabled_at = self.cycle

    def drive(self, step):
        self.dut.qd_out.value = step.qd_out
        self.dut.dc_i.value = step.dc_i
        self.dut.dc_q.value = step.dc_q

    async def skip(self, controls, cycles):
        """Runs a long wait with no edges on fb and mode, which pll_ctrl does not count then, and
        ends it early when a control, the state, the reset or a register write changes anything."""
        started = round(get_sim_time("ps"))
        await First(Timer(cycles * CLK_PS, unit="ps"),
                    *(ValueChange(getattr(self.dut, name)) for name in CONTROLS + WAKE))
        elapsed = round(get_sim_time("ps")) - started
        steps = -(-elapsed // CLK_PS)
        if steps * CLK_PS > elapsed:
            await Timer(steps * CLK_PS - elapsed, unit="ps")
        step = None
        for _ in range(steps):
            step = self.model.step(controls)
        self.cycle += steps
        if self.since_change is not None:
            self.since_change += steps
        if step is not None:
            self.drive(step)

    def waiting(self):
        dut = self.dut
        if int(dut.engine.value) != 0 or int(dut.count_go.value) or not int(dut.rst_n.value):
            return 0
        length = int(dut.wait_count.value)
        if int(dut.state.value) == 1 and not int(dut.testing.value):
            length = max(length, int(dut.bias_wait.value))
        return length - 8

    async def run(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(1000, unit="ps")
        while True:
            controls = self.controls()
            self.bands_seen.add(controls.band)
            self.watch(controls)
            length = self.waiting()
            if length > SKIP_CYCLES:
                await self.skip(controls, length)
                continue
            start = self.model.time
            step = self.model.step(controls)
            self.cycle += 1
            self.drive(step)

            events = sorted([(round((t - start) * 1e12), 0, level) for t, level in step.fb_edges] +
                            [(round((t - start) * 1e12), 1, level) for t, level in step.mode_edges])
            elapsed = 0
            for offset, which, level in events:
                offset = min(max(offset, 0), CLK_PS - 1)
                if offset > elapsed:
                    await Timer(offset - elapsed, unit="ps")
                    elapsed = offset
                (dut.mode if which else dut.fb).value = level
            await Timer(CLK_PS - elapsed, unit="ps")


# helpers

async def power_up(dut, scenario):
    Clock(dut.clk, CLK_PS, unit="ps").start()
    for name in ("fb", "mode", "qd_out", "dc_i", "dc_q", "reg_we"):
        getattr(dut, name).value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 4)
    analog = Analog(dut, scenario)
    cocotb.start_soon(analog.run())
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    return analog


async def wait_ready_or_fault(dut, limit_us):
    if int(dut.ready.value) or int(dut.fault.value):
        return
    await wait_for(dut, RisingEdge(dut.ready), RisingEdge(dut.fault), Timer(limit_us, unit="us"))
    await ClockCycles(dut.clk, 2)


async def wait_for(dut, *triggers):
    """Waits for the first trigger, and fails once the ring has started more often than a start and
    its retries allow."""
    analog = Analog.active
    await First(*triggers, analog.too_many.wait())
    expect(not analog.too_many.is_set(), f"the ring started {analog.attempts} times without a fault")


async def write(dut, address, data):
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await RisingEdge(dut.clk)
    await Timer(1000, unit="ps")
    dut.reg_we.value = 0


async def read(dut, address):
    dut.reg_addr.value = address
    await ClockCycles(dut.clk, 2)
    await Timer(1000, unit="ps")
    return int(dut.reg_rdata.value)


def status_fields(value):
    return {"ready": value & 1, "locked": (value >> 1) & 1, "fault": (value >> 2) & 1,
            "step": (value >> 3) & 7, "retries": value >> 6}


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


async def check_locked(dut, analog, band=None, retries=0, step=0):
    scenario = analog.model.scenario
    band = pll_model.nearest_band(scenario.corner, scenario.scale) if band is None else band
    expect(int(dut.fault.value) == 0, "fault set")
    expect(int(dut.ready.value) == 1 and int(dut.locked.value) == 1, "not ready and locked")
    expect(int(dut.band.value) == band, f"band {int(dut.band.value)}, the nearest is {band}")
    outputs = {name: int(getattr(dut, name).value) for name in ("ring_en", "cp_en", "preset", "mode_en",
                                                                  "qd_swap", "dc_shift")}
    expect(outputs == {"ring_en": 1, "cp_en": 1, "preset": 0, "mode_en": 0, "qd_swap": 0, "dc_shift": 0},
           f"outputs in lock {outputs}")
    error = pll_model.quadrature_error(scenario, int(dut.qtrim.value))
    expect(abs(error) <= pll_model.trim_step(scenario), f"quadrature error {error:.2f} degrees at qtrim "
                                                        f"{int(dut.qtrim.value)}")
    status = status_fields(await read(dut, 4))
    expect(status == {"ready": 1, "locked": 1, "fault": 0, "step": step, "retries": retries}, f"status {status}")
    monitor = await read(dut, 7)
    expect(monitor == 0x1F, f"monitor bits {monitor:05b}")


async def check_fault(dut, step, monitor=None):
    expect(int(dut.fault.value) == 1, "no fault reported")
    expect(int(dut.ready.value) == 0 and int(dut.locked.value) == 0, "ready or locked with a fault")
    expect(int(dut.ring_en.value) == 0 and int(dut.cp_en.value) == 0 and int(dut.mode_en.value) == 0,
           "ring, pump or mode divider left on after the fault")
    status = status_fields(await read(dut, 4))
    expect(status["step"] == step and status["retries"] == 3 and status["fault"] == 1,
           f"status {status}, expected step {step} after 3 retries")
    if monitor is not None:
        bits = await read(dut, 7)
        expect(bits == monitor, f"monitor bits {bits:05b}, expected {monitor:05b}")


async def start_and_lock(dut, scenario):
    analog = await power_up(dut, scenario)
    released = get_sim_time("ns")
    await wait_ready_or_fault(dut, START_LIMIT_US)
    dut._log.info(f"ready {(get_sim_time('ns') - released) / 1e3:.1f} us after reset release")
    await check_locked(dut, analog)
    check_settling(analog)
    check_bias_wait(analog)
    check_trim_settling(analog)
    return analog


def check_settling(analog):
    # five of the slowest band-step time constants between a band change and its count, and at least
    # the five of 12 us that the ring bench's worst corner sets
    slowest = max(corner.settle_s for corner in pll_model.CORNERS.values())
    expect(analog.settle_cycles is not None, "no count followed a band change")
    expect(analog.settle_cycles * pll_model.T_CLK >= max(5 * slowest, BAND_SETTLE_S),
           f"a count started {analog.settle_cycles} cycles after a band change")


def check_bias_wait(analog):
    # the first start waits for the bias of the slowest corner, counted from reset release
    slowest = max(corner.bias_s for corner in pll_model.CORNERS.values())
    expect(analog.enables, "the ring was never enabled")
    waited = (analog.enables[0] - 2) * pll_model.T_CLK
    expect(waited >= max(slowest, BIAS_SETTLE_S - pll_model.T_CLK),
           f"the ring was enabled {waited * 1e6:.1f} us after reset")


def check_trim_settling(analog):
    # a trim code is held until the slowest Q corrector has settled and the decision has crossed
    slowest = max(corner.corrector_s for corner in pll_model.CORNERS.values())
    needed = math.ceil(slowest / pll_model.T_CLK) + pll_model.QUADRATURE_LATENCY + 2
    expect(analog.trim_cycles is not None, "qtrim never changed")
    expect(analog.trim_cycles >= needed, f"a trim code was held for {analog.trim_cycles} cycles, "
                                         f"{needed} are needed")


def check_retry_stops(analog, retries):
    # a retry holds the ring off for a few cycles only, without a band-settle wait
    expect(len(analog.stops) >= retries, f"{len(analog.stops)} restarts of the ring for {retries} retries")
    expect(all(STOP_CYCLES <= stop <= STOP_CYCLES + 4 for stop in analog.stops),
           f"ring held off {analog.stops} cycles on the retries")


async def start_and_fault(dut, scenario, step, monitor=None):
    analog = await power_up(dut, scenario)
    await wait_ready_or_fault(dut, FAULT_LIMIT_US)
    await check_fault(dut, step, monitor)
    return analog


def band_units(corner, band):
    """DAC units of a band in the model, so that a fraction of them is that fraction of its frequency."""
    return pll_model.CORNERS[corner].base + band


def scale_for_band_position(corner, band, position):
    """Frequency scale that puts the target at vmid a fraction position of a band step above band."""
    return pll_model.F_TARGET / pll_model.ring_frequency(corner, band + position, pll_model.VMID)


# normal start

@cocotb.test()
async def normal_start_tt(dut):
    await start_and_lock(dut, Scenario(corner="tt"))
    await ClockCycles(dut.clk, 2 * 1040)
    expect(int(dut.ready.value) == 1 and int(dut.locked.value) == 1, "lock lost in later windows")
    count = await read(dut, 5) | (await read(dut, 6)) << 8
    expect(abs(count - 2048) <= 1, f"last fb count {count}")


@cocotb.test()
async def normal_start_ss_hot(dut):
    await start_and_lock(dut, Scenario(corner="ss_hot", quadrature_deg=-2.2, duty_i_pct=49.1, duty_q_pct=50.9))


@cocotb.test()
async def normal_start_ff_cold(dut):
    await start_and_lock(dut, Scenario(corner="ff_cold", quadrature_deg=3.1, detector_offset_deg=-0.7))


@cocotb.test()
async def selftest_window(dut):
    analog = await power_up(dut, Scenario(corner="tt"))
    await write(dut, 3, 8)
    await RisingEdge(dut.ring_en)
    started = get_sim_time("ns")
    await FallingEdge(dut.mode_en)
    checked = get_sim_time("ns") - started
    dut._log.info(f"mode check ended {checked:.0f} ns after ring_en rose")
    # the selftest bench runs about 0.3 us of transistor ring for the mode check
    expect(checked <= 300, f"mode check took {checked:.0f} ns with an 8-cycle window")
    await wait_ready_or_fault(dut, START_LIMIT_US)
    await check_locked(dut, analog)


# band search

@cocotb.test()
async def between_bands_lower(dut):
    await start_and_lock(dut, Scenario(scale=scale_for_band_position("tt", 24, 0.35)))


@cocotb.test()
async def between_bands_upper(dut):
    await start_and_lock(dut, Scenario(scale=scale_for_band_position("tt", 24, 0.65)))


@cocotb.test()
async def band_low_end(dut):
    # band 0 runs 0.8% fast at vmid, inside the fine range
    await start_and_lock(dut, Scenario(scale=scale_for_band_position("tt", 0, -0.008 * band_units("tt", 0))))
    expect(int(dut.band.value) == 0, "band is not 0")


@cocotb.test()
async def band_high_end(dut):
    await start_and_lock(dut, Scenario(scale=scale_for_band_position("tt", 63, 0.008 * band_units("tt", 63))))
    expect(int(dut.band.value) == 63, "band is not 63")


@cocotb.test()
async def calibration_too_fast(dut):
    await start_and_fault(dut, Scenario(scale=scale_for_band_position("tt", 0, -0.04 * band_units("tt", 0))), STEP_CAL)


@cocotb.test()
async def calibration_too_slow(dut):
    await start_and_fault(dut, Scenario(scale=scale_for_band_position("tt", 63, 0.05 * band_units("tt", 63))), STEP_CAL)


# oscillation mode and dividers

@cocotb.test()
async def common_mode_recovers(dut):
    analog = await power_up(dut, Scenario(starts=("common", "differential")))
    await wait_ready_or_fault(dut, 2 * START_LIMIT_US)
    # the status keeps the step that failed before the retry
    await check_locked(dut, analog, retries=1, step=STEP_MODE)
    check_retry_stops(analog, 1)


@cocotb.test()
async def common_mode_stays(dut):
    # the main divider self-oscillates near 3 GHz
    analog = await start_and_fault(dut, Scenario(starts=("common",), common_fb_hz=3.0e9), STEP_MODE)
    check_retry_stops(analog, 3)


@cocotb.test()
async def fb_stopped(dut):
    await start_and_fault(dut, Scenario(fb_dead=True), STEP_MODE)


@cocotb.test()
async def mode_stopped(dut):
    await start_and_fault(dut, Scenario(mode_dead=True), STEP_MODE)


@cocotb.test()
async def still_ring(dut):
    await start_and_fault(dut, Scenario(starts=("still",)), STEP_MODE)


@cocotb.test()
async def fb_stops_after_lock(dut):
    # the lock watch's stop never crosses back, then every later count times out
    analog = await start_and_lock(dut, Scenario())
    analog.model.scenario = dataclasses.replace(analog.model.scenario, fb_dead=True)
    await wait_for(dut, RisingEdge(dut.fault), Timer(FAULT_LIMIT_US, unit="us"))
    await ClockCycles(dut.clk, 2)
    await check_fault(dut, STEP_MODE)


# lock

async def lose_lock(dut, scale, relock_band=None):
    analog = await start_and_lock(dut, Scenario())
    before = int(dut.band.value)
    analog.bands_seen.clear()
    analog.model.disturb(scale)
    await First(FallingEdge(dut.ready), Timer(3 * 1100 * CLK_PS, unit="ps"))
    await Timer(1000, unit="ps")
    expect(int(dut.ready.value) == 0 and int(dut.locked.value) == 0, "loss of lock not seen")
    await wait_ready_or_fault(dut, 2 * START_LIMIT_US)
    await check_locked(dut, analog, relock_band(before) if relock_band else None)
    return before, analog


@cocotb.test()
async def loss_of_lock_band_step(dut):
    # About 1.7 band steps fast: vctrl rails, one or two steps down relock it. The sequencer stops at
    # the first band that locks inside the window, which need not be the nearest at vmid.
    def first_to_lock(before):
        return next(band for band in (before - 1, before - 2)
                    if pll_model.VCTRL_LOW <= (pll_model.lock_vctrl("tt", band, 1.03) or 0) <= pll_model.VCTRL_HIGH)

    before, analog = await lose_lock(dut, 1.03, first_to_lock)
    after = int(dut.band.value)
    expect(1 <= before - after <= 2, f"band {before} to {after}")
    expect(32 not in analog.bands_seen and min(analog.bands_seen) >= after,
           f"bands {sorted(analog.bands_seen)}: band search ran although a step was enough")


@cocotb.test()
async def loss_of_lock_search(dut):
    # about 5 bands fast, so two steps are not enough and band search runs again
    before, analog = await lose_lock(dut, 1.10)
    after = int(dut.band.value)
    expect(before - after >= 3, f"band {before} to {after}")
    expect(32 in analog.bands_seen and after == pll_model.nearest_band("tt", 1.10), "band search did not rerun")


# quadrature and duty

@cocotb.test()
async def detector_offset(dut):
    # four trim steps of detector offset: a nudge about the mean would change no decision
    await start_and_lock(dut, Scenario(quadrature_deg=1.5, detector_offset_deg=2.0))


@cocotb.test()
async def duty_error(dut):
    await start_and_fault(dut, Scenario(duty_q_pct=52.0), STEP_MONITOR, monitor=0b01111)


# reset in every step

async def reset_during(dut, step, delay_cycles):
    analog = await power_up(dut, Scenario())
    for _ in range(200):
        if int(dut.state.value) in STATES[step]:
            break
        await First(ValueChange(dut.state), Timer(START_LIMIT_US, unit="us"))
    else:
        raise AssertionError(f"the sequencer never reached the {step}")
    await ClockCycles(dut.clk, delay_cycles)
    expect(int(dut.state.value) in STATES[step], f"the {step} ended before the reset")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    await Timer(1000, unit="ps")
    values = {name: int(getattr(dut, name).value) for name in RESET_VALUES}
    expect(values == RESET_VALUES, f"outputs in reset {values}")
    dut.rst_n.value = 1
    await wait_ready_or_fault(dut, START_LIMIT_US)
    await check_locked(dut, analog)


@cocotb.test()
async def reset_in_mode_check(dut):
    await reset_during(dut, "mode check", 30)


@cocotb.test()
async def reset_in_band_search(dut):
    await reset_during(dut, "band search", 1500)


@cocotb.test()
async def reset_in_lock(dut):
    await reset_during(dut, "lock", 500)


@cocotb.test()
async def reset_in_trim(dut):
    await reset_during(dut, "trim", 20)


@cocotb.test()
async def reset_in_monitor(dut):
    await reset_during(dut, "monitor", 60)


@cocotb.test()
async def reset_in_run(dut):
    await reset_during(dut, "run", 700)


# registers

@cocotb.test()
async def registers(dut):
    analog = await power_up(dut, Scenario())
    expect(await read(dut, 3) == 64, "window does not reset to 64")
    await write(dut, 3, 8)
    expect(await read(dut, 3) == 8, "window write not read back")
    await wait_ready_or_fault(dut, START_LIMIT_US)
    await check_locked(dut, analog)
    expect(await read(dut, 0) == 0, "ctrl not idle")
    expect(await read(dut, 1) == int(dut.band.value), "band read back")
    expect(await read(dut, 2) == int(dut.qtrim.value), "qtrim read back")
    expect(await read(dut, 5) == 16 and await read(dut, 6) == 0, "monitor count of an 8-cycle window")
    await ClockCycles(dut.clk, 1100)
    count = await read(dut, 5) | (await read(dut, 6)) << 8
    expect(abs(count - 2048) <= 1, f"fb count {count}")

    # a restart through ctrl clears ready and runs every step again
    await write(dut, 0, 0b0001)
    await ClockCycles(dut.clk, 4)
    expect(int(dut.ready.value) == 0 and int(dut.ring_en.value) == 0, "start did not restart")
    await wait_ready_or_fault(dut, START_LIMIT_US)
    await check_locked(dut, analog)


@cocotb.test()
async def band_override(dut):
    analog = await power_up(dut, Scenario())
    forced = pll_model.nearest_band("tt")
    await write(dut, 1, forced)
    await write(dut, 0, 0b0011)
    await ClockCycles(dut.clk, 4)
    analog.bands_seen.clear()
    await wait_ready_or_fault(dut, START_LIMIT_US)
    await check_locked(dut, analog, band=forced)
    expect(analog.bands_seen == {forced}, f"bands {sorted(analog.bands_seen)} with the band forced")
    expect(await read(dut, 0) == 0b0010, "ctrl read back")


@cocotb.test()
async def trim_override(dut):
    # code 25 nulls the error, and the offset is about half a step, so both nudges change the decision
    scenario = Scenario(quadrature_deg=1.28, detector_offset_deg=0.1)
    analog = await power_up(dut, scenario)
    forced = 25
    await write(dut, 2, forced)
    await write(dut, 0, 0b0101)
    await wait_ready_or_fault(dut, START_LIMIT_US)
    await check_locked(dut, analog)
    expect(int(dut.qtrim.value) == forced, f"qtrim {int(dut.qtrim.value)} with {forced} forced")

    # a forced code far from the null fails the monitor's nudge
    await write(dut, 2, 45)
    await write(dut, 0, 0b0101)
    await ClockCycles(dut.clk, 4)
    await wait_ready_or_fault(dut, FAULT_LIMIT_US)
    await check_fault(dut, STEP_MONITOR, monitor=0b11011)


@cocotb.test()
async def monitor_restart(dut):
    analog = await start_and_lock(dut, Scenario())
    await write(dut, 0, 0b1000)
    await First(RisingEdge(dut.mode_en), Timer(30, unit="us"))
    await Timer(1000, unit="ps")
    expect(int(dut.mode_en.value) == 1 and int(dut.ready.value) == 0, "monitor did not start")
    await wait_ready_or_fault(dut, 40)
    await check_locked(dut, analog)


# self-test

async def self_test(dut, scenario, trim=40):
    """Runs the register-started self-test under the forced band and trim with an 8-cycle window."""
    analog = await power_up(dut, dataclasses.replace(scenario, bias_settled=True))
    band = pll_model.nearest_band(scenario.corner, scenario.scale)
    await write(dut, 1, band)
    await write(dut, 2, trim)
    await write(dut, 3, 8)
    await write(dut, 0, 0b10000)
    started = get_sim_time("ns")
    # the forced band is driven from the second edge after the write, while the ring is still off
    await ClockCycles(dut.clk, 2)
    await Timer(2000, unit="ps")
    analog.bands_seen.clear()
    # ctrl[4] reads high until the self-test has ended
    for _ in range(1000):
        if not await read(dut, 0) & 0x10:
            break
    else:
        raise AssertionError("the self-test never ended")
    elapsed = get_sim_time("ns") - started
    dut._log.info(f"self-test ended {elapsed:.0f} ns after its write")
    expect(analog.bands_seen == {band}, f"bands {sorted(analog.bands_seen)} under the forced band {band}")
    expect(int(dut.qtrim.value) == trim, f"qtrim {int(dut.qtrim.value)} under the forced code {trim}")
    expect(not analog.pumped, "the pump ran or the preset was released")
    expect(int(dut.ready.value) == 0 and int(dut.locked.value) == 0, "ready or locked after a self-test")
    return analog, elapsed


@cocotb.test()
async def self_test_good_ring(dut):
    analog, elapsed = await self_test(dut, Scenario())
    # no bias wait and no lock: a stop, the mode check and the monitor's counts
    expect(elapsed <= 1000, f"the self-test took {elapsed:.0f} ns")
    status = status_fields(await read(dut, 4))
    expect(status == {"ready": 0, "locked": 0, "fault": 0, "step": 0, "retries": 0}, f"status {status}")
    monitor = await read(dut, 7)
    expect(monitor == 0b00011, f"monitor bits {monitor:05b}")
    expect(int(dut.ring_en.value) == 1, "ring stopped after a passed self-test")


@cocotb.test()
async def self_test_common_mode_recovers(dut):
    analog, elapsed = await self_test(dut, Scenario(starts=("common", "differential")))
    status = status_fields(await read(dut, 4))
    expect(status == {"ready": 0, "locked": 0, "fault": 0, "step": STEP_MODE, "retries": 1}, f"status {status}")
    expect(await read(dut, 7) == 0b00011, "monitor bits after the retry")
    check_retry_stops(analog, 1)


@cocotb.test()
async def self_test_common_mode_fault(dut):
    analog, elapsed = await self_test(dut, Scenario(starts=("common",)))
    await check_fault(dut, STEP_MODE, monitor=0)
    check_retry_stops(analog, 3)
    expect(len(analog.enables) == 4, f"{len(analog.enables)} starts of the ring, one and three retries expected")
    expect(elapsed <= 3000, f"the self-test took {elapsed:.0f} ns to report the fault")
