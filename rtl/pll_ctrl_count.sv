`timescale 1ns / 1ps

module pll_ctrl_count #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             count_clk,
  input  logic             clear,
  input  logic             run,
  output logic             clear_ack,
  output logic             run_ack,
  output logic [WIDTH-1:0] value
);

  logic clear_local, run_local;

  // into the counted domain
  pll_ctrl_sync clear_in (.clk(count_clk), .rst_n(rst_n), .in(clear), .out(clear_local));
  pll_ctrl_sync run_in   (.clk(count_clk), .rst_n(rst_n), .in(run),   .out(run_local));

  // value crosses to clk unsynchronised. it is read only after run_ack has
  // fallen, when it no longer moves.
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n)
      value <= '0;
    else if (clear_local)
      value <= '0;
    else if (run_local && value != {WIDTH{1'b1}})
      value <= value + 1'b1;
  end

  // back to clk
  pll_ctrl_sync clear_out (.clk(clk), .rst_n(rst_n), .in(clear_local), .out(clear_ack));
  pll_ctrl_sync run_out   (.clk(clk), .rst_n(rst_n), .in(run_local),   .out(run_ack));

endmodule
