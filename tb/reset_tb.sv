`timescale 1ns / 1ps

module reset_tb;

  // clk, fb and mode held low, held high or toggling, one instance each; the
  // other inputs come from +held=N, one bit each, vectors all zeros or all ones
  localparam int CASES   = 3 * 3 * 3;
  localparam int OUTPUTS = 30;

  logic       rst_n;
  int         held_inputs = 0;
  logic       qd_value, dc_i_value, dc_q_value, we_value;
  logic [2:0] addr_value;
  logic [7:0] data_value;

  initial begin
    void'($value$plusargs("held=%d", held_inputs));
    {data_value, addr_value, we_value, dc_q_value, dc_i_value, qd_value} =
      {{8{held_inputs[5]}}, {3{held_inputs[4]}}, held_inputs[3:0]};
  end

  logic clock = 1'b0;
  logic divided = 1'b0;
  int   unknown_during = 0;
  int   unknown_after = 0;

  always #6.4 clock = ~clock;
  always #3.2 divided = ~divided;

  function automatic int unknown_bits(input logic [OUTPUTS-1:0] value);
    int count = 0;
    for (int k = 0; k < OUTPUTS; k++)
      if (value[k] === 1'bx || value[k] === 1'bz)
        count++;
    return count;
  endfunction

  function automatic logic pick(input int choice, input logic toggling);
    return choice == 0 ? 1'b0 : choice == 1 ? 1'b1 : toggling;
  endfunction

  genvar i;
  generate
    for (i = 0; i < CASES; i++) begin : held
      localparam int CLK_CHOICE  = i % 3;
      localparam int FB_CHOICE   = (i / 3) % 3;
      localparam int MODE_CHOICE = (i / 9) % 3;

      wire        clk_in  = pick(CLK_CHOICE, clock);
      wire        fb_in   = pick(FB_CHOICE, divided);
      wire        mode_in = pick(MODE_CHOICE, divided);

      logic [5:0] band;
      logic [5:0] qtrim;
      logic       ring_en, mode_en, cp_en, preset, qd_swap;
      logic [1:0] dc_shift;
      logic       ready, locked, fault;
      logic [7:0] reg_rdata;

      pll_ctrl dut (
        .clk(clk_in), .rst_n(rst_n), .fb(fb_in), .mode(mode_in),
        .qd_out(qd_value), .dc_i(dc_i_value), .dc_q(dc_q_value),
        .band(band), .qtrim(qtrim), .ring_en(ring_en), .mode_en(mode_en), .cp_en(cp_en),
        .preset(preset), .qd_swap(qd_swap), .dc_shift(dc_shift),
        .ready(ready), .locked(locked), .fault(fault),
        .reg_addr(addr_value), .reg_wdata(data_value), .reg_we(we_value), .reg_rdata(reg_rdata)
      );

      wire [OUTPUTS-1:0] outputs = {band, qtrim, ring_en, mode_en, cp_en, preset, qd_swap,
                                    dc_shift, ready, locked, fault, reg_rdata};

      initial begin
        #45 unknown_during += unknown_bits(outputs);
        #295 unknown_after += unknown_bits(outputs);
      end
    end
  endgenerate

  // unknown at power-up, then reset, then released
  initial begin
    rst_n = 1'bx;
    #5 rst_n = 1'b0;
    #45 rst_n = 1'b1;
    #300;
    $display("cases = %0d", CASES);
    $display("unknown_during_reset = %0d", unknown_during);
    $display("unknown_after_release = %0d", unknown_after);
    $display("unknown_outputs = %0d", unknown_during + unknown_after);
    $finish;
  end

endmodule
