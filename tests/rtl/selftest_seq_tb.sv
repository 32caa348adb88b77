// Self-checking testbench of the sequencer around a model of the analog path.

`timescale 1ns/1ps

module selftest_seq_tb;

  localparam int    T_AZ     = 20;
  localparam int    T_HOLD   = 2;
  localparam int    T_WAKE   = 16;
  localparam int    T_SETTLE = 3;
  localparam int    T_SWITCH = 10;
  localparam int    TRIAL    = T_SETTLE + 1;
  localparam int    SEARCH   = 5 * TRIAL;
  localparam int    IN_LNA_SEARCH    = T_AZ + T_HOLD + T_WAKE + 3;           // run cycles
  localparam int    IN_BYPASS_SEARCH = IN_LNA_SEARCH + SEARCH + T_SWITCH + 2;
  localparam real   PERIOD   = 10.0;
  localparam int    NEVER    = -1;  // level below the threshold at every code
  localparam int    ALWAYS   = 40;  // level above the threshold at every code

  // TALLY
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // DUT
  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       test = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] lim_lo = 5'd0;
  logic [4:0] lim_hi = 5'd0;

  wire        en_bias, en_lna, en_st, en_sb, en_term, en_det, az, strobe;
  wire  [4:0] code, gain;
  wire        done, pass, fail, range;

  // The sequencer runs with its default timing, either alone or inside the
  // co-simulation wrapper (THROUGH_COSIM), whose bit order ngspice sees.
`ifdef THROUGH_COSIM
  wire [21:0] dout;

  selftest_cosim dut (
    .din({lim_hi, lim_lo, cmp, test, en, rst_n, clk}),
    .dout(dout)
  );

  assign {range, fail, pass, done, gain, code, strobe, az, en_det, en_term,
          en_sb, en_st, en_lna, en_bias} = dout;
`define SEQUENCER dut.sequencer
`else
  selftest_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .test(test), .cmp(cmp),
    .lim_lo(lim_lo), .lim_hi(lim_hi),
    .en_bias(en_bias), .en_lna(en_lna), .en_st(en_st), .en_sb(en_sb),
    .en_term(en_term), .en_det(en_det), .az(az), .strobe(strobe),
    .code(code), .gain(gain), .done(done), .pass(pass), .fail(fail),
    .range(range)
  );
