`timescale 1ns/1ps

module tdc_decode (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic [6:0]         gro_state,
  input  logic [5:0]         gro_count_a,
  input  logic [5:0]         gro_count_b,
  input  logic               tdc_sign,
  input  logic               tdc_busy,
  input  logic               take,
  input  logic [15:0]        gain,
  output logic [3:0]         ring_phase,
  output logic [9:0]         position,
  output logic [9:0]         stages,
  output logic signed [17:0] phase_error,
  output logic               sample_sign,
  output logic               sample_busy
);

  // s0..s6 after tdc_reset, bit i is s_i
  localparam logic [6:0] RING_RESET = 7'b0101010;
  localparam int RING_MODULUS = 896;
  localparam logic signed [17:0] BUSY_ERROR = 18'sd512;

  logic [6:0]  state_q;
  logic [5:0]  count_a_q;
  logic [5:0]  count_b_q;
  logic [9:0]  previous;

  logic [5:0]  cycles;
  logic [10:0] difference;
  logic signed [10:0] stages_signed;
  logic signed [27:0] product;

  // sample on the falling edge
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state_q     <= RING_RESET;
      count_a_q   <= 6'd0;
      count_b_q   <= 6'd0;
      sample_sign <= 1'b0;
      sample_busy <= 1'b0;
    end else begin
      state_q     <= gro_state;
      count_a_q   <= gro_count_a;
      count_b_q   <= gro_count_b;
      sample_sign <= tdc_sign;
      sample_busy <= tdc_busy;
    end

  // ring phase from the stages that moved since reset
  function automatic logic [3:0] phase_of(input logic [6:0] state);
    logic [6:0] flipped;
    logic [2:0] ones;
    flipped = state ^ RING_RESET;
    ones = 3'd0;
    for (int stage = 0; stage < 7; stage++)
      ones = ones + {2'd0, flipped[stage]};
    if (flipped[0])
      phase_of = {1'b0, ones};
    else if (ones == 3'd0)
      phase_of = 4'd0;
    else
      phase_of = 4'd14 - {1'b0, ones};
  endfunction

  assign ring_phase = phase_of(state_q);

  // cumulative position, each counter read far from its own edge
  assign cycles = (ring_phase >= 4'd4 && ring_phase <= 4'd10) ? count_a_q - 6'd1
                : (ring_phase >= 4'd11) ? count_b_q - 6'd1
                : count_b_q;
  assign position = 10'(cycles * 10'd14) + {6'd0, ring_phase};

  // stage count of the window and the scaled phase error
  assign difference = {1'b0, position} - {1'b0, previous};
  assign stages = difference[10] ? 10'(difference + 11'(RING_MODULUS)) : difference[9:0];
  assign stages_signed = sample_sign ? $signed({1'b0, stages}) : -$signed({1'b0, stages});
  assign product = stages_signed * $signed({1'b0, gain});
  assign phase_error = sample_busy ? BUSY_ERROR : product[27:10];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      previous <= 10'd0;
    else if (take)
      previous <= position;

endmodule
