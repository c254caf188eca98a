`timescale 1ns / 1ps

module pll_ctrl_trim #(
  // cycles from a code change to the deciding edge: the Q corrector's settling, then one cycle for
  // the detector and two synchroniser stages
  parameter int DECISION_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       qd_sync,
  input  logic       load,
  input  logic [5:0] load_code,
  input  logic       force_code,
  input  logic [5:0] forced_code,
  output logic       busy,
  output logic       done,
  output logic [5:0] code,
  output logic       swap,
  output logic [5:0] trim_low,
  output logic [5:0] trim_high,
  output logic [5:0] trim_mean
);

  localparam int TIMER_BITS = $clog2(DECISION_CYCLES + 1);

  if (DECISION_CYCLES < 1 || DECISION_CYCLES >= 2 ** TIMER_BITS) begin : trial_check
    $error("pll_ctrl_trim: DECISION_CYCLES does not fit the trial timer");
  end

  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            bit_index;
  logic                  decision;
  logic [6:0]            trim_sum;

  // the logic undoes the detector's inversion in the swapped state
  assign decision = qd_sync ^ swap;

  // high in the cycle whose edge takes the last decision
  assign done = busy && timer == '0 && bit_index == 3'd0 && swap;

  assign trim_sum  = {1'b0, trim_low} + {1'b0, trim_high};
  assign trim_mean = 6'((trim_sum + 7'd1) >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      code      <= 6'd32;
      swap      <= 1'b0;
      timer     <= '0;
      bit_index <= 3'd0;
      trim_low  <= 6'd32;
      trim_high <= 6'd32;
    end else begin
      if (abort) begin
        busy <= 1'b0;
        swap <= 1'b0;
      end else if (start) begin
        busy      <= 1'b1;
        swap      <= 1'b0;
        code      <= 6'b100000;
        bit_index <= 3'd5;
        timer     <= TIMER_BITS'(DECISION_CYCLES);
      end else if (busy) begin
        if (timer != '0) begin
          timer <= timer - 1'b1;
        end else begin
          timer <= TIMER_BITS'(DECISION_CYCLES);
          if (bit_index != 3'd0) begin
            if (decision)
              code[bit_index] <= 1'b0;
            code[bit_index - 1'b1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
          end else begin
            if (!swap)
              trim_low <= decision ? {code[5:1], 1'b0} : code;
            else
              trim_high <= decision ? {code[5:1], 1'b0} : code;
            if (!swap) begin
              swap      <= 1'b1;
              code      <= 6'b100000;
              bit_index <= 3'd5;
            end else begin
              swap <= 1'b0;
              busy <= 1'b0;
            end
          end
        end
      end

      // under trim override both swap states take the forced code
      if (load) begin
        trim_low  <= load_code;
        trim_high <= load_code;
      end

      // a register write under trim override wins over a trial
      if (force_code)
        code <= forced_code;
    end
  end

endmodule

module pll_ctrl #(
  parameter int CLK_PERIOD_PS   = 12800,
  // ring_settle_us of the bias bench at its worst corner, 107.4 us at ss_hot, rounded up
  parameter int BIAS_SETTLE_NS  = 110000,
  // worst band-step time constant, waited five times after a band change: 10.7 us at ss_hot
  // with the 1 Mohm, 8 pF replica filter, rounded up
  parameter int BAND_TAU_NS     = 12000,
  // settle_ns of the duty bench at its worst corner, 104.5 ns at ss_hot, with half again as margin
  parameter int DUTY_SETTLE_NS  = 160,
  // ring held off on a retry, long enough for the kick to hold it still
  parameter int STOP_CYCLES     = 4,
  parameter int SEARCH_WINDOW   = 512,
  parameter int LOCK_WINDOW     = 1024,
  parameter int LOCK_WINDOWS    = 4,
  parameter int ACK_TIMEOUT     = 16,
  // the target counts as out of reach at a band end beyond 1.2%, about half
  // the smallest fine range
  parameter int END_MARGIN      = 12,
  // monitor reads: comparator clock, input synchroniser and spares
  parameter int DECISION_CYCLES = 5,
  // cycles a quadrature trim trial waits for the detector once the corrector has settled
  parameter int TRIM_CYCLES     = 3,
  parameter int MAX_RETRIES     = 3,
  parameter int DEFAULT_WINDOW  = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       mode,
  input  logic       qd_out,
  input  logic       dc_i,
  input  logic       dc_q,
  output logic [5:0] band,
  output logic [5:0] qtrim,
  output logic       ring_en,
  output logic       mode_en,
  output logic       cp_en,
  output logic       preset,
  output logic       qd_swap,
  output logic [1:0] dc_shift,
  output logic       ready,
  output logic       locked,
  output logic       fault,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  // waits in clk cycles, rounded up
  function automatic int cycles_of(input longint ns);
    return int'((ns * 1000 + CLK_PERIOD_PS - 1) / CLK_PERIOD_PS);
  endfunction

  function automatic int larger(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  localparam int BIAS_CYCLES    = cycles_of(longint'(BIAS_SETTLE_NS));
  localparam int SETTLE_CYCLES  = cycles_of(5 * longint'(BAND_TAU_NS));
  localparam int DUTY_CYCLES    = cycles_of(longint'(DUTY_SETTLE_NS));
  localparam int MONITOR_CYCLES = DUTY_CYCLES + DECISION_CYCLES;
  localparam int LONGEST_WAIT   = larger(larger(SETTLE_CYCLES, MONITOR_CYCLES), STOP_CYCLES);
  localparam int LONGEST_WINDOW = larger(larger(LOCK_WINDOW, SEARCH_WINDOW), larger(255, ACK_TIMEOUT));

  localparam int COUNT_BITS  = 14;
  localparam int TIMER_BITS  = $clog2(LONGEST_WAIT + 1);
  localparam int BIAS_BITS   = $clog2(BIAS_CYCLES + 1);
  localparam int WINDOW_BITS = $clog2(LONGEST_WINDOW + 1);

  localparam logic [COUNT_BITS-1:0] SEARCH_TARGET = COUNT_BITS'(2 * SEARCH_WINDOW);
  localparam logic [COUNT_BITS-1:0] LOCK_TARGET   = COUNT_BITS'(2 * LOCK_WINDOW);
  localparam logic [COUNT_BITS-1:0] SEARCH_HIGH   = COUNT_BITS'(2 * SEARCH_WINDOW + END_MARGIN);
  localparam logic [COUNT_BITS-1:0] SEARCH_LOW    = COUNT_BITS'(2 * SEARCH_WINDOW - END_MARGIN);

  // elaboration checks
  // the register fields and the count have fixed widths, and every timer is checked against its
  // longest load, because a cast that drops the top bits silently shortens a wait.
  if (DEFAULT_WINDOW < 1 || DEFAULT_WINDOW > 255) begin : window_check
    $error("pll_ctrl: DEFAULT_WINDOW does not fit the 8-bit window register");
  end
  if (MAX_RETRIES < 1 || MAX_RETRIES > 3) begin : retry_check
    $error("pll_ctrl: MAX_RETRIES does not fit the 2-bit retry count");
  end
  if (LOCK_WINDOWS < 1 || LOCK_WINDOWS > 7) begin : lock_check
    $error("pll_ctrl: LOCK_WINDOWS does not fit the 3-bit window count");
  end
  if (2 * LOCK_WINDOW + 2 >= 2 ** COUNT_BITS || 2 * SEARCH_WINDOW + END_MARGIN >= 2 ** COUNT_BITS ||
      END_MARGIN >= 2 * SEARCH_WINDOW) begin : count_check
    $error("pll_ctrl: a window's count does not fit the 14-bit counters");
  end
  if (STOP_CYCLES < 1 || SETTLE_CYCLES < 1 || LONGEST_WAIT >= 2 ** TIMER_BITS) begin : wait_check
    $error("pll_ctrl: a wait does not fit the wait timer");
  end
  if (BIAS_CYCLES < 1 || BIAS_CYCLES >= 2 ** BIAS_BITS) begin : bias_check
    $error("pll_ctrl: the bias wait does not fit its timer");
  end
  if (LONGEST_WINDOW >= 2 ** WINDOW_BITS || SEARCH_WINDOW < 1) begin : window_timer_check
    $error("pll_ctrl: a window does not fit the count timer");
  end

  // failing step codes
  localparam logic [2:0] STEP_NONE     = 3'd0;
  localparam logic [2:0] STEP_MODE     = 3'd1;
  localparam logic [2:0] STEP_SEARCH   = 3'd2;
  localparam logic [2:0] STEP_CAL      = 3'd3;
  localparam logic [2:0] STEP_LOCK     = 3'd4;
  localparam logic [2:0] STEP_MONITOR  = 3'd5;

  // sequencer states
  localparam logic [4:0] ST_IDLE         = 5'd0;
  localparam logic [4:0] ST_OFF          = 5'd1;
  localparam logic [4:0] ST_MODE         = 5'd2;
  localparam logic [4:0] ST_SEARCH_START = 5'd3;
  localparam logic [4:0] ST_SEARCH_WAIT  = 5'd4;
  localparam logic [4:0] ST_SEARCH_COUNT = 5'd5;
  localparam logic [4:0] ST_SEARCH_END   = 5'd6;
  localparam logic [4:0] ST_LOCK_START   = 5'd7;
  localparam logic [4:0] ST_LOCK_COUNT   = 5'd8;
  localparam logic [4:0] ST_TRIM_START   = 5'd9;
  localparam logic [4:0] ST_TRIM_WAIT    = 5'd10;
  localparam logic [4:0] ST_MON_START    = 5'd11;
  localparam logic [4:0] ST_MON_COUNT    = 5'd12;
  localparam logic [4:0] ST_MON_QUAD     = 5'd13;
  localparam logic [4:0] ST_MON_DUTY     = 5'd14;
  localparam logic [4:0] ST_MON_END      = 5'd15;
  localparam logic [4:0] ST_RUN          = 5'd16;
  localparam logic [4:0] ST_RELOCK       = 5'd17;
  localparam logic [4:0] ST_FAIL         = 5'd18;
  localparam logic [4:0] ST_HALT         = 5'd19;
  localparam logic [4:0] ST_TEST_COUNT   = 5'd20;
  localparam logic [4:0] ST_TESTED       = 5'd21;

  // count engine states
  localparam logic [2:0] CE_IDLE  = 3'd0;
  localparam logic [2:0] CE_PREP  = 3'd1;
  localparam logic [2:0] CE_CLEAR = 3'd2;
  localparam logic [2:0] CE_RUN   = 3'd3;
  localparam logic [2:0] CE_STOP  = 3'd4;

  // comparator inputs
  logic qd_sync, dc_i_sync, dc_q_sync;

  pll_ctrl_sync qd_in   (.clk(clk), .rst_n(rst_n), .in(qd_out), .out(qd_sync));
  pll_ctrl_sync dc_i_in (.clk(clk), .rst_n(rst_n), .in(dc_i),   .out(dc_i_sync));
  pll_ctrl_sync dc_q_in (.clk(clk), .rst_n(rst_n), .in(dc_q),   .out(dc_q_sync));

  // fb and mode counters
  logic                  count_clear, count_run;
  logic                  fb_clear_ack, fb_run_ack, mode_clear_ack, mode_run_ack;
  logic [COUNT_BITS-1:0] fb_value, mode_value;

  pll_ctrl_count #(.WIDTH(COUNT_BITS)) fb_counter (
    .clk(clk), .rst_n(rst_n), .count_clk(fb), .clear(count_clear), .run(count_run),
    .clear_ack(fb_clear_ack), .run_ack(fb_run_ack), .value(fb_value)
  );

  pll_ctrl_count #(.WIDTH(COUNT_BITS)) mode_counter (
    .clk(clk), .rst_n(rst_n), .count_clk(mode), .clear(count_clear), .run(count_run),
    .clear_ack(mode_clear_ack), .run_ack(mode_run_ack), .value(mode_value)
  );

  // registers
  logic       start_pending, monitor_pending, test_pending, band_override, trim_override;
  logic [5:0] band_reg;
  logic [5:0] qtrim_reg;
  logic [7:0] window;
  logic [2:0] fail_step;
  logic [1:0] retries;
  logic [4:0] monitor_bits;

  // sequencer
  logic [4:0]            state;
  logic [TIMER_BITS-1:0] wait_count;
  logic [BIAS_BITS-1:0]  bias_wait;
  logic                  testing;
  logic [2:0]            bit_index;
  logic                  zero_trial;
  logic [5:0]            best_band;
  logic [COUNT_BITS-1:0] best_count, best_distance;
  logic [2:0]            lock_tries;
  logic                  relock, stepping, too_fast;
  logic [1:0]            band_steps;
  logic [1:0]            nudge;
  logic [3:0]            nudge_decisions;
  logic                  duty_i_up, duty_q_up;
  logic                  restart;

  // count engine interface
  logic                   count_go, count_with_mode, count_abort;
  logic [WINDOW_BITS-1:0] count_window;
  logic                   count_done, count_ok;
  logic [COUNT_BITS-1:0]  fb_count, mode_count;

  logic [2:0]             engine;
  logic [WINDOW_BITS-1:0] engine_timer;
  logic                   engine_mode, fb_seen, mode_seen;

  // helpers
  logic [COUNT_BITS-1:0]  fb_mode_difference, lock_distance, search_distance;
  logic                   fb_in_range, decision, fb_acks_low, mode_acks_low;
  logic                   counts_agree, count_on_target;
  logic [WINDOW_BITS-1:0] short_window;
  logic [COUNT_BITS-1:0]  short_target;

  // quadrature trim search
  // qtrim shows the search's code from the start of a search until the sequencer sets it again,
  // and qd_swap shows the search's swap state while the search runs.
  logic       trim_start, trim_load, trim_force, trim_busy, trim_done, trim_swap, trim_owner;
  logic [5:0] trim_code, trim_low, trim_high, trim_mean, qtrim_set;
  logic       qd_swap_set;

  assign restart    = start_pending || test_pending;
  assign trim_start = !restart && state == ST_TRIM_START && wait_count == '0 && !trim_override;
  assign trim_load  = !restart && state == ST_TRIM_START && wait_count == '0 && trim_override;
  assign trim_force = reg_we && reg_addr == 3'd2 && trim_override;

  pll_ctrl_trim #(.DECISION_CYCLES(DUTY_CYCLES + TRIM_CYCLES)) trim (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .abort(restart), .qd_sync(qd_sync),
    .load(trim_load), .load_code(qtrim_reg), .force_code(trim_force), .forced_code(reg_wdata[5:0]),
    .busy(trim_busy), .done(trim_done), .code(trim_code), .swap(trim_swap),
    .trim_low(trim_low), .trim_high(trim_high), .trim_mean(trim_mean)
  );

  assign qtrim   = trim_owner ? trim_code : qtrim_set;
  assign qd_swap = trim_busy ? trim_swap : qd_swap_set;

  assign short_window = WINDOW_BITS'(window);
  assign short_target = COUNT_BITS'({window, 1'b0});

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] a, b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [5:0] code_below(input logic [5:0] code);
    return (code == 6'd0) ? 6'd0 : code - 1'b1;
  endfunction

  function automatic logic [5:0] code_above(input logic [5:0] code);
    return (code == 6'd63) ? 6'd63 : code + 1'b1;
  endfunction

  assign fb_mode_difference = distance(fb_count, mode_count);
  assign lock_distance      = distance(fb_count, LOCK_TARGET);
  assign search_distance    = distance(fb_count, SEARCH_TARGET);

  // between 7/8 and 9/2 counts a cycle covers the ring's range at every corner
  assign fb_in_range = ({fb_count, 3'b000} >= 17'(window) * 17'd7) &&
                       ({2'b00, fb_count, 1'b0} <= 17'(window) * 17'd9);

  // the mode and frequency rules of the mode check and the monitor
  assign counts_agree    = count_ok && fb_mode_difference <= 1 && fb_in_range;
  assign count_on_target = count_ok && distance(fb_count, short_target) <= 1;

  // the logic undoes the detector's inversion in the swapped state
  assign decision = qd_sync ^ qd_swap;

  assign fb_acks_low   = !fb_clear_ack && !fb_run_ack;
  assign mode_acks_low = !mode_clear_ack && !mode_run_ack;

  assign count_abort = restart;

  // count engine actions
  task automatic end_count(input logic ok);
    engine     <= CE_IDLE;
    count_done <= 1'b1;
    count_ok   <= ok;
  endtask

  // an acknowledge missing at the time-out fails the count
  task automatic await_acknowledge;
    if (engine_timer == '0) begin
      end_count(1'b0);
      count_clear <= 1'b0;
    end else begin
      engine_timer <= engine_timer - 1'b1;
    end
  endtask

  // count engine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      engine       <= CE_IDLE;
      engine_timer <= '0;
      engine_mode  <= 1'b0;
      fb_seen      <= 1'b0;
      mode_seen    <= 1'b0;
      count_clear  <= 1'b0;
      count_run    <= 1'b0;
      count_done   <= 1'b0;
      count_ok     <= 1'b0;
      fb_count     <= '0;
      mode_count   <= '0;
    end else begin
      count_done <= 1'b0;
      if (count_abort) begin
        engine      <= CE_IDLE;
        count_clear <= 1'b0;
        count_run   <= 1'b0;
      end else begin
        case (engine)
          CE_IDLE: if (count_go) begin
            engine       <= CE_PREP;
            engine_mode  <= count_with_mode;
            engine_timer <= WINDOW_BITS'(ACK_TIMEOUT);
          end

          // the previous handshake must have ended in both domains
          CE_PREP: begin
            if (fb_acks_low && (!engine_mode || mode_acks_low)) begin
              engine       <= CE_CLEAR;
              count_clear  <= 1'b1;
              engine_timer <= WINDOW_BITS'(ACK_TIMEOUT);
            end else begin
              await_acknowledge();
            end
          end

          CE_CLEAR: begin
            if (fb_clear_ack && (!engine_mode || mode_clear_ack)) begin
              engine       <= CE_RUN;
              count_clear  <= 1'b0;
              count_run    <= 1'b1;
              engine_timer <= count_window;
              fb_seen      <= 1'b0;
              mode_seen    <= 1'b0;
            end else begin
              await_acknowledge();
            end
          end

          CE_RUN: begin
            fb_seen   <= fb_seen | fb_run_ack;
            mode_seen <= mode_seen | mode_run_ack;
            if (engine_timer <= WINDOW_BITS'(1)) begin
              engine       <= CE_STOP;
              count_run    <= 1'b0;
              engine_timer <= WINDOW_BITS'(ACK_TIMEOUT);
            end else begin
              engine_timer <= engine_timer - 1'b1;
            end
          end

          // the count is read only after the stop has crossed back
          CE_STOP: begin
            fb_seen   <= fb_seen | fb_run_ack;
            mode_seen <= mode_seen | mode_run_ack;
            if (fb_seen && !fb_run_ack && (!engine_mode || (mode_seen && !mode_run_ack))) begin
              end_count(1'b1);
              fb_count   <= fb_value;
              mode_count <= engine_mode ? mode_value : '0;
            end else begin
              await_acknowledge();
            end
          end

          default: engine <= CE_IDLE;
        endcase
      end
    end
  end

  // sequencer actions
  task automatic start_count(input logic with_mode, input logic [WINDOW_BITS-1:0] length);
    count_go        <= 1'b1;
    count_with_mode <= with_mode;
    count_window    <= length;
  endtask

  task automatic settle_then(input logic [4:0] next);
    state      <= next;
    wait_count <= TIMER_BITS'(SETTLE_CYCLES);
  endtask

  // the ring is held off for a few cycles only, with no band-settle wait
  task automatic stop_then_start;
    state      <= ST_OFF;
    wait_count <= TIMER_BITS'(STOP_CYCLES);
  endtask

  task automatic stop_ring;
    ring_en     <= 1'b0;
    mode_en     <= 1'b0;
    cp_en       <= 1'b0;
    preset      <= 1'b1;
    qd_swap_set <= 1'b0;
    dc_shift    <= 2'b00;
    ready       <= 1'b0;
    locked      <= 1'b0;
    relock      <= 1'b0;
    stepping    <= 1'b0;
  endtask

  // sequencer and register writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stop_ring();
      state           <= ST_IDLE;
      start_pending   <= 1'b1;
      monitor_pending <= 1'b0;
      test_pending    <= 1'b0;
      testing         <= 1'b0;
      band_override   <= 1'b0;
      trim_override   <= 1'b0;
      band_reg        <= 6'd32;
      qtrim_reg       <= 6'd32;
      window          <= 8'(DEFAULT_WINDOW);
      fail_step       <= STEP_NONE;
      retries         <= 2'd0;
      monitor_bits    <= 5'd0;
      band            <= 6'd32;
      qtrim_set       <= 6'd32;
      trim_owner      <= 1'b0;
      fault           <= 1'b0;
      wait_count      <= '0;
      bias_wait       <= BIAS_BITS'(BIAS_CYCLES);
      bit_index       <= 3'd0;
      zero_trial      <= 1'b0;
      best_band       <= 6'd0;
      best_count      <= '0;
      best_distance   <= '1;
      lock_tries      <= 3'd0;
      too_fast        <= 1'b0;
      band_steps      <= 2'd0;
      nudge           <= 2'd0;
      nudge_decisions <= 4'd0;
      duty_i_up       <= 1'b0;
      duty_q_up       <= 1'b0;
      count_go        <= 1'b0;
      count_with_mode <= 1'b0;
      count_window    <= '0;
    end else begin
      count_go <= 1'b0;

      // every wait runs down here, so a waiting state only tests wait_count for zero
      if (wait_count != '0)
        wait_count <= wait_count - 1'b1;

      // the bias wait runs once from reset and holds back every start but the self-test
      if (bias_wait != '0)
        bias_wait <= bias_wait - 1'b1;

      if (restart) begin
        // start or self-test from the top with the retries cleared
        stop_ring();
        stop_then_start();
        band            <= (band_override || test_pending) ? band_reg : 6'd32;
        testing         <= test_pending;
        trim_owner      <= 1'b0;
        start_pending   <= 1'b0;
        test_pending    <= 1'b0;
        monitor_pending <= 1'b0;
        retries         <= 2'd0;
        fail_step       <= STEP_NONE;
        fault           <= 1'b0;
        monitor_bits    <= 5'd0;
        if (test_pending)
          qtrim_set <= qtrim_reg;
      end else begin
        case (state)
          ST_IDLE: ;

          // ring held off, then started with the mode divider on
          ST_OFF: if (wait_count == '0 && (testing || bias_wait == '0)) begin
            state   <= ST_MODE;
            ring_en <= 1'b1;
            mode_en <= 1'b1;
            start_count(1'b1, short_window);
          end

          // mode check, no settle wait: both counts come from the same ring
          ST_MODE: if (count_done) begin
            if (counts_agree) begin
              if (testing) begin
                state <= ST_TEST_COUNT;
                start_count(1'b1, short_window);
              end else begin
                mode_en <= 1'b0;
                if (band_override)
                  settle_then(ST_LOCK_START);
                else
                  state <= ST_SEARCH_START;
              end
            end else begin
              state     <= ST_FAIL;
              fail_step <= STEP_MODE;
            end
          end

          // self-test: the monitor's counts on the free-running ring, without lock
          ST_TEST_COUNT: if (count_done) begin
            monitor_bits[0] <= counts_agree;
            monitor_bits[1] <= count_on_target;
            mode_en         <= 1'b0;
            if (counts_agree && count_on_target) begin
              testing <= 1'b0;
              state   <= ST_TESTED;
            end else begin
              state     <= ST_FAIL;
              fail_step <= STEP_MONITOR;
            end
          end

          ST_TESTED: ;

          // band search, binary from the top bit
          ST_SEARCH_START: begin
            settle_then(ST_SEARCH_WAIT);
            band          <= 6'b100000;
            bit_index     <= 3'd5;
            zero_trial    <= 1'b0;
            best_distance <= '1;
            best_band     <= 6'd0;
            best_count    <= '0;
            preset        <= 1'b1;
            cp_en         <= 1'b0;
            mode_en       <= 1'b0;
          end

          ST_SEARCH_WAIT: if (wait_count == '0) begin
            state <= ST_SEARCH_COUNT;
            start_count(1'b0, WINDOW_BITS'(SEARCH_WINDOW));
          end

          ST_SEARCH_COUNT: if (count_done) begin
            if (!count_ok) begin
              state     <= ST_FAIL;
              fail_step <= STEP_SEARCH;
            end else begin
              if (search_distance < best_distance) begin
                best_distance <= search_distance;
                best_band     <= band;
                best_count    <= fb_count;
              end
              if (zero_trial) begin
                state <= ST_SEARCH_END;
              end else begin
                // too fast: drop the bit just tried
                if (fb_count > SEARCH_TARGET)
                  band[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                  // band 0 is never tried by the binary steps
                  if (fb_count > SEARCH_TARGET && band == 6'b000001) begin
                    zero_trial <= 1'b1;
                    settle_then(ST_SEARCH_WAIT);
                  end else begin
                    state <= ST_SEARCH_END;
                  end
                end else begin
                  bit_index              <= bit_index - 1'b1;
                  band[bit_index - 1'b1] <= 1'b1;
                  settle_then(ST_SEARCH_WAIT);
                end
              end
            end
          end

          // keep the nearer of the last two bands
          ST_SEARCH_END: begin
            band <= best_band;
            if ((best_band == 6'd0 && best_count > SEARCH_HIGH) ||
                (best_band == 6'd63 && best_count < SEARCH_LOW)) begin
              state     <= ST_FAIL;
              fail_step <= STEP_CAL;
            end else begin
              settle_then(ST_LOCK_START);
            end
          end

          // lock: preset released and the pump on
          ST_LOCK_START: begin
            preset <= 1'b0;
            cp_en  <= 1'b1;
            if (wait_count == '0) begin
              state      <= ST_LOCK_COUNT;
              lock_tries <= 3'(LOCK_WINDOWS);
              start_count(1'b0, WINDOW_BITS'(LOCK_WINDOW));
            end
          end

          ST_LOCK_COUNT: if (count_done) begin
            if (count_ok && lock_distance <= 1) begin
              locked   <= 1'b1;
              stepping <= 1'b0;
              if (relock) begin
                relock <= 1'b0;
                ready  <= 1'b1;
                state  <= ST_RUN;
                start_count(1'b0, WINDOW_BITS'(LOCK_WINDOW));
              end else begin
                state      <= ST_TRIM_START;
                wait_count <= TIMER_BITS'(DUTY_CYCLES);
              end
            end else if (lock_tries > 3'd1) begin
              lock_tries <= lock_tries - 1'b1;
              start_count(1'b0, WINDOW_BITS'(LOCK_WINDOW));
            end else if (stepping) begin
              state    <= ST_RELOCK;
              too_fast <= fb_count > LOCK_TARGET;
            end else begin
              state     <= ST_FAIL;
              fail_step <= STEP_LOCK;
            end
          end

          // quadrature trim, once in each swap state
          ST_TRIM_START: if (wait_count == '0) begin
            if (trim_override) begin
              qtrim_set  <= qtrim_reg;
              trim_owner <= 1'b0;
              state      <= ST_MON_START;
            end else begin
              state       <= ST_TRIM_WAIT;
              qd_swap_set <= 1'b0;
              trim_owner  <= 1'b1;
            end
          end

          ST_TRIM_WAIT: if (trim_done) state <= ST_MON_START;

          // monitor: counts, then the comparators
          ST_MON_START: begin
            ready       <= 1'b0;
            mode_en     <= 1'b1;
            qtrim_set   <= trim_mean;
            trim_owner  <= 1'b0;
            qd_swap_set <= 1'b0;
            state       <= ST_MON_COUNT;
            start_count(1'b1, short_window);
          end

          // every trim change below is followed by the corrector's settling before a read
          ST_MON_COUNT: if (count_done) begin
            monitor_bits[0] <= counts_agree;
            monitor_bits[1] <= count_on_target;
            state           <= ST_MON_QUAD;
            nudge           <= 2'd0;
            qd_swap_set     <= 1'b0;
            qtrim_set       <= code_below(trim_low);
            trim_owner      <= 1'b0;
            wait_count      <= TIMER_BITS'(MONITOR_CYCLES);
          end

          // one step below and above each swap state's own code
          ST_MON_QUAD: if (wait_count == '0) begin
            nudge_decisions[nudge] <= decision;
            wait_count             <= TIMER_BITS'(MONITOR_CYCLES);
            nudge                  <= nudge + 1'b1;
            case (nudge)
              2'd0: qtrim_set <= code_above(trim_low);
              2'd1: begin
                qd_swap_set <= 1'b1;
                qtrim_set   <= code_below(trim_high);
              end
              2'd2: qtrim_set <= code_above(trim_high);
              default: begin
                qd_swap_set <= 1'b0;
                qtrim_set   <= trim_mean;
                dc_shift    <= 2'b01;
                state       <= ST_MON_DUTY;
              end
            endcase
          end

          // threshold up (51.5%), then down (48.5%)
          ST_MON_DUTY: if (wait_count == '0) begin
            if (dc_shift == 2'b01) begin
              duty_i_up  <= dc_i_sync;
              duty_q_up  <= dc_q_sync;
              dc_shift   <= 2'b10;
              wait_count <= TIMER_BITS'(DECISION_CYCLES);
            end else begin
              monitor_bits[2] <= (nudge_decisions[0] != nudge_decisions[1]) &&
                                 (nudge_decisions[2] != nudge_decisions[3]);
              monitor_bits[3] <= duty_i_up != dc_i_sync;
              monitor_bits[4] <= duty_q_up != dc_q_sync;
              dc_shift        <= 2'b00;
              state           <= ST_MON_END;
            end
          end

          ST_MON_END: begin
            mode_en <= 1'b0;
            if (&monitor_bits) begin
              ready <= 1'b1;
              state <= ST_RUN;
              start_count(1'b0, WINDOW_BITS'(LOCK_WINDOW));
            end else begin
              state     <= ST_FAIL;
              fail_step <= STEP_MONITOR;
            end
          end

          // lock watched window after window
          ST_RUN: if (count_done) begin
            if (count_ok && lock_distance <= 1) begin
              if (monitor_pending) begin
                monitor_pending <= 1'b0;
                state           <= ST_MON_START;
              end else begin
                start_count(1'b0, WINDOW_BITS'(LOCK_WINDOW));
              end
            end else begin
              ready      <= 1'b0;
              locked     <= 1'b0;
              relock     <= 1'b1;
              stepping   <= count_ok && !band_override;
              band_steps <= 2'd0;
              too_fast   <= fb_count > LOCK_TARGET;
              state      <= ST_RELOCK;
            end
          end

          // step the band toward the error at most twice, then search again
          ST_RELOCK: begin
            if (band_override) begin
              settle_then(ST_LOCK_START);
            end else if (!stepping || band_steps == 2'd2 ||
                         (too_fast && band == 6'd0) || (!too_fast && band == 6'd63)) begin
              stepping <= 1'b0;
              state    <= ST_SEARCH_START;
            end else begin
              band       <= too_fast ? band - 1'b1 : band + 1'b1;
              band_steps <= band_steps + 1'b1;
              settle_then(ST_LOCK_START);
            end
          end

          // retry from a stopped ring, or report the fault
          ST_FAIL: begin
            stop_ring();
            band <= (band_override || testing) ? band_reg : 6'd32;
            if (retries == 2'(MAX_RETRIES)) begin
              fault   <= 1'b1;
              testing <= 1'b0;
              state   <= ST_HALT;
            end else begin
              retries <= retries + 1'b1;
              stop_then_start();
            end
          end

          ST_HALT: ;

          default: state <= ST_IDLE;
        endcase
      end

      // register writes
      if (reg_we) begin
        case (reg_addr)
          3'd0: begin
            if (reg_wdata[0]) start_pending   <= 1'b1;
            if (reg_wdata[3]) monitor_pending <= 1'b1;
            if (reg_wdata[4]) test_pending    <= 1'b1;
            band_override <= reg_wdata[1];
            trim_override <= reg_wdata[2];
          end
          3'd1: begin
            band_reg <= reg_wdata[5:0];
            if (band_override || testing) band <= reg_wdata[5:0];
          end
          3'd2: begin
            qtrim_reg <= reg_wdata[5:0];
            if (trim_override || testing) qtrim_set <= reg_wdata[5:0];
          end
          3'd3: window <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // register reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= 8'd0;
    end else begin
      case (reg_addr)
        3'd0:    reg_rdata <= {3'd0, testing | test_pending, monitor_pending, trim_override, band_override,
                               start_pending};
        3'd1:    reg_rdata <= {2'd0, band};
        3'd2:    reg_rdata <= {2'd0, qtrim};
        3'd3:    reg_rdata <= window;
        3'd4:    reg_rdata <= {retries, fail_step, fault, locked, ready};
        3'd5:    reg_rdata <= fb_count[7:0];
        3'd6:    reg_rdata <= {2'd0, fb_count[13:8]};
        default: reg_rdata <= {3'd0, monitor_bits};
      endcase
    end
  end

endmodule
