`timescale 1ns/1ps

module restoring_divider #(
  parameter int DIVIDEND_BITS = 20,
  parameter int DIVISOR_BITS = 14,
  parameter int STEPS_PER_CYCLE = 4
) (
  input  logic                     ref_clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [DIVIDEND_BITS-1:0] dividend,
  input  logic [DIVISOR_BITS-1:0]  divisor,
  output logic [DIVIDEND_BITS-1:0] quotient,
  output logic                     busy
);

  // DIVIDEND_BITS must be a multiple of STEPS_PER_CYCLE
  localparam int CYCLES = DIVIDEND_BITS / STEPS_PER_CYCLE;

  logic [DIVISOR_BITS-1:0]  divisor_held;
  logic [DIVISOR_BITS:0]    remainder;
  logic [DIVIDEND_BITS-1:0] bits;
  logic [5:0]               cycles_left;
  logic [DIVISOR_BITS:0]    remainder_next;
  logic [DIVIDEND_BITS-1:0] bits_next;

  always_comb begin
    logic [DIVISOR_BITS:0] trial;
    remainder_next = remainder;
    bits_next = bits;
    for (int step = 0; step < STEPS_PER_CYCLE; step++) begin
      trial = {remainder_next[DIVISOR_BITS-1:0], bits_next[DIVIDEND_BITS-1]};
      bits_next = bits_next << 1;
      if (trial >= {1'b0, divisor_held}) begin
        remainder_next = trial - {1'b0, divisor_held};
        bits_next[0] = 1'b1;
      end else begin
        remainder_next = trial;
      end
    end
  end

  assign busy = cycles_left != 6'd0;
  assign quotient = bits;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      divisor_held <= '0;
      remainder    <= '0;
      bits         <= '0;
      cycles_left  <= 6'd0;
    end else if (start) begin
      divisor_held <= divisor;
      remainder    <= '0;
      bits         <= dividend;
      cycles_left  <= 6'(CYCLES);
    end else if (busy) begin
      remainder   <= remainder_next;
      bits        <= bits_next;
      cycles_left <= cycles_left - 6'd1;
    end

endmodule