`define SEQUENCER dut
`endif

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // ANALOG MODEL
  // The comparator answers from a table of its decision at every code, one
  // for each path, and decides 2 ns after the strobe rises and holds its
  // output until the next. The tables come from the model's case file, or
  // from a crossing code below which the level lies above the threshold.
  logic [31:0] table_lna = '0;
  logic [31:0] table_bypass = '0;
  real         code_time = 0.0;

  int         trials = 0;
  logic [4:0] trial_code [0:15];
  bit         trial_lna  [0:15];
  bit         trial_cmp  [0:15];

  always @(code) code_time = $realtime;

  always @(posedge strobe) begin : comparator
    bit decision;
    check(en_bias && en_term && en_det && !az, "detector path on at a strobe");
    check(en_st != en_sb, "exactly one path switched in at a strobe");
    check(en_lna == en_st, "LNA on in its own search only");
    check($realtime - code_time > T_SETTLE * PERIOD - 0.5,
          $sformatf("code %0d settled for %0.1f ns before the strobe", code,
                    $realtime - code_time));
    decision = en_st ? table_lna[code] : table_bypass[code];
    if (trials < 16) begin
      trial_code[trials] = code;
      trial_lna[trials]  = en_st;
      trial_cmp[trials]  = decision;
    end
    trials++;
    #2 cmp = decision;
  end

  // EXPECTED RUN
  // Trial codes, extra trials at code 0 and results of the case under way.
  logic [24:0] want_trials_lna, want_trials_bypass;
  bit          want_extra_lna, want_extra_bypass;
  int          want_lna_code, want_bypass_code, want_gain;
  bit          want_range, want_pass, want_fail;
  logic [4:0]  want_lo, want_hi;
  string       want_label;

  // CROSSING CASES
  // A simpler analog path, independent of the model: the level lies above
  // the threshold at every code up to the crossing code.
  function automatic logic [31:0] crossing_table(input int crossing);
    logic [31:0] bits = '0;
    for (int c = 0; c < 32; c++)
      bits[c] = c <= crossing;
    return bits;
  endfunction

  function automatic logic [24:0] reference_trials(input int crossing);
    logic [4:0] kept = 5'd0;
    logic [4:0] candidate;
    logic [24:0] codes = '0;
    for (int k = 4; k >= 0; k--) begin
      candidate = kept | (5'd1 << k);
      codes[5 * (4 - k) +: 5] = candidate;
      if (int'(candidate) <= crossing)
        kept = candidate;
    end
    return codes;
  endfunction

  function automatic int expected_code(input int crossing);
    return crossing < 0 ? 0 : (crossing > 31 ? 31 : crossing);
  endfunction

  function automatic bit out_of_range(input int crossing);
    return crossing < 0 || crossing >= 31;
  endfunction

  task automatic crossing_case(input int lna_crossing, input int bypass_crossing,
                               input logic [4:0] lo, input logic [4:0] hi);
    table_lna          = crossing_table(lna_crossing);
    table_bypass       = crossing_table(bypass_crossing);
    want_trials_lna    = reference_trials(lna_crossing);
    want_trials_bypass = reference_trials(bypass_crossing);
    want_lna_code      = expected_code(lna_crossing);
    want_bypass_code   = expected_code(bypass_crossing);
    want_extra_lna     = want_lna_code == 0;
    want_extra_bypass  = want_bypass_code == 0;
    want_gain          = want_lna_code > want_bypass_code ?
                         want_lna_code - want_bypass_code : 0;
    want_range         = out_of_range(lna_crossing) || out_of_range(bypass_crossing);
    want_pass          = !want_range && lo <= want_gain && want_gain <= hi;
    want_fail          = !want_pass;
    want_lo            = lo;
    want_hi            = hi;
    want_label         = $sformatf("crossings %0d/%0d limits %0d..%0d", lna_crossing,
                                   bypass_crossing, lo, hi);
  endtask

  // MODEL CASES
  // One line of the case file that dablna.logic_cases writes from the model.
  int model_cases = 0;

  task automatic model_case(input int fd, input int index, output bit ok);
    int          fields;
    int          lo, hi, lna_code, bypass_code, gain, range_bit, pass_bit, fail_bit;
    int          extra_lna, extra_bypass;
    int          t [0:9];
    logic [31:0] bits_lna, bits_bypass;

    fields = $fscanf(fd, " %d %d %d %d %d %d %d %d %d %d", lo, hi, lna_code,
                     bypass_code, gain, range_bit, pass_bit, fail_bit, extra_lna,
                     extra_bypass);
    fields += $fscanf(fd, " %d %d %d %d %d %d %d %d %d %d", t[0], t[1], t[2], t[3],
                      t[4], t[5], t[6], t[7], t[8], t[9]);
    fields += $fscanf(fd, " %b %b", bits_lna, bits_bypass);
    ok = fields == 22 && !$isunknown({bits_lna, bits_bypass});
    if (!ok)
      return;
    table_lna         = bits_lna;
    table_bypass      = bits_bypass;
    for (int i = 0; i < 5; i++) begin
      want_trials_lna[5 * i +: 5]    = 5'(t[i]);
      want_trials_bypass[5 * i +: 5] = 5'(t[5 + i]);
    end
    want_lna_code     = lna_code;
    want_bypass_code  = bypass_code;
    want_extra_lna    = extra_lna != 0;
    want_extra_bypass = extra_bypass != 0;
    want_gain         = gain;
    want_range        = range_bit != 0;
    want_pass         = pass_bit != 0;
    want_fail         = fail_bit != 0;
    want_lo           = 5'(lo);
    want_hi           = 5'(hi);
    want_label        = $sformatf("model case %0d, codes %0d/%0d limits %0d..%0d",
                                  index, lna_code, bypass_code, lo, hi);
  endtask

  // Code that a search found, rebuilt from the strobes of one path.
  function automatic int found_code(input bit lna);
    int found = 0;
    for (int i = 0; i < trials && i < 16; i++)
      if (trial_lna[i] == lna && trial_cmp[i])
        found = trial_code[i];
    return found;
  endfunction

  function automatic int strobe_count(input bit lna);
    int count = 0;
    for (int i = 0; i < trials && i < 16; i++)
      if (trial_lna[i] == lna)
        count++;
    return count;
  endfunction

  // FIXED-SEED DRAWS
  int seed = 1223;

  function automatic int draw(input int modulus);
    return $unsigned($random(seed)) % modulus;
  endfunction

  // CLOCK CONTROL
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic stop_clock(input bit level);
    if (!clock_on) begin
      clk = level;
    end else begin
      if (level) @(posedge clk); else @(negedge clk);
      clock_on = 1'b0;
    end
    #1;
  endtask

  task automatic start_clock;
    if (!clock_on) begin
      clk = 1'b0;
      #(PERIOD / 2);
      clock_on = 1'b1;
    end
  endtask

  // ENABLE CHECKS
  task automatic check_idle(input string where);
    check({en_bias, en_lna} === {en, en} &&
          {en_st, en_sb, en_term, en_det, az, strobe} === 6'b0,
          $sformatf("%s: enables %b%b%b%b%b%b%b%b with EN %b", where, en_bias,
                    en_lna, en_st, en_sb, en_term, en_det, az, strobe, en));
  endtask

  task automatic check_reset(input string where);
    check_idle(where);
    check(code === 5'd31 && gain === 5'd0 && {done, pass, fail, range} === 4'b0,
          $sformatf("%s: code %0d gain %0d done %b pass %b fail %b range %b",
                    where, code, gain, done, pass, fail, range));
  endtask

  task automatic count_unknown(input string where);
    logic [21:0] outputs;
    outputs = {en_bias, en_lna, en_st, en_sb, en_term, en_det, az, strobe,
               code, gain, done, pass, fail, range};
    for (int i = 0; i < 22; i++) begin
      checks++;
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        failures++;
        $display("FAIL at %0t: %s: output bit %0d unknown", $realtime, where, i);
      end
    end
  endtask

  // ONE SELF-TEST
  // Plays the case set up by crossing_case or model_case. EN toggles during
  // the run when wiggle_en is set, TEST stays high after the run when
  // hold_test is set, and armed means that TEST has already risen with the
  // clock stopped, so the run starts as the clock does. A glitch_cycle of 0
  // or more drops TEST for 4 ns between two clock edges of that cycle, or of
  // the next cycle with no strobe, which the synchroniser does not see: the
  // enables drop while TEST is low, and the run goes on with no second run
  // from the new edge.
  task automatic run_case(input bit en_after, input bit wiggle_en,
                          input bit hold_test, input bit armed = 1'b0,
                          input int glitch_cycle = -1);
    int          found_lna, found_bypass, strobes_lna, strobes_bypass;
    int          end_az, end_hold, end_wake, end_lna, end_switch, end_bypass;
    int          latency, n, m;
    logic [12:0] expected, actual;
    bit          glitched = 1'b0;
    string       label;

    label      = want_label;
    end_az     = T_AZ;
    end_hold   = end_az + T_HOLD;
    end_wake   = end_hold + T_WAKE;
    end_lna    = end_wake + SEARCH + TRIAL * int'(want_extra_lna);
    end_switch = end_lna + T_SWITCH;
    end_bypass = end_switch + SEARCH + TRIAL * int'(want_extra_bypass);

    lim_lo = want_lo;
    lim_hi = want_hi;
    trials = 0;

    // start
    if (!armed) begin
      if (test) begin
        @(negedge clk);
        test = 1'b0;
        cycles(4);
      end
      @(negedge clk);
      test = 1'b1;
    end
    latency = 0;
    do begin
      @(posedge clk);
      #1;
      latency++;
    end while (!en_det && latency < 10);
    check(latency == 3, $sformatf("%s: run started %0d cycles after TEST", label,
                                  latency));

    // every cycle of the run
    n = 0;
    while (en_det && n < 200) begin
      check(gain === 5'd0 && {done, pass, fail, range} === 4'b0,
            $sformatf("%s: results not cleared in cycle %0d", label, n));

      expected = {1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 5'd31};
      if (n < end_az) begin
        expected[6] = 1'b1;
      end else if (n < end_hold) begin
        expected[6] = 1'b0;  // hold: az low, LNA still off
      end else if (n < end_wake) begin
        expected[11:10] = 2'b11;
      end else if (n < end_lna) begin
        m = n - end_wake;
        expected[11:10] = 2'b11;
        expected[5] = m % TRIAL == T_SETTLE;
        expected[4:0] = m / TRIAL < 5 ? want_trials_lna[5 * (m / TRIAL) +: 5] : 5'd0;
      end else if (n < end_switch) begin
        expected[9] = 1'b1;
      end else begin
        m = n - end_switch;
        expected[9] = 1'b1;
        expected[5] = m % TRIAL == T_SETTLE;
        expected[4:0] = m / TRIAL < 5 ? want_trials_bypass[5 * (m / TRIAL) +: 5] : 5'd0;
      end
      actual = {en_bias, en_lna, en_st, en_sb, en_term, en_det, az, strobe, code};
      check(actual === expected,
            $sformatf("%s: cycle %0d bias/lna/st/sb/term/det/az/strobe/code %b, expected %b",
                      label, n, actual, expected));

      if (wiggle_en)
        en = draw(2);

      if (glitch_cycle >= 0 && n >= glitch_cycle && !glitched && !expected[5]) begin
        glitched = 1'b1;
        #2;
        test = 1'b0;
        #1;
        check_idle($sformatf("%s: TEST low for a glitch in cycle %0d", label, n));
        #3;
        test = 1'b1;
        #1;
        check(en_det === 1'b1 && en_term === 1'b1 && code === expected[4:0],
              $sformatf("%s: run resumed after the glitch", label));
      end

      @(posedge clk);
      #1;
      n++;
    end
    check(n == end_bypass, $sformatf("%s: run took %0d cycles, expected %0d", label,
                                     n, end_bypass));

    // results
    found_lna      = found_code(1'b1);
    found_bypass   = found_code(1'b0);
    strobes_lna    = strobe_count(1'b1);
    strobes_bypass = strobe_count(1'b0);

    check(found_lna == want_lna_code && strobes_lna == 5 + int'(want_extra_lna),
          $sformatf("%s: LNA search found %0d in %0d strobes", label, found_lna,
                    strobes_lna));
    check(found_bypass == want_bypass_code &&
          strobes_bypass == 5 + int'(want_extra_bypass),
          $sformatf("%s: bypass search found %0d in %0d strobes", label,
                    found_bypass, strobes_bypass));
    check(done === 1'b1, $sformatf("%s: done %b", label, done));
    check(gain === 5'(want_gain),
          $sformatf("%s: gain %0d, expected %0d", label, gain, want_gain));
    check(range === want_range,
          $sformatf("%s: range %b, expected %b", label, range, want_range));
    check(pass === want_pass && fail === want_fail,
          $sformatf("%s: pass %b fail %b, expected %b %b", label, pass, fail,
                    want_pass, want_fail));

    // back to receive control
    @(negedge clk);
    en = en_after;
    if (!hold_test)
      test = 1'b0;
    #1;
    check_idle({label, ": after done"});
    cycles(6);
    check_idle({label, ": six cycles after done"});
    check(done === 1'b1 && gain === 5'(want_gain) && pass === want_pass,
          $sformatf("%s: results not held after done", label));
  endtask

  // TEST FALLING DURING A RUN
  // TEST falls in cycle at_cycle of a run, with the clock running or stopped
  // at clock_level first. Every self-test enable must drop at once, EN must
  // keep control of the receive enables, and the run must end with no result.
  task automatic abort_case(input int at_cycle, input bit stop, input bit clock_level,
                            input bit en_during);
    string label;

    label = $sformatf("TEST falls in cycle %0d", at_cycle);
    if (stop)
      label = {label, $sformatf(", clock stopped %0d", clock_level)};
    table_lna    = crossing_table(21);
    table_bypass = crossing_table(8);
    trials       = 0;
    if (test) begin
      @(negedge clk);
      test = 1'b0;
      cycles(4);
    end
    @(negedge clk);
    test = 1'b1;
    cycles(3 + at_cycle);
    check(en_det === 1'b1 && en_term === 1'b1, {label, ": run under way"});

    if (stop) begin
      stop_clock(clock_level);
      #200;
      check(en_det === 1'b1, {label, ": a stopped clock holds the run"});
    end
    en = en_during;
    #1;
    test = 1'b0;
    #1;
    check_idle({label, ": at once"});

    if (stop) begin
      en = !en_during;
      #1;
      check_idle({label, ": EN toggled with the clock stopped"});
      #50;
      en = en_during;
      #1;
      check_idle({label, ": EN back with the clock stopped"});
      #50;
      start_clock();
    end
    cycles(4);
    check_idle({label, ": after the run ended"});
    check(gain === 5'd0 && {done, pass, fail, range} === 4'b0,
          {label, ": no result from an ended run"});
  endtask

  // STIMULUS
  int         case_index;
  string      case_file, case_line;
  int         case_fd, case_fields, case_count;
  bit         case_ok;
  int         xl, xb, g, selector;
  logic [4:0] lo, hi;

  initial begin
    // the schedule above assumes the sequencer's own timing
    check(`SEQUENCER.T_AZ == T_AZ && `SEQUENCER.T_HOLD == T_HOLD &&
          `SEQUENCER.T_WAKE == T_WAKE && `SEQUENCER.T_SETTLE == T_SETTLE &&
          `SEQUENCER.T_SWITCH == T_SWITCH, "timing parameters of the testbench");

    // reset with the clock stopped
    $timeformat(-9, 1, " ns", 0);
    #1;
    rst_n = 1'b0;
    #1;
    count_unknown("in reset");
    check_reset("in reset");
    en = 1'b1;
    #1;
    check_reset("in reset, EN high");
    en = 1'b0;
    #5;
    rst_n = 1'b1;
    #5;
    count_unknown("after reset");
    check_reset("after reset");

    // EN with no clock before any run
    repeat (2) begin
      en = 1'b1;
      #1;
      check_idle("no clock yet, EN rising");
      #20;
      en = 1'b0;
      #1;
      check_idle("no clock yet, EN falling");
      #20;
    end

    start_clock();
    cycles(4);
    check_reset("clock running");

    // every crossing code in both searches
    case_index = 0;
    for (xl = 0; xl < 32; xl++)
      for (xb = 0; xb < 32; xb++) begin
        g = xl > xb ? xl - xb : 0;
        selector = case_index % 6;
        case (selector)
          0: begin lo = 5'(g); hi = 5'(g); end
          1: begin lo = g < 31 ? 5'(g + 1) : 5'd31; hi = 5'd31; end
          2: begin lo = 5'd0; hi = g > 0 ? 5'(g - 1) : 5'd0; end
          3: begin lo = 5'(draw(32)); hi = 5'(draw(32)); end
          4: begin hi = 5'(draw(31)); lo = hi + 5'd1; end
          default: begin lo = 5'd0; hi = 5'd31; end
        endcase
        crossing_case(xl, xb, lo, hi);
        run_case(case_index % 2, case_index % 7 == 3, 1'b0);
        case_index++;
      end

    // every case of the model
    if ($value$plusargs("cases=%s", case_file)) begin
      case_fd = $fopen(case_file, "r");
      check(case_fd != 0, {"case file ", case_file, " opens"});
      if (case_fd != 0) begin
        void'($fgets(case_line, case_fd));
        case_fields = $fscanf(case_fd, " cases %d", case_count);
        check(case_fields == 1 && case_count > 0,
              $sformatf("case file %s holds %0d cases", case_file, case_count));
        for (int i = 0; i < case_count; i++) begin
          model_case(case_fd, i, case_ok);
          check(case_ok, $sformatf("case %0d of %s reads", i, case_file));
          if (!case_ok)
            break;
          if (i % 11 == 5)
            run_case(i % 2, i % 7 == 3, 1'b1, 1'b0, (13 * i) % 70);
          else
            run_case(i % 2, i % 7 == 3, 1'b0);
          model_cases++;
        end
        $fclose(case_fd);
      end
    end

    // out of range
    crossing_case(NEVER, 5, 5'd0, 5'd31);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(20, NEVER, 5'd0, 5'd31);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(NEVER, NEVER, 5'd0, 5'd31);
    run_case(1'b1, 1'b0, 1'b0);
    crossing_case(ALWAYS, ALWAYS, 5'd0, 5'd31);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(20, ALWAYS, 5'd0, 5'd31);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(ALWAYS, 5, 5'd0, 5'd31);
    run_case(1'b1, 1'b0, 1'b0);
    crossing_case(ALWAYS, 0, 5'd0, 5'd31);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(ALWAYS, NEVER, 5'd0, 5'd31);
    run_case(1'b0, 1'b0, 1'b0);

    // limits the wrong way round
    crossing_case(21, 8, 5'd14, 5'd12);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(21, 8, 5'd13, 5'd12);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(21, 8, 5'd14, 5'd13);
    run_case(1'b0, 1'b0, 1'b0);
    crossing_case(21, 8, 5'd31, 5'd0);
    run_case(1'b0, 1'b0, 1'b0);

    // TEST held high after a run
    crossing_case(21, 8, 5'd10, 5'd15);
    run_case(1'b0, 1'b1, 1'b1);
    check(test === 1'b1, "TEST still high after the run");
    cycles(120);
    check_idle("TEST held high after a run");
    check(done === 1'b1 && gain === 5'd13, "results held while TEST is high");
    @(negedge clk);
    test = 1'b0;
    cycles(4);

    // a new run clears the old results
    crossing_case(25, 6, 5'd10, 5'd20);
    run_case(1'b1, 1'b0, 1'b0);

    // EN with the clock stopped low and high
    for (int level = 0; level < 2; level++) begin
      stop_clock(level);
      repeat (2) begin
        en = 1'b1;
        #1;
        check_idle($sformatf("clock stopped %0d, EN rising", level));
        #50;
        en = 1'b0;
        #1;
        check_idle($sformatf("clock stopped %0d, EN falling", level));
        #50;
      end
      start_clock();
      cycles(2);
    end

    // reset during a run
    @(negedge clk);
    table_lna = crossing_table(21);
    table_bypass = crossing_table(8);
    en = 1'b1;
    test = 1'b1;
    cycles(3 + T_AZ + T_HOLD + T_WAKE + SEARCH / 2);
    check(en_st === 1'b1, "run under way before reset");
    #3;
    rst_n = 1'b0;
    #1;
    count_unknown("reset during a run");
    check_reset("reset during a run");
    test = 1'b0;
    cycles(3);
    check_reset("held in reset with the clock running");
    @(negedge clk);
    rst_n = 1'b1;
    cycles(4);
    check_reset("after a reset during a run");
    crossing_case(21, 8, 5'd12, 5'd14);
    run_case(1'b0, 1'b0, 1'b0);

    // TEST falling ends a run, with the clock running or stopped
    abort_case(2, 1'b0, 1'b0, 1'b0);
    abort_case(IN_LNA_SEARCH, 1'b0, 1'b0, 1'b1);
    abort_case(IN_BYPASS_SEARCH, 1'b0, 1'b0, 1'b0);
    crossing_case(21, 8, 5'd12, 5'd14);
    run_case(1'b1, 1'b0, 1'b0);
    abort_case(T_AZ - 2, 1'b1, 1'b0, 1'b0);
    abort_case(IN_LNA_SEARCH + TRIAL, 1'b1, 1'b1, 1'b1);
    abort_case(IN_BYPASS_SEARCH + 2 * TRIAL, 1'b1, 1'b1, 1'b0);
    crossing_case(22, 5, 5'd17, 5'd17);
    run_case(1'b0, 1'b0, 1'b0);

    // TEST low across one clock edge and high again: the run ends with no
    // result, and its new edge came while busy, so no run follows
    for (int at = 0; at < 3; at++) begin
      table_lna    = crossing_table(21);
      table_bypass = crossing_table(8);
      @(negedge clk);
      test = 1'b0;
      cycles(4);
      @(negedge clk);
      test = 1'b1;
      cycles(3 + (at == 0 ? 5 : (at == 1 ? IN_LNA_SEARCH : IN_BYPASS_SEARCH)));
      check(en_det === 1'b1, $sformatf("TEST bounce %0d: run under way", at));
      @(negedge clk);
      test = 1'b0;
      #1;
      check_idle($sformatf("TEST bounce %0d: TEST low", at));
      @(negedge clk);
      test = 1'b1;
      cycles(3);
      check_idle($sformatf("TEST bounce %0d: run ended", at));
      check(gain === 5'd0 && {done, pass, fail, range} === 4'b0,
            $sformatf("TEST bounce %0d: no result", at));
      cycles(100);
      check_idle($sformatf("TEST bounce %0d: no run with TEST held high", at));
    end
    crossing_case(23, 4, 5'd19, 5'd19);
    run_case(1'b1, 1'b0, 1'b0);

    // a TEST edge after reset but before the clock starts
    stop_clock(1'b0);
    test = 1'b0;
    rst_n = 1'b0;
    #5;
    rst_n = 1'b1;
    #20;
    test = 1'b1;
    #40;
    count_unknown("TEST risen, clock not started");
    check_reset("TEST risen, clock not started");
    start_clock();
    crossing_case(24, 9, 5'd15, 5'd15);
    run_case(1'b0, 1'b0, 1'b0, 1'b1);

    // TEST held high through reset starts no run
    @(negedge clk);
    test = 1'b1;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(100);
    check_reset("TEST held high through reset");
    @(negedge clk);
    test = 1'b0;
    cycles(4);
    crossing_case(18, 3, 5'd15, 5'd15);
    run_case(1'b1, 1'b0, 1'b0);

    // TOTALS
    $display("model_cases = %0d", model_cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0)
      $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
