#!/usr/bin/env python3
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from solidquad import deck_parts, loaded_ring, measure, measure_clock, measure_detector, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import print_figures  # noqa: E402
import loop  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
RTL = BENCHES.parent / "rtl"
RTL_SOURCES = ["pll_ctrl_sync.sv", "pll_ctrl_count.sv", "pll_ctrl.sv"]
KIT_CELLS = ["sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1"]

F_RING = 2.5e9
T_CLK = 2 / loop.F_REF

# Band and vctrl at which the whole transistor deck runs at 2.5 GHz, from the probe runs of the loop bench
# (build/trio_tt, trio_ss_hot and trio2_ff_cold, schematic). Other corners take the ring bench's lock point
# moved by the loop bench's probe shift.
LOCK_POINTS = {"tt": (20, 1.6828), "ss_hot": (47, 1.6270), "ff_cold": (5, 1.5717)}
FREQUENCY_TOLERANCE = 0.02

# timing of the run
REF_DELAY = 1e-9
# reset held over two clk edges, so the logic is reset whatever the state of refdiv
RESET_END = 30e-9
EDGE = 50e-12
DUTY_SETTLE = 150e-9
# A search is six trials in each swap state. A trial lasts the DECISION_CYCLES that pll_ctrl gives its
# pll_ctrl_trim, plus the deciding edge. The search may start one cycle late because start can just miss an
# edge, and the mean is applied one cycle after the last decision.
TRIM_BITS = 6
TRIALS = 2 * TRIM_BITS
AFTER_MEAN = 1.5e-9
MEASURE = 4e-9
STEP = 8e-12
CPU_SECONDS_PER_NS = 7

BUFFER = "X{name} {inp} {inn} {outp} {outn} {trim} clk {dc} 0 0 {ibias} vcc vdd 0 out_buffer"
I_TRIM = "vdd 0 0 0 0 0"
Q_TRIM = "qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0"

WRAPPER = """`timescale 1ns / 1ps

module quadrature_trim #(
  parameter int DECISION_CYCLES = 16
) (
  input  logic [3:0]  inputs,
  output logic [26:0] outputs
);

  logic clk, rst_n, start_level, qd_out, qd_sync, started, start;
  logic busy, done, swap, ended, applied;
  logic [5:0] code, trim_low, trim_high, trim_mean;

  assign {clk, rst_n, start_level, qd_out} = inputs;

  // one start pulse, as the sequencer gives
  assign start = start_level && !started;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= 1'b0;
      ended   <= 1'b0;
      applied <= 1'b0;
    end else begin
      started <= started | start_level;
      ended   <= ended | done;
      applied <= applied | ended;
    end
  end

  pll_ctrl_sync qd_in (.clk(clk), .rst_n(rst_n), .in(qd_out), .out(qd_sync));

  pll_ctrl_trim #(.DECISION_CYCLES(DECISION_CYCLES)) trim (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .qd_sync(qd_sync),
    .load(1'b0), .load_code(6'd0), .force_code(1'b0), .forced_code(6'd0),
    .busy(busy), .done(done), .code(code), .swap(swap),
    .trim_low(trim_low), .trim_high(trim_high), .trim_mean(trim_mean)
  );

  // the sequencer applies the mean one cycle after the search, with qd_swap low
  assign outputs = {applied ? trim_mean : code, busy & swap, busy, applied, trim_low, trim_high, trim_mean};

endmodule
"""

CODES = {"qtrim_swap0": "lo", "qtrim_swap1": "hi", "qtrim_mean": "mean"}
VECTORS = (["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(clk)", "v(qd_out)", "v(qd_swap)", "v(busy)", "v(applied)"]
           + [f"v(qtrim{bit})" for bit in range(TRIM_BITS)]
           + [f"v({prefix}{bit})" for prefix in CODES.values() for bit in range(TRIM_BITS)])

TRIAL_LENGTH = """module trial_length;
  pll_ctrl dut ();
  initial $display("decision_cycles %0d", dut.trim.DECISION_CYCLES);
endmodule
"""


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def buffers():
    return "\n".join([
        BUFFER.format(name="bufi", inp="ph0p", inn="ph0n", outp="i_p", outn="i_n", trim=I_TRIM, dc="dc_i",
                      ibias="iref_bufi"),
        BUFFER.format(name="bufq", inp="ph2p", inn="ph2n", outp="q_p", outn="q_n", trim=Q_TRIM, dc="dc_q",
                      ibias="iref_bufq"),
    ])


