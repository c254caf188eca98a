import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import quadrature  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

HIGH = 1.2

# a detector that decides code >= threshold in each swap state, inverted in the swapped one as the real one is
SEARCH = """`timescale 1ns / 1ps
module search;
  logic clk = 0, rst_n = 0, start_level = 0;
  wire [26:0] outputs;
  wire [5:0] qtrim = outputs[26:21];
  wire swap = outputs[20];
  wire applied = outputs[18];
  wire qd_out = (qtrim >= (swap ? 6'd30 : 6'd41)) ^ swap;
  integer cycles = 0;

  quadrature_trim #(.DECISION_CYCLES(%d)) dut (.inputs({clk, rst_n, start_level, qd_out}), .outputs(outputs));

  always #6.4 clk = !clk;
  always @(posedge clk) if (start_level && !applied) cycles <= cycles + 1;

  initial begin
    #30 rst_n = 1;
    #121.3 start_level = 1;
    wait (applied);
    #1 $display("search %%0d %%0d %%0d %%0d %%0d", cycles, outputs[17:12], outputs[11:6], outputs[5:0], qtrim);
    $finish;
  end
  initial #100000 $finish;
endmodule
"""


def code_waves(prefix, code, top=None):
    t = np.array([0.0, 1e-9])
    waves = {"time": t}
    for bit in range(quadrature.TRIM_BITS):
        level = HIGH if code >> bit & 1 else 0.0
        waves[f"v({prefix}{bit})"] = np.full(2, level)
    if top is not None:
        waves[f"v({prefix}{quadrature.TRIM_BITS - 1})"] = np.full(2, top)
    return waves


def test_code_reads_six_bits_lowest_first():
    # 37 read in the wrong bit order is 41, and without its top bit 5
    assert quadrature.code(code_waves("qtrim", 37), "qtrim", 0.5e-9, HIGH) == 37
    assert quadrature.code(code_waves("mean", 63), "mean", 0.5e-9, HIGH) == 63


def test_code_between_levels_fails():
    with pytest.raises(MeasurementError, match="between logic levels"):
        quadrature.code(code_waves("qtrim", 37, top=0.6), "qtrim", 0.5e-9, HIGH)


def test_code_without_its_top_bit_fails():
    waves = code_waves("qtrim", 37)
    del waves["v(qtrim5)"]
    with pytest.raises(MeasurementError, match="qtrim5"):
        quadrature.code(waves, "qtrim", 0.5e-9, HIGH)


def test_trial_length_is_read_once():
    assert quadrature.parse_decision_cycles("VCD info\ndecision_cycles 16\n") == 16
    for text in ["", "decision_cycles\n", "decision_cycles 0\n", "decision_cycles 16\ndecision_cycles 3\n"]:
        with pytest.raises(MeasurementError):
            quadrature.parse_decision_cycles(text)


def test_trial_length_comes_from_pll_ctrl(tmp_path):
    # 160 ns of duty settling is 13 cycles of 12.8 ns, and the detector takes 3 more
    assert quadrature.decision_cycles(tmp_path) == 16


def test_deck_reads_the_wrapper_in_its_order():
    deck = (quadrature.BENCHES / "quadrature.sp").read_text().replace("\n+", " ")
    outputs = re.search(r"^Atrim \[[^]]*\]\s*\[([^]]*)\]", deck, re.MULTILINE).group(1).split()
    bits = range(quadrature.TRIM_BITS - 1, -1, -1)
    expected = ([f"d_q{bit}" for bit in bits] + ["d_swap", "d_busy", "d_applied"]
                + [f"d_{prefix}{bit}" for prefix in ("lo", "hi", "mean") for bit in bits])
    assert outputs == expected
    width = re.search(r"output logic \[(\d+):0\] outputs", quadrature.WRAPPER).group(1)
    assert int(width) + 1 == len(expected)


@pytest.mark.parametrize("cycles", [3, 16])
def test_search_ends_within_the_bench_timing(tmp_path, cycles):
    vvp = quadrature.compile_logic(tmp_path, cycles)
    bench = tmp_path / "search.sv"
    bench.write_text(SEARCH % cycles)
    image = tmp_path / "search.vvp"
    sources = [str(quadrature.RTL / name) for name in quadrature.RTL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "search", "-o", str(image), str(bench),
                    str(tmp_path / "quadrature_trim.sv"), *sources], check=True, capture_output=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    found = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("search")]
    assert vvp.exists()
    assert len(found) == 1
    taken, low, high, mean, pins = (int(value) for value in found[0])
    assert [low, high, mean, pins] == [40, 29, 35, 35]
    # clk edges from the start level to the one that applies the mean
    assert taken == quadrature.search_cycles(cycles)
