`timescale 1ns/1ps

module tdc_decode (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic [6:0]         gro_state,
  input  logic [5:0]         gro_count,
  input  logic               tdc_sign,
  input  logic               tdc_busy,
  input  logic               take,
  input  logic               busy_signed,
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
  logic [5:0]  count_q;
  logic [9:0]  previous;

  logic [6:0]  flipped;
  logic [2:0]  moved;
  logic        counted;
  logic [4:0]  shifted;
  logic [3:0]  offset;
  logic signed [11:0] cumulative;
  logic [10:0] difference;
  logic signed [10:0] stages_signed;
  logic signed [27:0] product;

  // sample on the falling edge
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state_q     <= RING_RESET;
      count_q     <= 6'd0;
      sample_sign <= 1'b0;
      sample_busy <= 1'b0;
    end else begin
      state_q     <= gro_state;
      count_q     <= gro_count;
      sample_sign <= tdc_sign;
      sample_busy <= tdc_busy;
    end

  // ring phase from s1..s6; s0 only picks the half of the counted cycle, as the count agrees with it
  assign flipped = state_q ^ RING_RESET;
  assign counted = flipped[0];

  always_comb begin
    moved = 3'd0;
    for (int stage = 1; stage < 7; stage++)
      moved = moved + {2'd0, flipped[stage]};
    if (flipped[1] && !flipped[6])
      ring_phase = 4'd1 + {1'b0, moved};
    else if (!flipped[1] && flipped[6])
      ring_phase = 4'd14 - {1'b0, moved};
    else if (flipped[1])
      ring_phase = counted ? 4'd7 : 4'd8;
    else
      ring_phase = counted ? 4'd1 : 4'd0;
  end

  // cumulative position: the phase placed in the half cycle that s0's tap and the count give
  assign shifted = {1'b0, ring_phase} + (counted ? 5'd3 : 5'd10);
  assign offset = (shifted >= 5'd14) ? 4'(shifted - 5'd14) : shifted[3:0];
  assign cumulative = $signed({2'd0, 10'(count_q * 10'd14)}) + $signed({8'd0, offset})
                    - (counted ? 12'sd17 : 12'sd10);
  assign position = (cumulative < 0) ? 10'(cumulative + 12'sd896) : cumulative[9:0];

  // stage count of the window and the scaled phase error
  assign difference = {1'b0, position} - {1'b0, previous};
  assign stages = difference[10] ? 10'(difference + 11'(RING_MODULUS)) : difference[9:0];
  assign stages_signed = sample_sign ? $signed({1'b0, stages}) : -$signed({1'b0, stages});
  assign product = stages_signed * $signed({1'b0, gain});
  // SIGN is DIV sampled by REF, so a busy window that DIV opened before the sample reads early
  // when busy_signed is set; without it every busy reading counts as late
  assign phase_error = !sample_busy ? product[27:10]
                     : (busy_signed && !sample_sign) ? -BUSY_ERROR : BUSY_ERROR;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      previous <= 10'd0;
    else if (take)
      previous <= position;

endmodule