def icarus(command):
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"{command[0]} failed: {result.stdout}{result.stderr}")
    return result.stdout


def decision_cycles(folder):
    """DECISION_CYCLES of the pll_ctrl_trim inside pll_ctrl with its default parameters."""
    source = folder / "trial_length.sv"
    source.write_text(TRIAL_LENGTH)
    image = folder / "trial_length.vvp"
    icarus(["iverilog", "-g2012", "-s", "trial_length", "-o", str(image), str(source)]
           + [str(RTL / name) for name in RTL_SOURCES])
    return parse_decision_cycles(icarus(["vvp", "-n", str(image)]))


def parse_decision_cycles(text):
    found = re.findall(r"^decision_cycles (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or int(found[0]) < 1:
        raise MeasurementError(f"no trial length in the output of Icarus: {text!r}")
    return int(found[0])


def compile_logic(folder, cycles):
    """The trim search of pll_ctrl behind one input and one output vector, compiled for d_cosim."""
    wrapper = folder / "quadrature_trim.sv"
    wrapper.write_text(WRAPPER)
    target = folder / "quadrature_trim.vvp"
    command = ["iverilog", "-g2012", "-s", "quadrature_trim", f"-Pquadrature_trim.DECISION_CYCLES={cycles}",
               "-o", str(target), str(wrapper)]
    icarus(command + [str(RTL / name) for name in RTL_SOURCES])
    return target


def lock_point(corner, folder):
    if corner["name"] in LOCK_POINTS:
        return LOCK_POINTS[corner["name"]]
    band, vctrl = loaded_ring.lock_point(corner, folder / "lock_point")
    return band, min(vctrl + loop.PROBE_SHIFT, 1.8)


def search_cycles(cycles):
    """clk cycles from the start level to the latest edge that can apply the mean."""
    return TRIALS * (cycles + 1) + 2


def timing(start, cycles):
    """Stop time and measuring window for a start level raised at start."""
    latest_mean = start + search_cycles(cycles) * T_CLK
    stop = latest_mean + AFTER_MEAN + MEASURE
    return stop, (stop - MEASURE, stop)


def starting_state(corner, band, vctrl, folder):
    """Node voltages merged from the bias and the ring, divider and output groups of the loop bench."""
    bias, currents = loop.bias_point(corner, folder)
    cut = loop.cut_point(corner, band, vctrl, bias, currents, folder, 0, groups=("ring", "dividers", "outputs"))
    skipped = {"vcc", "vdd", "vlane", "0", "refsource"}
    state = {name: value for name, value in bias.items() if name.startswith("xbias.") or name in ("vmid", "vswing")}
    for name, value in cut.items():
        if name in skipped or name.startswith("cut_") or name.endswith("_source") or name == "icp":
            continue
        state[name] = value
    state["vctrl"] = vctrl
    return state


def run_timeout(stop):
    """Seconds allowed to ngspice, half an hour for the operating point and twice the transient's rate at tt."""
    return 1800 + 2 * CPU_SECONDS_PER_NS * stop * 1e9


def simulate(corner, band, vctrl, state, vvp, cycles, folder):
    start = REF_DELAY + DUTY_SETTLE
    stop, window = timing(start, cycles)
    waves = folder / "quadrature.txt"
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.sp",
        "vctrl": f"{vctrl:.5f}",
        "kick": f"{loaded_ring.HOLD:.3g}",
        "ref_delay": f"{REF_DELAY:.4g}",
        "ref_high": f"{1 / loop.F_REF / 2 - 40e-12:.6e}",
        "ref_period": f"{1 / loop.F_REF:.6e}",
        "buffers": buffers(),
        "reset_end": f"{RESET_END:.4g}",
        "reset_rise": f"{RESET_END + EDGE:.4g}",
        "start": f"{start:.6g}",
        "start_rise": f"{start + EDGE:.6g}",
        "vvp": vvp.name,
        "initial": loop.write_initial(state, folder / "initial.sp"),
        "step": "2p",
        "stop": f"{stop:.6e}",
        "max_step": f"{STEP:.3g}",
        "vectors": " ".join(VECTORS),
        "waves": waves.name,
        **loop.bits(band),
    }
    (folder / "kitcells.sp").write_text(ngspice.kit_cells(KIT_CELLS, corner["netlist"].read_text()))
    before = children_cpu()
    ngspice.run(ngspice.render(BENCHES / "quadrature.sp", values), folder, "quadrature",
                timeout=run_timeout(stop), fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    log(f"quadrature run: {(children_cpu() - before) / 60:.1f} CPU-minutes of ngspice")
    return loaded_ring.completed(waves, stop), window


def code(waves, prefix, at, vdd):
    missing = [f"v({prefix}{bit})" for bit in range(TRIM_BITS) if f"v({prefix}{bit})" not in waves]
    if missing:
        raise MeasurementError(f"no {' '.join(missing)} in the waves")
    bits = [float(np.interp(at, waves["time"], waves[f"v({prefix}{bit})"])) for bit in range(TRIM_BITS)]
    if any(0.1 * vdd < level < 0.9 * vdd for level in bits):
        raise MeasurementError(f"{prefix} is between logic levels at {at * 1e9:.2f} ns")
    return sum(1 << bit for bit, level in enumerate(bits) if level > 0.5 * vdd)


def judge(corner, waves, window):
    t = waves["time"]
    vdd = corner["vdd"]
    level = 0.5 * vdd
    applied_at = window[0] - AFTER_MEAN
    if np.interp(applied_at, t, waves["v(applied)"]) < 0.9 * vdd:
        raise MeasurementError(f"the search has not ended by {applied_at * 1e9:.2f} ns")

    figures = {name: code(waves, prefix, window[1], vdd) for name, prefix in CODES.items()}
    pins = code(waves, "qtrim", window[1], vdd)
    if pins != figures["qtrim_mean"]:
        raise MeasurementError(f"qtrim pins show {pins}, the logic's mean is {figures['qtrim_mean']}")

    rising = measure.edge_times(t, waves["v(i_p)"], level, rising=True, start=window[0], stop=window[1])
    figures["freq_ghz"] = (rising.size - 1) / (rising[-1] - rising[0]) / 1e9
    if abs(figures["freq_ghz"] * 1e9 / F_RING - 1) > FREQUENCY_TOLERANCE:
        raise MeasurementError(f"the ring runs at {figures['freq_ghz']:.4f} GHz, not within "
                               f"{FREQUENCY_TOLERANCE:.0%} of {F_RING / 1e9:g} GHz")
    iq = measure_clock.quadrature_error_deg(t, waves["v(i_p)"], waves["v(q_p)"], level, window)
    ibqb = measure_clock.quadrature_error_deg(t, waves["v(i_n)"], waves["v(q_n)"], level, window)
    figures["iq_error_deg"] = iq
    figures["ibqb_error_deg"] = ibqb
    figures["error_deg"] = measure_clock.worse_magnitude([iq, ibqb])
    return figures


# detector alone
DETECTOR_KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_nor2_1"]
DETECTOR_BIAS = {"iref_detect": "ibias", "vmid": "vmid", "vswing": "vswing", "vcc": "vcc", "gnd": "0"}
PERIOD = 1 / F_RING
CLOCK_EDGE = 30e-12
FIRST_EDGE = 0.1e-9
CLK_DELAY = 2e-9
# Q's error in degrees (positive when Q lags), each held for HOLD clk cycles and changed just after a clk edge,
# where a trim step comes
ERRORS_DEG = [8, -0.5, 0.5, -8, 0.5, -0.5, 1, -1, 0]
HOLD = 3
CHANGE_AFTER_EDGE = 0.5e-9
DECISION_DELAY = 1.5e-9
DETECTOR_STEP = 4e-12
SETTLED_DEG = 0.1
LARGE_STEP_DEG = 4


def error_changes():
    """Times at which each entry of ERRORS_DEG takes effect, and the stop time."""
    changes = [0.0] + [CLK_DELAY + (j * HOLD + 1) * T_CLK + CHANGE_AFTER_EDGE for j in range(1, len(ERRORS_DEG))]
    return changes, changes[-1] + HOLD * T_CLK


def clock_pwl(rising, high):
    """PWL text of a source for a chain that inverts, so the output rises at each time in rising."""
    points = [(0.0, high)]
    for time_rising in rising:
        points += [(time_rising - CLOCK_EDGE / 2, high), (time_rising + CLOCK_EDGE / 2, 0.0)]
        points += [(time_rising + PERIOD / 2 - CLOCK_EDGE / 2, 0.0), (time_rising + PERIOD / 2 + CLOCK_EDGE / 2, high)]
    if rising[0] <= CLOCK_EDGE or np.any(np.diff([time for time, _ in points]) <= 0):
        raise ValueError("clock edges overlap")
    return "\n+ ".join(" ".join(f"{t:.6e} {v:.4g}" for t, v in points[k:k + 4]) for k in range(0, len(points), 4))


def quadrature_sources(stop, high):
    """PWL text of the four sources, Q moved by ERRORS_DEG at the change times."""
    changes, _ = error_changes()
    i_rising = FIRST_EDGE + PERIOD * np.arange(int(stop / PERIOD) + 2)
    errors = np.array([ERRORS_DEG[np.searchsorted(changes, time, side="right") - 1] for time in i_rising])
    q_rising = i_rising + PERIOD / 4 + errors / 360 * PERIOD
    return {
        "i_wave": clock_pwl(i_rising, high),
        "ib_wave": clock_pwl(i_rising + PERIOD / 2, high),
        "q_wave": clock_pwl(q_rising, high),
        "qb_wave": clock_pwl(q_rising + PERIOD / 2, high),
    }


def detector_run(corner, folder, swap):
    changes, stop = error_changes()
    netlist = corner["netlist"].read_text()
    (folder / "kitcells.sp").write_text(ngspice.kit_cells(DETECTOR_KIT_CELLS, netlist))
    waves = folder / f"detector_swap{swap}.txt"
    deck = ngspice.render(BENCHES / "quadrature_detector.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.sp",
        "bias": deck_parts.bias_text(netlist, DETECTOR_BIAS),
        "clk_delay": f"{CLK_DELAY:.4g}",
        "swap": f"{swap * corner['vdd']:.4g}",
        "step": f"{DETECTOR_STEP:.3g}",
        "stop": f"{stop:.6e}",
        "waves": waves.name,
        **quadrature_sources(stop, corner["vdd"]),
    })
    ngspice.run(deck, folder, f"detector_swap{swap}", timeout=1800)
    return ngspice.read_wrdata(waves), changes, stop


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points from {start:g} to {stop:g} s")
    return float(np.mean(v[inside]))


