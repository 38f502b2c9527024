`timescale 1ns / 1ps

// Self-checking testbench of dowtune_cal around the behavioural replica
module dowtune_cal_tb;

  localparam real PERIOD = 4000.0;
  localparam int  AFTER_DONE = 30;
  localparam int  SETTINGS = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       range_high = 1'b0;
  logic       cmp;
  logic       preset, park, chop, strobe, rep_rng, pd_rep, half, quarter, eighth, cal_done;
  logic [5:0] code;

  dowtune_cal dut (.*);

  dowtune_replica_model #(.PERIOD_NS(PERIOD)) replica (
      .preset, .park, .chop, .strobe, .rep_rng, .pd_rep, .half, .quarter, .eighth, .code, .cmp);

  // Timing of the calibration benches, given as plusargs
  int first_strobe25, first_strobe100, done_edge, phases, bits;

  int failures = 0;
  int checks = 0;
  int reported = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (reported < 40) $display("FAIL at %t: %s", $realtime, what);
      reported++;
    end
  endtask

  // Clock
  bit running = 1'b0;
  always begin
    #(PERIOD / 2);
    if (running) clk = !clk;
  end

  // Rising edges since the last release of rst_n
  int edges = 0;
  always @(posedge clk) if (rst_n) edges = edges + 1;

  // cal_done, eighth and strobe since the last release
  int done_rises = 0, done_falls = 0, done_at = -1;
  int eighth_rises = 0, eighth_falls = 0, eighth_at = -1;
  int strobe_count = 0;

  always @(posedge cal_done) if (rst_n) begin
    done_rises++;
    done_at = edges;
  end
  always @(negedge cal_done) if (rst_n) done_falls++;

  always @(posedge eighth) if (rst_n) begin
    eighth_rises++;
    eighth_at = edges;
  end
  always @(negedge eighth) if (rst_n) eighth_falls++;

  always @(posedge strobe) if (rst_n) begin : strobe_check
    int trial;
    int expected;
    int shown;
    trial = strobe_count;
    strobe_count++;
    expected = trial < bits ? first_strobe25 + phases * trial : first_strobe100 + phases * (trial - bits);
    check(trial < 2 * bits, $sformatf("strobe %0d of one calibration, more than %0d", trial + 1, 2 * bits));
    check(edges == expected, $sformatf("strobe %0d after rising edge %0d, expected %0d", trial, edges, expected));
    check(rep_rng === (trial >= bits), $sformatf("rep_rng %b at strobe %0d", rep_rng, trial));
    check(pd_rep === 1'b0 && eighth === 1'b0 && cal_done === 1'b0,
          $sformatf("pd_rep %b, eighth %b, cal_done %b at strobe %0d", pd_rep, eighth, cal_done, trial));
    shown = trial_setting(trial < bits ? replica.target25 : replica.target100, bits - 1 - trial % bits);
    check({code, half, quarter} === 8'(shown),
          $sformatf("strobe %0d shows code %0d half %b quarter %b, expected code %0d half %0d quarter %0d",
                    trial, code, half, quarter, shown >> 2, shown >> 1 & 1, shown & 1));
  end

  // In some runs the range pin takes a pseudo-random level at each falling edge of the search
  bit   toggle_range = 1'b0;
  int   toggle_state = 1;
  always @(negedge clk) if (toggle_range) begin
    toggle_state = (toggle_state * 1103515245 + 12345) & 32'h7fffffff;
    range_high = toggle_state[16];
  end

  // Settings count quarter steps and targets half steps
  function automatic int stored_setting(input real target);
    if (target < 0.0) return 0;
    if (2.0 * target >= SETTINGS - 1) return SETTINGS - 1;
    return int'($floor(2.0 * target));
  endfunction

  // Bits above the one on trial as the search will have decided them, and the trial bit set
  function automatic int trial_setting(input real target, input int position);
    int above;
    above = stored_setting(target) >> (position + 1) << (position + 1);
    return above | (1 << position);
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(PERIOD / 4);
    edges = 0;
    done_rises = 0;
    done_falls = 0;
    done_at = -1;
    eighth_rises = 0;
    eighth_falls = 0;
    eighth_at = -1;
    strobe_count = 0;
    rst_n = 1'b1;
  endtask

  // Asserted away from any clock edge, held over three edges
  task automatic pulse_reset();
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #1;
    check(cal_done === 1'b0 && strobe === 1'b0 && pd_rep === 1'b0 && eighth === 1'b0,
          $sformatf("cal_done %b, strobe %b, pd_rep %b, eighth %b in reset", cal_done, strobe, pd_rep, eighth));
    wait_edges(3);
    release_reset();
  endtask

  // The stored setting of each range drives code, half and quarter with the clock stopped
  task automatic check_settings(input real target25, input real target100, input string run);
    int expected;
    @(negedge clk);
    running = 1'b0;
    #(PERIOD);
    for (int step = 0; step < 4; step++) begin
      range_high = step[0];
      #5;
      expected = stored_setting(range_high ? target100 : target25);
      check({code, half, quarter} === 8'(expected),
            $sformatf("%s: range_high %b gives code %0d half %b quarter %b, expected code %0d half %0d quarter %0d",
                      run, range_high, code, half, quarter, expected >> 2, expected >> 1 & 1, expected & 1));
      check(eighth === 1'b1 && pd_rep === 1'b1 && cal_done === 1'b1,
            $sformatf("%s: eighth %b, pd_rep %b, cal_done %b with the clock stopped", run, eighth, pd_rep, cal_done));
    end
    running = 1'b1;
  endtask

  // One calibration from reset; a restart, if any, comes restart_edges rising edges after release
  task automatic calibrate(input real target25, input real target100, input int restart_edges,
                           input bit toggle, input string run);
    replica.target25  = target25;
    replica.target100 = target100;
    pulse_reset();
    if (restart_edges > 0) begin
      wait_edges(restart_edges);
      pulse_reset();
    end

    toggle_range = toggle;
    wait_edges(done_edge + AFTER_DONE);
    toggle_range = 1'b0;

    check(done_rises == 1, $sformatf("%s: cal_done rose %0d times", run, done_rises));
    check(done_falls == 0, $sformatf("%s: cal_done fell %0d times", run, done_falls));
    check(done_at == done_edge, $sformatf("%s: cal_done rose at edge %0d, expected %0d", run, done_at, done_edge));
    check(eighth_rises == 1 && eighth_falls == 0 && eighth_at == done_edge,
          $sformatf("%s: eighth rose %0d times, fell %0d times, last at edge %0d", run, eighth_rises, eighth_falls,
                    eighth_at));
    check(strobe_count == 2 * bits, $sformatf("%s: %0d strobes, expected %0d", run, strobe_count, 2 * bits));
    check(cal_done === 1'b1 && eighth === 1'b1 && strobe === 1'b0,
          $sformatf("%s: cal_done %b, eighth %b, strobe %b at the end", run, cal_done, eighth, strobe));
    check_settings(target25, target100, run);
  endtask

  // Rising edges after release where rst_n is pulsed again
  int restart[22] = '{5, 20, 21, 27, 33, 44, 52, 56, 58, 60, 61, 63, 64, 66, 73, 85, 92, 98, 100, 102, 103, 104};

  initial begin
    int required;
    required = 0;
    required += $value$plusargs("strobe25=%d", first_strobe25);
    required += $value$plusargs("strobe100=%d", first_strobe100);
    required += $value$plusargs("done=%d", done_edge);
    required += $value$plusargs("phases=%d", phases);
    required += $value$plusargs("bits=%d", bits);
    if (required != 5) $fatal(1, "plusargs strobe25, strobe100, done, phases and bits are needed");
    $timeformat(-6, 3, " us", 0);

    running = 1'b1;
    rst_n = 1'b0;
    wait_edges(3);
    release_reset();

    // Every setting in each range, a third and two thirds of the way into its quarter step
    for (int setting = 0; setting < SETTINGS; setting++)
      calibrate((setting + 0.35) / 2.0, (SETTINGS - 1 - setting + 0.7) / 2.0, 0, setting % 4 == 1,
                $sformatf("setting %0d", setting));

    // Targets beyond either end
    calibrate(-3.2, 140.5, 0, 1'b0, "below and above the span");
    calibrate(150.2, -0.6, 0, 1'b0, "above and below the span");

    // Restarts in the warm-up, each search, the gap and at cal_done, at several phases of a trial
    foreach (restart[i])
      calibrate(20.15 + 5.1 * i, 118.45 - 4.7 * i, restart[i], i % 2, $sformatf("restart at edge %0d", restart[i]));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
