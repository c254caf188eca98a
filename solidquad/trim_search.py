"""pll_ctrl's own trim search in Icarus, fed from a table of detector decisions by code."""

import pathlib
import re
import subprocess

from solidquad.measure import MeasurementError
from solidquad.ngspice import ROOT, SimulationError

RTL = ROOT / "rtl"
RTL_SOURCES = ["pll_ctrl_sync.sv", "pll_ctrl_count.sv", "pll_ctrl.sv"]
CODES = 64

TRIAL_LENGTH = """module trial_length;
  pll_ctrl dut ();
  initial $display("decision_cycles %0d", dut.trim.DECISION_CYCLES);
endmodule
"""

# The decision of the code on the trim pins reaches the synchroniser at once. When it settles within a trial
# is the logic bench's and the detector testbench's concern.
SEARCH = """`timescale 1ns / 1ps

module quadrature_search;

  localparam logic [{top}:0] SWAP0 = {codes}'b{swap0};
  localparam logic [{top}:0] SWAP1 = {codes}'b{swap1};

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic qd_out, qd_sync, busy, done, swap;
  logic [5:0] code, trim_low, trim_high, trim_mean;
  integer cycles = 0;

  assign qd_out = swap ? SWAP1[code] : SWAP0[code];

  pll_ctrl_sync qd_in (.clk(clk), .rst_n(rst_n), .in(qd_out), .out(qd_sync));

  pll_ctrl_trim #(.DECISION_CYCLES({cycles})) trim (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .qd_sync(qd_sync),
    .load(1'b0), .load_code(6'd0), .force_code(1'b0), .forced_code(6'd0),
    .busy(busy), .done(done), .code(code), .swap(swap),
    .trim_low(trim_low), .trim_high(trim_high), .trim_mean(trim_mean)
  );

  always #6.4 clk = !clk;
  always @(posedge clk) if (busy) cycles <= cycles + 1;

  initial begin
    #30 rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    // done is sampled between edges, where it cannot glitch
    @(negedge clk);
    while (!done) @(negedge clk);
    @(negedge clk);
    $display("search %0d %0d %0d %0d", trim_low, trim_high, trim_mean, cycles);
    $finish;
  end

  initial begin
    #1000000 $display("search timed out");
    $finish;
  end

endmodule
"""


def icarus(command):
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} failed: {result.stdout}{result.stderr}")
    return result.stdout


def sources():
    return [str(RTL / name) for name in RTL_SOURCES]


def parse_decision_cycles(text):
    found = re.findall(r"^decision_cycles (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or int(found[0]) < 1:
        raise MeasurementError(f"no trial length in the output of Icarus: {text!r}")
    return int(found[0])


def decision_cycles(folder):
    """DECISION_CYCLES of the pll_ctrl_trim inside pll_ctrl with its default parameters."""
    folder = pathlib.Path(folder)
    source = folder / "trial_length.sv"
    source.write_text(TRIAL_LENGTH)
    image = folder / "trial_length.vvp"
    icarus(["iverilog", "-g2012", "-s", "trial_length", "-o", str(image), str(source)] + sources())
    return parse_decision_cycles(icarus(["vvp", "-n", str(image)]))


def table_bits(decisions):
    """Verilog binary digits of a decision table, code 63 first."""
    if len(decisions) != CODES or any(value not in (0, 1) for value in decisions):
        raise MeasurementError(f"a decision table holds {CODES} values of 0 or 1, not {decisions!r}")
    return "".join(str(value) for value in reversed(decisions))


def parse_search(text):
    """(trim_low, trim_high, trim_mean, busy cycles) from the search's one result line."""
    found = re.findall(r"^search (\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"no single search result in the output of Icarus: {text!r}")
    low, high, mean, cycles = (int(value) for value in found[0])
    if max(low, high, mean) >= CODES:
        raise MeasurementError(f"codes {low}, {high} and {mean} out of range")
    return low, high, mean, cycles


def run(swap0, swap1, cycles, folder):
    """The search on decision tables for swap low and high (raw qd_out, by code)."""
    folder = pathlib.Path(folder)
    source = folder / "quadrature_search.sv"
    source.write_text(SEARCH.format(top=CODES - 1, codes=CODES, swap0=table_bits(swap0), swap1=table_bits(swap1),
                                    cycles=cycles))
    image = folder / "quadrature_search.vvp"
    icarus(["iverilog", "-g2012", "-s", "quadrature_search", "-o", str(image), str(source)] + sources())
    return parse_search(icarus(["vvp", "-n", str(image)]))


def at_limit(low, high):
    """1 when either search ended at a code limit."""
    return int(any(code in (0, CODES - 1) for code in (low, high)))