def smoothed(t, v, width):
    """v on a 5 ps grid, averaged over width (s), so the ripple at twice the clock frequency drops out."""
    grid = np.arange(t[0], t[-1], 5e-12)
    points = max(int(round(width / 5e-12)), 1)
    return grid, np.convolve(np.interp(grid, t, v), np.ones(points) / points, mode="same")


def judge_detector(corner, waves, changes, stop, swap):
    """Decisions at every clk edge against the settled average, the threshold, and the average's settling,
    ripple and kickback."""
    t = waves["time"]
    vdd = corner["vdd"]
    difference = waves["v(xdetect.fx)"] - waves["v(xdetect.fy)"]
    ends = changes[1:] + [stop]
    edges, decided = measure_clock.decisions_after_edges(t, waves["v(clk)"], waves["v(qd_out)"], vdd,
                                                         (changes[1] - 2 * T_CLK, stop), DECISION_DELAY)

    # the first error starts from the operating point, so its decisions are not judged
    settled = {}
    changing, disagreeing = 0, 0
    for j, error in enumerate(ERRORS_DEG):
        last_edge = ends[j] - CHANGE_AFTER_EDGE
        settled[j] = window_mean(t, difference, last_edge - 2.5e-9, last_edge - 0.5e-9)
        own = decided[(edges > changes[j]) & (edges < ends[j])]
        if own.size == 0:
            raise MeasurementError(f"no decision while the error is {error:g} degrees")
        log(f"detector swap {swap}: error {error:+g} degrees, fx - fy {settled[j] * 1e3:+.3f} mV, "
            f"decisions {' '.join(str(d) for d in own)}")
        if j:
            changing += int(np.any(own != own[0]))
            disagreeing += int(np.count_nonzero(own != int(settled[j] > 0)))
    figures = {"levels_changing": changing, "decisions_against_average": disagreeing}

    # slope and threshold from the errors within a degree of zero
    near = [j for j, error in enumerate(ERRORS_DEG) if abs(error) <= 1]
    slope, intercept = np.polyfit([ERRORS_DEG[j] for j in near], [settled[j] for j in near], 1)
    if abs(slope) < 1e-5:
        raise MeasurementError(f"the average moves {slope * 1e3:.3g} mV a degree")
    figures["slope_mv_per_deg"] = slope * 1e3
    figures["threshold_deg"] = -intercept / slope

    # settling after the large steps, and what is left at the first decision
    grid, average = smoothed(t, difference, 2 * PERIOD)
    settle, residual = [], []
    for j in range(1, len(ERRORS_DEG)):
        if abs(ERRORS_DEG[j] - ERRORS_DEG[j - 1]) < LARGE_STEP_DEG:
            continue
        first_edge = changes[j] - CHANGE_AFTER_EDGE + T_CLK
        inside = (grid >= changes[j]) & (grid <= ends[j] - CHANGE_AFTER_EDGE - 0.2e-9)
        settle.append(measure_clock.settling_time(grid[inside], average[inside], settled[j],
                                                  SETTLED_DEG * abs(slope), changes[j]))
        before = window_mean(t, difference, first_edge - 0.3e-9, first_edge - 0.1e-9)
        residual.append(abs(before - settled[j]) / abs(slope))
    figures["settle_ns"] = max(settle) * 1e9
    figures["residual_deg"] = max(residual)

    # ripple and kickback on the settled average
    j = ERRORS_DEG.index(0)
    last_edge = ends[j] - CHANGE_AFTER_EDGE
    figures["ripple_uv"] = measure_clock.amplitude(t, difference, (last_edge - 2.5e-9, last_edge - 0.5e-9)) * 1e6
    # kickback just after an edge, and what is left of it at the next edge, on settled errors only
    kicks, left = [], []
    for edge in edges:
        j = int(np.searchsorted(changes, edge)) - 1
        if edge - changes[j] < 1.5 * T_CLK or edge + 1.5e-9 > ends[j]:
            continue
        before = window_mean(t, difference, edge - 1.2e-9, edge - 0.2e-9)
        kicks.append(window_mean(t, difference, edge + 0.2e-9, edge + 1.2e-9) - before)
        if edge + T_CLK < ends[j]:
            left.append(window_mean(t, difference, edge + T_CLK - 1.2e-9, edge + T_CLK - 0.2e-9) - before)
    figures["kickback_uv"] = measure_clock.worse_magnitude(kicks) * 1e6
    figures["kickback_left_uv"] = measure_clock.worse_magnitude(left) * 1e6
    return figures


