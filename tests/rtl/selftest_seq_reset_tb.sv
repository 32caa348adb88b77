// Power-up and reset test of the sequencer, which counts unknown output bits.

`timescale 1ns/1ps

module selftest_seq_reset_tb;

  localparam real PERIOD = 10.0;

  // TALLY
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  // Every input starts unknown, as at power-up. EN is driven by the radio
  // from the first nanosecond, because the receive enables follow it without
  // a clock. TEST, CMP, the limits and CLK stay unknown until later, as a
  // tester not yet connected and a comparator never strobed leave them.
  logic       clk;
  logic       rst_n;
  logic       en;
  logic       test;
  logic       cmp;
  logic [4:0] lim_lo;
  logic [4:0] lim_hi;

  wire        en_bias, en_lna, en_st, en_sb, en_term, en_det, az, strobe;
  wire  [4:0] code, gain;
  wire        done, pass, fail, range;

  selftest_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .test(test), .cmp(cmp),
    .lim_lo(lim_lo), .lim_hi(lim_hi),
    .en_bias(en_bias), .en_lna(en_lna), .en_st(en_st), .en_sb(en_sb),
    .en_term(en_term), .en_det(en_det), .az(az), .strobe(strobe),
    .code(code), .gain(gain), .done(done), .pass(pass), .fail(fail),
    .range(range)
  );

  // UNKNOWN OUTPUTS
  task automatic sample(input string where);
    logic [21:0] outputs;
    outputs = {en_bias, en_lna, en_st, en_sb, en_term, en_det, az, strobe,
               code, gain, done, pass, fail, range};
    for (int i = 0; i < 22; i++) begin
      checks++;
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        failures++;
        if (unknown_outputs <= 40)
          $display("FAIL at %0t: %s: output bit %0d is %b", $realtime, where, i,
                   outputs[i]);
      end
    end
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // CLOCK
  bit clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  task automatic cycles(input int n, input string where);
    repeat (n) begin
      @(posedge clk);
      #1;
      sample(where);
    end
  endtask

  // COMPARATOR
  // CMP is unknown until the first strobe, then follows a crossing at code 20
  // in both searches.
  always @(posedge strobe)
    #2 cmp = code <= 5'd20;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up, reset with CLK and TEST unknown
    #1;
    en = 1'b0;
    #1;
    rst_n = 1'b0;
    #1;
    sample("reset, CLK unknown");
    en = 1'b1;
    #1;
    sample("reset, CLK unknown, EN high");
    en = 1'b0;
    #5;
    clk = 1'b0;
    #5;
    sample("reset, CLK low");
    rst_n = 1'b1;
    #5;
    sample("after reset, CLK stopped");

    // TEST falls from unknown, which is no rising edge
    test = 1'b0;
    #5;
    sample("after reset, TEST low");

    // clock running, CMP and the limits still unknown
    clock_on = 1'b1;
    cycles(8, "idle, CMP and limits unknown");
    en = 1'b1;
    cycles(4, "idle, EN high");
    en = 1'b0;

    // a run with CMP unknown up to its first strobe
    lim_lo = 5'd10;
    lim_hi = 5'd14;
    @(negedge clk);
    test = 1'b1;
    cycles(106, "run, CMP unknown before the first strobe");
    check(done === 1'b1 && gain === 5'd0 && range === 1'b0 && fail === 1'b1,
          $sformatf("run with crossings 20/20: done %b gain %0d range %b fail %b",
                    done, gain, range, fail));
    @(negedge clk);
    test = 1'b0;
    cycles(4, "after the run");

    // reset again during a run, with the clock running
    @(negedge clk);
    test = 1'b1;
    cycles(30, "second run");
    rst_n = 1'b0;
    #1;
    sample("reset during a run");
    cycles(3, "held in reset, CLK running");
    check(en_det === 1'b0 && done === 1'b0 && code === 5'd31,
          "reset during a run ends it");
    rst_n = 1'b1;
    test = 1'b0;
    cycles(4, "after a reset during a run");

    // TOTALS
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0)
      $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
