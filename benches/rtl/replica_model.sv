`timescale 1ns / 1ps

// Behavioural replica integrator and StrongARM for the logic's testbenches
module dowtune_replica_model #(
    parameter real PERIOD_NS = 4000.0,
    parameter real STEP      = 0.012,
    parameter real OFFSET    = 0.2
) (
    input  logic       preset,
    input  logic       park,
    input  logic       chop,
    input  logic       strobe,
    input  logic       rep_rng,
    input  logic       pd_rep,
    input  logic       half,
    input  logic       quarter,
    input  logic       eighth,
    input  logic [5:0] code,
    output logic       cmp
);

  // Targets in half steps, one for each C_R, set by the testbench
  real target25  = 0.0;
  real target100 = 0.0;

  // V_o in units of V_REF. Preset gives -1 and each one-period window adds Gm/(2*Gm_target), so
  // V_o = -1 + Gm/Gm_target at the strobe, as in sign(V_o) = sign(Gm - C_R/(2*a*T)).
  real      v_out = 0.0;
  bit       known = 1'b0;
  bit       straight_done = 1'b0;
  bit       crossed_done = 1'b0;
  realtime  last = 0;

  // Controls as they were since the last update
  logic       preset_held, park_held, chop_held, rep_rng_held, pd_rep_held;
  logic       half_held, quarter_held, eighth_held;
  logic [5:0] code_held;

  initial cmp = 1'bx;

  // Gm rises by STEP a half step of the setting
  function automatic real gm(input real setting);
    return 1.0 + STEP * setting;
  endfunction

  function automatic real setting_of(input logic [5:0] code_in, input logic half_in, input logic quarter_in,
                                     input logic eighth_in);
    return 2.0 * code_in + half_in + 0.5 * quarter_in + 0.25 * eighth_in;
  endfunction

  task automatic integrate_to_now();
    real  width;
    real  rate;
    logic controls_known;
    width = $realtime - last;
    // Icarus 13 can call a known concatenation unknown in $isunknown, so the reduction is used
    controls_known = (^{preset_held, park_held, chop_held, rep_rng_held, pd_rep_held, half_held,
                        quarter_held, eighth_held, code_held}) !== 1'bx;
    if (!controls_known) begin
      known = 1'b0;
    end else if (preset_held) begin
      v_out = -1.0;
      known = 1'b1;
      straight_done = 1'b0;
      crossed_done  = 1'b0;
    end else if (!park_held && !pd_rep_held && width > 0.0) begin
      // The cell's own offset reverses with the choppers, the signal does not
      rate = gm(setting_of(code_held, half_held, quarter_held, eighth_held)) /
             gm(rep_rng_held ? target100 : target25) + (chop_held ? -OFFSET : OFFSET);
      v_out = v_out + rate * width / (2.0 * PERIOD_NS);
      if (chop_held) crossed_done = 1'b1;
      else straight_done = 1'b1;
    end
    last = $realtime;
  endtask

  always @(preset, park, chop, rep_rng, pd_rep, half, quarter, eighth, code) begin
    integrate_to_now();
    preset_held  = preset;
    park_held    = park;
    chop_held    = chop;
    rep_rng_held = rep_rng;
    pd_rep_held  = pd_rep;
    half_held    = half;
    quarter_held = quarter;
    eighth_held  = eighth;
    code_held    = code;
    if (preset === 1'b1) begin
      v_out = -1.0;
      known = 1'b1;
      straight_done = 1'b0;
      crossed_done  = 1'b0;
    end
  end

  // The output latch holds the last decision. A strobe outside the hold, before both windows or
  // with the replica off gives an unknown decision.
  always @(posedge strobe) begin
    integrate_to_now();
    if (known && straight_done && crossed_done && park === 1'b1 && preset === 1'b0 && pd_rep === 1'b0)
      cmp <= #20 (v_out > 0.0);
    else
      cmp <= #20 1'bx;
  end

endmodule