def detector_current(waves, changes, stop):
    """Mean supply currents (uA) of the detector over the last error's hold."""
    t = waves["time"]
    return {f"{supply}_ua": window_mean(t, waves[f"i(vdetect_{supply[1:]})"], changes[-1], stop) * 1e6
            for supply in ("vcc", "vdd")}


# offset of one sample: bisection on the comparator's input with the xor still, then the averaged level at
# settled errors, swap low at 0 and +2 degrees and swap high at +2 degrees
OFFSET_CLK_DELAY = 2e-9
OFFSET_CLK_HIGH = 5e-9
# a decision near the trip point takes a few ns to resolve, so it is read late in the clk cycle
OFFSET_DECISION_DELAY = 4.5e-9
OFFSET_SPAN = 16e-3
OFFSET_STEPS = 10
BISECT_STOP = 7e-9
BISECT_STEP = 50e-12
OFFSET_EDGE = 40e-12
QUADRATURE_START = 8e-9
# (length in s, Q's error in degrees, swap)
OFFSET_PHASES = [(14e-9, 0, 0), (12e-9, 2, 0), (14e-9, 2, 1)]
AVERAGE_WINDOW = 2 * PERIOD


def offset_schedule():
    """End time of each phase of OFFSET_PHASES."""
    return list(QUADRATURE_START + np.cumsum([length for length, _, _ in OFFSET_PHASES]))


