`timescale 1ns/1ps

module pi_filter (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               preset,
  input  logic               update,
  input  logic signed [18:0] error,
  input  logic [3:0]         kp_shift_a,
  input  logic [3:0]         kp_shift_b,
  input  logic [3:0]         ki_shift_c,
  input  logic [3:0]         ki_shift_d,
  input  logic [8:0]         fine_preset,
  output logic [8:0]         fine_next,
  output logic [18:0]        integrator
);

  // integrator and sums carry 10 fractional bits
  localparam logic signed [31:0] INTEGRATOR_MAX = (32'sd1 <<< 19) - 32'sd1;
  localparam logic signed [31:0] HALF = 32'sd512;

  logic signed [31:0] error_fixed;
  logic signed [31:0] proportional;
  logic signed [31:0] integral_step;
  logic signed [31:0] held_code;
  logic signed [31:0] integral_sum;
  logic signed [31:0] integrator_next;
  logic signed [31:0] fine_sum;
  logic signed [31:0] fine_rounded;

  // a shift field of 0 turns its term off
  function automatic logic signed [31:0] shifted(input logic signed [31:0] value, input logic [3:0] shift);
    shifted = (shift == 4'd0) ? 32'sd0 : (value >>> shift);
  endfunction

  always_comb begin
    error_fixed = 32'(error) <<< 10;
    proportional = shifted(error_fixed, kp_shift_a) + shifted(error_fixed, kp_shift_b);
    integral_step = shifted(error_fixed, ki_shift_c) + shifted(error_fixed, ki_shift_d);

    // the integrator stops while the output sits beyond a rail in the step's direction,
    // so a long excursion does not wind it up past the code range
    held_code = ($signed({13'd0, integrator}) + proportional + HALF) >>> 10;
    if ((held_code < 32'sd0 && integral_step < 32'sd0) || (held_code > 32'sd511 && integral_step > 32'sd0))
      integral_step = 32'sd0;

    // saturating integrator
    integral_sum = $signed({13'd0, integrator}) + integral_step;
    if (integral_sum < 32'sd0)
      integrator_next = 32'sd0;
    else if (integral_sum > INTEGRATOR_MAX)
      integrator_next = INTEGRATOR_MAX;
    else
      integrator_next = integral_sum;

    // round half up, then clamp to the code range
    fine_sum = integrator_next + proportional + HALF;
    fine_rounded = fine_sum >>> 10;
  end

  assign fine_next = (fine_rounded < 32'sd0) ? 9'd0
                   : (fine_rounded > 32'sd511) ? 9'd511
                   : fine_rounded[8:0];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      integrator <= 19'd0;
    else if (preset)
      integrator <= {fine_preset, 10'd0};
    else if (update)
      integrator <= integrator_next[18:0];

endmodule
