// Self-test sequencer that measures the LNA gain by two attenuator searches.

module selftest_seq #(
  parameter int T_AZ     = 20,  // wake and auto-zero, cycles
  parameter int T_HOLD   = 2,   // detector stores its zero, LNA still off, cycles
  parameter int T_WAKE   = 16,  // LNA wake, and the detector settles from the LNA bias step, cycles
  parameter int T_SETTLE = 3,   // settling before each strobe, cycles
  parameter int T_SWITCH = 10   // LNA to bypass, and the detector settles from the LNA bias step, cycles
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       test,
  input  logic       cmp,
  input  logic [4:0] lim_lo,
  input  logic [4:0] lim_hi,
  output logic       en_bias,
  output logic       en_lna,
  output logic       en_st,
  output logic       en_sb,
  output logic       en_term,
  output logic       en_det,
  output logic       az,
  output logic       strobe,
  output logic [4:0] code,
  output logic [4:0] gain,
  output logic       done,
  output logic       pass,
  output logic       fail,
  output logic       range
);

  // TIMING
  localparam int WAIT_A    = T_AZ > T_WAKE ? T_AZ : T_WAKE;
  localparam int WAIT_B    = T_HOLD > T_SWITCH ? T_HOLD : T_SWITCH;
  localparam int COUNT_MAX = WAIT_A > WAIT_B ? WAIT_A : WAIT_B;
  localparam int COUNT_TOP = COUNT_MAX > T_SETTLE + 1 ? COUNT_MAX : T_SETTLE + 1;
  localparam int COUNT_BITS = $clog2(COUNT_TOP + 1);

  localparam logic [COUNT_BITS-1:0] LAST_AZ     = COUNT_BITS'(T_AZ - 1);
  localparam logic [COUNT_BITS-1:0] LAST_HOLD   = COUNT_BITS'(T_HOLD - 1);
  localparam logic [COUNT_BITS-1:0] LAST_WAKE   = COUNT_BITS'(T_WAKE - 1);
  localparam logic [COUNT_BITS-1:0] LAST_SWITCH = COUNT_BITS'(T_SWITCH - 1);
  localparam logic [COUNT_BITS-1:0] STROBE_AT   = COUNT_BITS'(T_SETTLE);

  localparam logic [4:0] CODE_MAX = 5'd31;
  localparam logic [4:0] CODE_TOP = 5'b10000;

  typedef enum logic [2:0] {
    IDLE,
    AUTOZERO,
    HOLD,
    WAKE,
    SEARCH_LNA,
    SWITCH,
    SEARCH_BYPASS
  } state_t;

  // STATE
  state_t                  state, state_next;
  logic [COUNT_BITS-1:0]   count, count_next;
  logic [2:0]              trial, trial_next;     // bit under trial
  logic                    extra, extra_next;     // extra trial at code 0
  logic [4:0]              code_q, code_next;
  logic [4:0]              lna_code, lna_code_next;
  logic                    lna_out, lna_out_next; // LNA search out of range

  logic                    busy;
  logic                    running;                // busy and TEST still high
  logic                    lna_on, st_on, sb_on, az_on, strobe_on;
  logic [4:0]              gain_q, gain_next;
  logic                    done_q, pass_q, fail_q, range_q;
  logic                    result_load, result_clear;
  logic                    pass_next, range_next;

  // TEST EDGE CAPTURE
  // The rising edge of TEST is caught by a flop clocked by TEST itself, so an
  // edge that comes after reset but before CLK starts still starts a run. The
  // request is held cleared while a run is busy, so an edge during a run is
  // not remembered, and a TEST held high through reset makes no request.
  logic request, request_meta, request_sync, request_last;
  logic test_meta, test_sync;
  logic request_clear_n;
  logic start, abort;

  assign request_clear_n = rst_n && !busy;

  always_ff @(posedge test or negedge request_clear_n) begin
    if (!request_clear_n)
      request <= 1'b0;
    else
      request <= 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      request_last <= 1'b0;
      test_meta    <= 1'b0;
      test_sync    <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      request_last <= request_sync;
      test_meta    <= test;
      test_sync    <= test_meta;
    end
  end

  assign start = request_sync && !request_last && state == IDLE;
  assign abort = !test_sync && state != IDLE;

  // SEQUENCE
  logic       searching;
  logic       trial_end;
  logic [4:0] kept;
  logic [4:0] found;
  logic       found_out;
  logic       search_end;

  // CMP has no synchroniser. The comparator latches within 2 ns of the
  // strobe rising and holds until the next strobe, so it is stable for most
  // of a cycle before the edge that samples it.
  assign searching = state == SEARCH_LNA || state == SEARCH_BYPASS;
  assign trial_end = searching && count == STROBE_AT;
  assign kept      = cmp ? code_q : code_q & ~(5'd1 << trial);

  always_comb begin
    state_next    = state;
    count_next    = count + 1'b1;
    trial_next    = trial;
    extra_next    = extra;
    code_next     = code_q;
    lna_code_next = lna_code;
    lna_out_next  = lna_out;
    result_load   = 1'b0;
    result_clear  = 1'b0;
    found         = kept;
    found_out     = 1'b0;
    search_end    = 1'b0;

    // search step
    if (trial_end) begin
      count_next = '0;
      if (extra) begin
        found      = 5'd0;
        found_out  = !cmp;
        search_end = 1'b1;
      end else if (trial == 3'd0) begin
        if (kept == 5'd0) begin
          extra_next = 1'b1;
          code_next  = 5'd0;
        end else begin
          found_out  = kept == CODE_MAX;
          search_end = 1'b1;
        end
      end else begin
        trial_next = trial - 1'b1;
        code_next  = kept | (5'd1 << (trial - 1'b1));
      end
    end

    case (state)
      IDLE: begin
        count_next = '0;
        if (start) begin
          state_next   = AUTOZERO;
          code_next    = CODE_MAX;
          lna_code_next = 5'd0;
          lna_out_next = 1'b0;
          result_clear = 1'b1;
        end
      end

      AUTOZERO:
        if (count == LAST_AZ) begin
          state_next = HOLD;
          count_next = '0;
        end

      // The detector opens its output switches some 30 ns after az falls, so
      // the LNA stays off until that zero is stored.
      HOLD:
        if (count == LAST_HOLD) begin
          state_next = WAKE;
          count_next = '0;
        end

      WAKE:
        if (count == LAST_WAKE) begin
          state_next = SEARCH_LNA;
          count_next = '0;
          trial_next = 3'd4;
          extra_next = 1'b0;
          code_next  = CODE_TOP;
        end

      SEARCH_LNA:
        if (search_end) begin
          state_next    = SWITCH;
          lna_code_next = found;
          lna_out_next  = found_out;
          code_next     = CODE_MAX;
        end

      SWITCH:
        if (count == LAST_SWITCH) begin
          state_next = SEARCH_BYPASS;
          count_next = '0;
          trial_next = 3'd4;
          extra_next = 1'b0;
          code_next  = CODE_TOP;
        end

      SEARCH_BYPASS:
        if (search_end) begin
          state_next  = IDLE;
          code_next   = CODE_MAX;
          result_load = 1'b1;
        end

      default: begin
        state_next = IDLE;
        code_next  = CODE_MAX;
      end
    endcase

    // TEST fell during a run: back to idle with no result
    if (abort) begin
      state_next  = IDLE;
      code_next   = CODE_MAX;
      result_load = 1'b0;
    end
  end

  // RESULT
  assign gain_next  = lna_code > found ? lna_code - found : 5'd0;
  assign range_next = lna_out || found_out;
  assign pass_next  = !range_next && lim_lo <= gain_next && gain_next <= lim_hi;

  // REGISTERS
  // Every enable is a flop loaded with the decode of the next state, so no
  // enable glitches while the state changes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      trial     <= 3'd4;
      extra     <= 1'b0;
      code_q    <= CODE_MAX;
      lna_code  <= 5'd0;
      lna_out   <= 1'b0;
      busy      <= 1'b0;
      lna_on    <= 1'b0;
      st_on     <= 1'b0;
      sb_on     <= 1'b0;
      az_on     <= 1'b0;
      strobe_on <= 1'b0;
      gain_q    <= 5'd0;
      done_q    <= 1'b0;
      pass_q    <= 1'b0;
      fail_q    <= 1'b0;
      range_q   <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      trial     <= trial_next;
      extra     <= extra_next;
      code_q    <= code_next;
      lna_code  <= lna_code_next;
      lna_out   <= lna_out_next;
      busy      <= state_next != IDLE;
      lna_on    <= state_next == WAKE || state_next == SEARCH_LNA;
      st_on     <= state_next == WAKE || state_next == SEARCH_LNA;
      sb_on     <= state_next == SWITCH || state_next == SEARCH_BYPASS;
      az_on     <= state_next == AUTOZERO;
      strobe_on <= (state_next == SEARCH_LNA || state_next == SEARCH_BYPASS) &&
                   count_next == STROBE_AT;
      if (result_clear) begin
        gain_q  <= 5'd0;
        done_q  <= 1'b0;
        pass_q  <= 1'b0;
        fail_q  <= 1'b0;
        range_q <= 1'b0;
      end else if (result_load) begin
        gain_q  <= gain_next;
        done_q  <= 1'b1;
        pass_q  <= pass_next;
        fail_q  <= !pass_next;
        range_q <= range_next;
      end
    end
  end

  // OUTPUTS
  // Outside a run the receive enables follow EN without a clock, because CLK
  // can be stopped while the radio is duty-cycled. Every self-test enable is
  // also gated by the TEST pin itself, so a run that TEST leaves turns off at
  // once, even with CLK stopped.
  assign running = busy && test;
  assign en_bias = running || en;
  assign en_lna  = running ? lna_on : en;
  assign en_st   = running && st_on;
  assign en_sb   = running && sb_on;
  assign en_term = running;
  assign en_det  = running;
  assign az      = running && az_on;
  assign strobe  = running && strobe_on;
  assign code    = code_q;
  assign gain    = gain_q;
  assign done    = done_q;
  assign pass    = pass_q;
  assign fail    = fail_q;
  assign range   = range_q;

endmodule