def direct_pwl(rising, high):
    """PWL text of a source whose output rises at each time in rising and falls half a period later."""
    points = [(0.0, 0.0)]
    for time_rising in rising:
        points += [(time_rising - OFFSET_EDGE / 2, 0.0), (time_rising + OFFSET_EDGE / 2, high)]
        points += [(time_rising + PERIOD / 2 - OFFSET_EDGE / 2, high), (time_rising + PERIOD / 2 + OFFSET_EDGE / 2, 0.0)]
    if rising[0] <= OFFSET_EDGE or np.any(np.diff([time for time, _ in points]) <= 0):
        raise ValueError("clock edges overlap")
    return "\n+ ".join(" ".join(f"{t:.6e} {v:.4g}" for t, v in points[k:k + 4]) for k in range(0, len(points), 4))


def offset_sources(high):
    """PWL text of the four sources, still until QUADRATURE_START, then Q moved by each phase's error, of the
    swap source, and of one clk cycle for the bisection."""
    ends = offset_schedule()
    i_rising = QUADRATURE_START + PERIOD * np.arange(int((ends[-1] - QUADRATURE_START) / PERIOD) + 2)
    errors = np.array([OFFSET_PHASES[min(np.searchsorted(ends, time, side="right"), len(ends) - 1)][1]
                       for time in i_rising])
    q_rising = i_rising + PERIOD / 4 + errors / 360 * PERIOD
    swap_points = [(0.0, OFFSET_PHASES[0][2] * high)]
    for start, (_, _, swap), (_, _, before) in zip(ends[:-1], OFFSET_PHASES[1:], OFFSET_PHASES[:-1]):
        if swap != before:
            swap_points += [(start, before * high), (start + CLOCK_EDGE, swap * high)]
    clock_points = [(0.0, 0.0), (OFFSET_CLK_DELAY, 0.0), (OFFSET_CLK_DELAY + 50e-12, high),
                    (OFFSET_CLK_DELAY + OFFSET_CLK_HIGH, high), (OFFSET_CLK_DELAY + OFFSET_CLK_HIGH + 50e-12, 0.0)]
    if clock_points[-1][0] + 0.5e-9 > QUADRATURE_START or OFFSET_CLK_DELAY + OFFSET_DECISION_DELAY > BISECT_STOP:
        raise ValueError("the bisection's clk cycle runs into the quadrature part")
    return {
        "i_wave": direct_pwl(i_rising, high),
        "ib_wave": direct_pwl(i_rising + PERIOD / 2, high),
        "q_wave": direct_pwl(q_rising, high),
        "qb_wave": direct_pwl(q_rising + PERIOD / 2, high),
        "swap_wave": " ".join(f"{time:.6e} {level:.4g}" for time, level in swap_points),
        "clk_wave": " ".join(f"{time:.6e} {level:.4g}" for time, level in clock_points),
    }


