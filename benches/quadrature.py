#!/usr/bin/env python3
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from solidquad import measure, measure_clock, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import print_figures  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402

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
# The search takes 60 clk cycles from the edge that samples start, and the mean is applied one cycle later.
SEARCH_CYCLES = 61
AFTER_MEAN = 1.5e-9
MEASURE = 4e-9
STEP = 8e-12

BUFFER = "X{name} {inp} {inn} {outp} {outn} {trim} clk {dc} 0 0 {ibias} vcc vdd 0 out_buffer"
I_TRIM = "vdd 0 0 0 0"
Q_TRIM = "qtrim4 qtrim3 qtrim2 qtrim1 qtrim0"

WRAPPER = """`timescale 1ns / 1ps

module quadrature_trim (
  input  logic [3:0]  inputs,
  output logic [22:0] outputs
);

  logic clk, rst_n, start_level, qd_out, qd_sync, started, start;
  logic busy, done, swap, ended, applied;
  logic [4:0] code, trim_low, trim_high, trim_mean;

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

  pll_ctrl_trim trim (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .qd_sync(qd_sync),
    .load(1'b0), .load_code(5'd0), .force_code(1'b0), .forced_code(5'd0),
    .busy(busy), .done(done), .code(code), .swap(swap),
    .trim_low(trim_low), .trim_high(trim_high), .trim_mean(trim_mean)
  );

  // the sequencer applies the mean one cycle after the search, with qd_swap low
  assign outputs = {applied ? trim_mean : code, busy & swap, busy, applied, trim_low, trim_high, trim_mean};

endmodule
"""

CODES = {"qtrim_swap0": "lo", "qtrim_swap1": "hi", "qtrim_mean": "mean"}
VECTORS = (["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(clk)", "v(qd_out)", "v(qd_swap)", "v(busy)", "v(applied)"]
           + [f"v(qtrim{bit})" for bit in range(5)]
           + [f"v({prefix}{bit})" for prefix in CODES.values() for bit in range(5)])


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


def compile_logic(folder):
    """The trim search of pll_ctrl behind one input and one output vector, compiled for d_cosim."""
    wrapper = folder / "quadrature_trim.sv"
    wrapper.write_text(WRAPPER)
    target = folder / "quadrature_trim.vvp"
    command = ["iverilog", "-g2012", "-s", "quadrature_trim", "-o", str(target), str(wrapper)]
    command += [str(RTL / name) for name in RTL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {result.stdout}{result.stderr}")
    return target


def lock_point(corner, folder):
    if corner["name"] in LOCK_POINTS:
        return LOCK_POINTS[corner["name"]]
    band, vctrl = ring.lock_point(corner, folder / "lock_point")
    return band, min(vctrl + loop.PROBE_SHIFT, 1.8)


def timing(start):
    """Stop time and measuring window for a start level raised at start."""
    latest_mean = start + (SEARCH_CYCLES + 1) * T_CLK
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


def simulate(corner, band, vctrl, state, vvp, folder):
    start = REF_DELAY + DUTY_SETTLE
    stop, window = timing(start)
    waves = folder / "quadrature.txt"
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.sp",
        "vctrl": f"{vctrl:.5f}",
        "kick": f"{ring.HOLD:.3g}",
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
    ngspice.run(ngspice.render(BENCHES / "quadrature.sp", values), folder, "quadrature", timeout=3 * 3600,
                fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    log(f"quadrature run: {(children_cpu() - before) / 60:.1f} CPU-minutes of ngspice")
    return loop.completed_waves(waves, stop), window


def code(waves, prefix, at, vdd):
    bits = [float(np.interp(at, waves["time"], waves[f"v({prefix}{bit})"])) for bit in range(5)]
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
    pins = sum(1 << bit for bit in range(5) if np.interp(window[1], t, waves[f"v(qtrim{bit})"]) > level)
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


def main():
    began = time.monotonic()
    corner = ngspice.corner()
    folder = corner["dir"] / "quadrature"
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl = lock_point(corner, folder)
    log(f"quadrature at {corner['name']}: band {band}, vctrl {vctrl:.4f} V")
    vvp = compile_logic(folder)
    state = starting_state(corner, band, vctrl, folder / "start")
    waves, window = simulate(corner, band, vctrl, state, vvp, folder)
    figures = judge(corner, waves, window)
    figures["quadrature_cpu_min"] = children_cpu() / 60
    print_figures(figures)
    log(f"quadrature bench: {(time.monotonic() - began) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, ValueError) as error:
        log(f"quadrature: {error}")
        sys.exit(1)
