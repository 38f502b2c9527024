`timescale 1ns / 1ps

// Power-up calibration of the Dowtune filter. After rst_n is released we wait WARM_PERIODS clk
// periods for the replica to settle, then run an eight-bit successive-approximation search for the
// 25 kHz range and, after a short gap, for the 100 kHz range, one five-period replica trial per
// bit: the six DAC bits, then the half-step and the quarter-step units. Once both settings are
// stored, the replica is powered down, cal_done and the eighth-step unit are turned on, and the
// setting of the present range pin reaches tune_dac through a mux, so a range change needs no
// clock.
module dowtune_cal #(
    parameter int WARM_PERIODS = 20,
    parameter int GAP_PERIODS  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_high,
    input  logic       cmp,
    output logic       preset,
    output logic       park,
    output logic       chop,
    output logic       strobe,
    output logic       rep_rng,
    output logic       pd_rep,
    output logic       half,
    output logic       quarter,
    output logic       eighth,
    output logic       cal_done,
    output logic [5:0] code
);

  typedef enum logic [1:0] {
    WARM,
    TRIAL,
    GAP,
    DONE
  } state_t;

  state_t      state;
  logic [5:0]  count;
  logic [2:0]  phase;
  logic [2:0]  bit_index;
  logic        range_100;
  logic [7:0]  result;
  logic [7:0]  setting25;
  logic [7:0]  setting100;

  // Setting bits 1 and 0 are the half-step and quarter-step units, below the DAC's six bits
  logic [7:0]  trial_setting;
  logic [7:0]  decided;
  logic [7:0]  stored;

  assign trial_setting = result | (8'b1 << bit_index);

  // Comparator high means the replica integrated past zero, so Gm is above target: drop the bit
  assign decided = cmp ? result : trial_setting;

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= WARM;
      count      <= '0;
      phase      <= '0;
      bit_index  <= 3'd7;
      range_100  <= 1'b0;
      result     <= '0;
      setting25  <= '0;
      setting100 <= '0;
    end else begin
      case (state)
        WARM: begin
          if (count == 6'(WARM_PERIODS - 1)) begin
            state <= TRIAL;
            count <= '0;
          end else begin
            count <= count + 6'd1;
          end
        end

        TRIAL: begin
          if (phase != 3'd4) begin
            phase <= phase + 3'd1;
          end else begin
            phase <= '0;
            if (bit_index != 3'd0) begin
              result    <= decided;
              bit_index <= bit_index - 3'd1;
            end else if (!range_100) begin
              setting25 <= decided;
              result    <= '0;
              bit_index <= 3'd7;
              range_100 <= 1'b1;
              state     <= GAP;
            end else begin
              setting100 <= decided;
              state      <= DONE;
            end
          end
        end

        GAP: begin
          if (count == 6'(GAP_PERIODS - 1)) begin
            state <= TRIAL;
            count <= '0;
          end else begin
            count <= count + 6'd1;
          end
        end

        default: state <= DONE;
      endcase
    end
  end

  // Switch controls, registered so that no decode glitch reaches the replica
  logic preset_next, park_next, chop_next;

  always_comb begin
    preset_next = 1'b0;
    park_next   = 1'b1;
    chop_next   = 1'b0;
    if (state == TRIAL) begin
      case (phase)
        3'd4:    begin preset_next = 1'b1; end
        3'd0:    begin park_next = 1'b0; end
        3'd1:    begin chop_next = 1'b1; end
        3'd2:    begin chop_next = 1'b1; park_next = 1'b0; end
        default: begin chop_next = 1'b1; end
      endcase
      // The last trial of the 100 kHz range presets nothing after it
      if (phase == 3'd4 && bit_index == 3'd0 && range_100) preset_next = 1'b0;
      // A new range starts from the gap, which presets on its own
      if (phase == 3'd4 && bit_index == 3'd0 && !range_100) preset_next = 1'b0;
    end else if ((state == WARM && count == 6'(WARM_PERIODS - 1)) ||
                 (state == GAP && count == 6'(GAP_PERIODS - 1))) begin
      preset_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset <= 1'b0;
      park   <= 1'b1;
      chop   <= 1'b0;
    end else begin
      preset <= preset_next;
      park   <= park_next;
      chop   <= chop_next;
    end
  end

  // Strobe rises half a period into the fifth period, after the parked outputs have settled
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe <= 1'b0;
    else strobe <= (state == TRIAL) && (phase == 3'd4);
  end

  assign rep_rng  = range_100 && (state != DONE);
  assign pd_rep   = (state == DONE);
  assign eighth   = (state == DONE);
  assign cal_done = (state == DONE);

  // Stored setting follows the range pin once both are held
  assign stored = (state == DONE) ? (range_high ? setting100 : setting25) : trial_setting;
  assign code    = stored[7:2];
  assign half    = stored[1];
  assign quarter = stored[0];

endmodule
