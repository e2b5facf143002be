`timescale 1ns/1ps

module gain_scale (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [14:0] gain_difference,
  input  logic [9:0]         gain_target,
  output logic [7:0]         scale,
  output logic [11:0]        preload_factor,
  output logic               busy
);

  localparam logic [7:0] SCALE_UNITY = 8'd64;
  localparam logic [19:0] SCALE_MIN = 20'd16;
  localparam logic [19:0] SCALE_MAX = 20'd255;
  localparam logic [19:0] FACTOR_MAX = 20'd4095;

  logic [13:0] divisor;
  logic [19:0] scale_dividend;
  logic [19:0] factor_dividend;
  logic [19:0] scale_quotient;
  logic [19:0] factor_quotient;
  logic        scale_busy;
  logic        factor_busy;
  logic        finishing;

  // D4 sums four readings, so 64 * target / D becomes 256 * target / D4, and a preload of
  // drift * 256 / D4 codes becomes drift * 2^18 / D4 integrator LSB. The factor saturates at
  // 12 bits, which only a D4 under 64 exceeds.
  assign divisor = gain_difference[13:0];
  assign scale_dividend = {2'd0, gain_target, 8'd0} + 20'(divisor >> 1);
  assign factor_dividend = (20'd1 << 18) + 20'(divisor >> 1);

  restoring_divider scale_division (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (start),
    .dividend (scale_dividend),
    .divisor  (divisor),
    .quotient (scale_quotient),
    .busy     (scale_busy)
  );

  restoring_divider factor_division (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (start),
    .dividend (factor_dividend),
    .divisor  (divisor),
    .quotient (factor_quotient),
    .busy     (factor_busy)
  );

  assign busy = start || scale_busy || factor_busy || finishing;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      scale          <= SCALE_UNITY;
      preload_factor <= 12'd0;
      finishing      <= 1'b0;
    end else begin
      finishing <= scale_busy && !start;
      if (finishing && !scale_busy) begin
        scale          <= (scale_quotient < SCALE_MIN) ? SCALE_MIN[7:0]
                        : (scale_quotient > SCALE_MAX) ? SCALE_MAX[7:0] : scale_quotient[7:0];
        preload_factor <= (factor_quotient > FACTOR_MAX) ? FACTOR_MAX[11:0] : factor_quotient[11:0];
      end
    end

endmodule
