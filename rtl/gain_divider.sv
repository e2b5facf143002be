`timescale 1ns/1ps

// Restoring division of 2^20 by n_ref, four quotient bits per REF cycle. The
// gain register keeps its old value until a division completes.
module gain_divider (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [9:0]  n_ref,
  output logic [15:0] gain,
  output logic        gain_valid,
  output logic        gain_settled
);

  localparam int STEPS_PER_CYCLE = 4;
  localparam int QUOTIENT_BITS = 24;
  localparam logic [QUOTIENT_BITS-1:0] DIVIDEND = 24'd1 << 20;

  logic [9:0]               divisor;
  logic [10:0]              remainder;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [2:0]               cycles_left;
  logic                     dividing;

  logic [10:0]              remainder_next;
  logic [QUOTIENT_BITS-1:0] quotient_next;

  // one cycle of the division
  function automatic logic [10+QUOTIENT_BITS:0] divide_steps(
      input logic [10:0] remainder_in, input logic [QUOTIENT_BITS-1:0] quotient_in,
      input logic [9:0] divisor_in);
    logic [10:0]              partial;
    logic [10:0]              trial;
    logic [QUOTIENT_BITS-1:0] bits;
    partial = remainder_in;
    bits = quotient_in;
    for (int step = 0; step < STEPS_PER_CYCLE; step++) begin
      trial = {partial[9:0], bits[QUOTIENT_BITS-1]};
      bits = bits << 1;
      if (trial >= {1'b0, divisor_in}) begin
        partial = trial - {1'b0, divisor_in};
        bits[0] = 1'b1;
      end else begin
        partial = trial;
      end
    end
    divide_steps = {partial, bits};
  endfunction

  assign {remainder_next, quotient_next} = divide_steps(remainder, quotient, divisor);
  assign gain_settled = gain_valid && !dividing && n_ref == divisor;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      divisor     <= 10'd0;
      remainder   <= 11'd0;
      quotient    <= '0;
      cycles_left <= 3'd0;
      dividing    <= 1'b0;
      gain        <= 16'd0;
      gain_valid  <= 1'b0;
    end else if (n_ref != divisor || !(dividing || gain_valid)) begin
      divisor     <= n_ref;
      remainder   <= 11'd0;
      quotient    <= DIVIDEND;
      cycles_left <= 3'(QUOTIENT_BITS / STEPS_PER_CYCLE);
      dividing    <= 1'b1;
    end else if (dividing) begin
      remainder   <= remainder_next;
      quotient    <= quotient_next;
      cycles_left <= cycles_left - 3'd1;
      if (cycles_left == 3'd1) begin
        dividing   <= 1'b0;
        gain_valid <= 1'b1;
        gain       <= (quotient_next > 24'hFFFF) ? 16'hFFFF : quotient_next[15:0];
      end
    end

endmodule