def offset_run(corner, folder):
    ends = offset_schedule()
    netlist = corner["netlist"].read_text()
    (folder / "kitcells.sp").write_text(ngspice.kit_cells(DETECTOR_KIT_CELLS, netlist))
    waves = folder / "offset.txt"
    deck = ngspice.render(BENCHES / "quadrature_detector_offset.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.sp",
        "bias": deck_parts.bias_text(netlist, DETECTOR_BIAS),
        "span": f"{OFFSET_SPAN:.4g}",
        "steps": OFFSET_STEPS,
        "step": f"{DETECTOR_STEP:.3g}",
        "bisect_step": f"{BISECT_STEP:.3g}",
        "bisect_stop": f"{BISECT_STOP:.4g}",
        "decide_at": f"{OFFSET_CLK_DELAY + OFFSET_DECISION_DELAY:.4g}",
        "sample_at": f"{OFFSET_CLK_DELAY - 0.1e-9:.4g}",
        "half": f"{corner['vdd'] / 2:.4g}",
        "stop": f"{ends[-1]:.6e}",
        "waves": waves.name,
        **offset_sources(corner["vdd"]),
    })
    log_text = ngspice.run(deck, folder, "offset", timeout=1800)
    return log_text, ngspice.read_wrdata(waves), ends


