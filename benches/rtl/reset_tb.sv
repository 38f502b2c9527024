`timescale 1ns / 1ps

// Reset test of dowtune_cal: no output may be unknown once rst_n is asserted
module dowtune_cal_reset_tb;

  localparam real PERIOD = 4000.0;
  localparam int  AFTER_DONE = 40;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       range_high = 1'b0;
  logic       cmp;
  logic       preset, park, chop, strobe, rep_rng, pd_rep, half, quarter, eighth, cal_done;
  logic [5:0] code;

  dowtune_cal dut (.*);

  dowtune_replica_model #(.PERIOD_NS(PERIOD)) replica (
      .preset, .park, .chop, .strobe, .rep_rng, .pd_rep, .half, .quarter, .eighth, .code, .cmp);

  int done_edge;
  int samples = 0;
  int unknown_outputs = 0;
  int reported = 0;

  // Each output is one count, whichever of its bits is X or Z
  task automatic sample(input string when);
    logic [10:0] unknown;
    unknown = {(^preset) === 1'bx, (^park) === 1'bx, (^chop) === 1'bx, (^strobe) === 1'bx,
               (^rep_rng) === 1'bx, (^pd_rep) === 1'bx, (^half) === 1'bx, (^quarter) === 1'bx,
               (^eighth) === 1'bx, (^cal_done) === 1'bx, (^code) === 1'bx};
    samples++;
    for (int index = 0; index < 11; index++) begin
      if (unknown[index]) begin
        unknown_outputs++;
        if (reported < 20)
          $display("UNKNOWN at %t (%s): preset %b park %b chop %b strobe %b rep_rng %b pd_rep %b half %b quarter %b eighth %b cal_done %b code %b",
                   $realtime, when, preset, park, chop, strobe, rep_rng, pd_rep, half, quarter, eighth, cal_done, code);
        reported++;
      end
    end
  endtask

  // Clock, sampled a quarter period after each of its edges
  bit running = 1'b1;
  bit watching = 1'b0;
  always begin
    #(PERIOD / 2);
    if (running) clk = !clk;
  end
  always @(clk) if (watching) begin
    #(PERIOD / 4);
    sample(clk ? "clock high" : "clock low");
  end

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // Rising edges after release where rst_n falls: at once, in the 25 kHz search, in the 100 kHz search
  int restart[3] = '{0, 40, 75};

  initial begin
    if (!$value$plusargs("done=%d", done_edge)) $fatal(1, "plusarg done is needed");
    $timeformat(-6, 3, " us", 0);
    replica.target25  = 50.35;
    replica.target100 = 80.7;

    // Power-up: every flop unknown, then rst_n falls with the clock running
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    sample("reset asserted");
    wait_edges(3);
    release_reset();
    wait_edges(done_edge + AFTER_DONE);

    // Range pin with the clock stopped
    @(negedge clk);
    running = 1'b0;
    watching = 1'b0;
    repeat (4) begin
      #(PERIOD);
      range_high = !range_high;
      #5;
      sample("range pin, clock stopped");
    end
    running = 1'b1;
    watching = 1'b1;

    // A fresh start, reset pulsed in each search, then a whole calibration
    foreach (restart[i]) begin
      wait_edges(restart[i]);
      #(PERIOD * 0.3);
      rst_n = 1'b0;
      #1;
      sample("reset pulsed");
      wait_edges(2);
      release_reset();
    end
    wait_edges(done_edge + AFTER_DONE);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