def judge_offset(corner, log_text, waves, ends):
    """Trip point, averaged levels and the threshold in degrees in each swap state."""
    records = measure_detector.bisection_records(log_text)
    if len(records) != OFFSET_STEPS:
        raise MeasurementError(f"{len(records)} bisection steps in the log, not {OFFSET_STEPS}")
    trip = measure_detector.trip_point(records, corner["vdd"])

    t = waves["time"]
    difference = waves["v(fxd)"] - waves["v(fy)"]
    levels, drifts = [], []
    for end in ends:
        levels.append(window_mean(t, difference, end - AVERAGE_WINDOW, end))
        drifts.append(levels[-1] - window_mean(t, difference, end - 2 * AVERAGE_WINDOW, end - AVERAGE_WINDOW))
    (_, error0, _), (_, error1, _), (_, error2, _) = OFFSET_PHASES
    slope = measure_detector.slope_per_deg(levels[0], error0, levels[1], error1)
    # swap high inverts the xor; its slope is taken as the opposite of swap low's
    figures = {
        "trip_mv": trip * 1e3,
        "level_mv": levels[0] * 1e3,
        "slope_mv_per_deg": slope * 1e3,
        "offset_swap0_deg": measure_detector.threshold_deg(trip, levels[0], error0, slope),
        "offset_swap1_deg": measure_detector.threshold_deg(trip, levels[2], error2, -slope),
        "drift_deg": measure_clock.worse_magnitude(drifts) / abs(slope),
    }
    figures["offset_mean_deg"] = (figures["offset_swap0_deg"] + figures["offset_swap1_deg"]) / 2
    return figures


def offset_main():
    corner = ngspice.corner()
    folder = corner["dir"] / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    log_text, waves, ends = offset_run(corner, folder)
    figures = judge_offset(corner, log_text, waves, ends)
    figures["offset_cpu_min"] = children_cpu() / 60
    print_figures(figures)


def offset_summary(run_folder, samples):
    """Mean, sigma and worst of each sample's offsets in a finished seed run, as an RST table."""
    rows = []
    for name in ("offset_swap0_deg", "offset_swap1_deg", "offset_mean_deg", "slope_mv_per_deg", "trip_mv",
                 "drift_deg", "offset_cpu_min"):
        values = measure_detector.sample_values(run_folder, name, samples)
        rows.append((name, measure_detector.statistics(values)))
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - figure\n     - mean\n     - sigma\n     - worst")
    for name, found in rows:
        print(f"   * - {name}\n     - {found['mean']:.4g}\n     - {found['sigma']:.4g}\n     - {found['worst']:.4g}")
    print(f"\nsum of offset_cpu_min over {samples} samples: "
          f"{sum(measure_detector.sample_values(run_folder, 'offset_cpu_min', samples)):.1f}")


def detector_main():
    corner = ngspice.corner()
    folder = corner["dir"] / "detector"
    folder.mkdir(parents=True, exist_ok=True)
    # one ngspice process at a time
    runs = [detector_run(corner, folder, swap) for swap in (0, 1)]
    for swap, (waves, changes, stop) in enumerate(runs):
        figures = judge_detector(corner, waves, changes, stop, swap)
        figures.update(detector_current(waves, changes, stop))
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
            print(f"swap{swap}_{name} = {value:.6g}", flush=True)
    print(f"detector_cpu_min = {children_cpu() / 60:.6g}", flush=True)


def main():
    began = time.monotonic()
    corner = ngspice.corner()
    folder = corner["dir"] / "quadrature"
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl = lock_point(corner, folder)
    log(f"quadrature at {corner['name']}: band {band}, vctrl {vctrl:.4f} V")
    cycles = decision_cycles(folder)
    log(f"quadrature: {cycles} clk cycles to each trim decision, search of {search_cycles(cycles)} cycles")
    vvp = compile_logic(folder, cycles)
    state = starting_state(corner, band, vctrl, folder / "start")
    waves, window = simulate(corner, band, vctrl, state, vvp, cycles, folder)
    figures = judge(corner, waves, window)
    figures["quadrature_cpu_min"] = children_cpu() / 60
    print_figures(figures)
    log(f"quadrature bench: {(time.monotonic() - began) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["detector"]:
            detector_main()
        elif sys.argv[1:] == ["offset"]:
            offset_main()
        elif sys.argv[1:2] == ["offset_summary"] and len(sys.argv) == 4:
            offset_summary(sys.argv[2], int(sys.argv[3]))
        else:
            main()
    except (ngspice.SimulationError, MeasurementError, ValueError) as error:
        log(f"quadrature: {error}")
        sys.exit(1)
