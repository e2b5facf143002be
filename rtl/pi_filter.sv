`timescale 1ns/1ps

module pi_filter (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic [8:0]         load_code,
  input  logic               preload,
  input  logic signed [31:0] preload_step,
  input  logic               update,
  input  logic signed [18:0] error,
  input  logic [3:0]         kp_shift_a,
  input  logic [3:0]         kp_shift_b,
  input  logic [3:0]         ki_shift_c,
  input  logic [3:0]         ki_shift_d,
  input  logic [1:0]         kp_boost,
  input  logic [1:0]         ki_boost,
  output logic [8:0]         fine_next,
  output logic [8:0]         fine_held,
  output logic [8:0]         fine_preloaded,
  output logic [18:0]        integrator
);

  // integrator and sums carry 10 fractional bits
  localparam logic signed [31:0] INTEGRATOR_MAX = (32'sd1 <<< 19) - 32'sd1;
  localparam logic signed [31:0] HALF = 32'sd512;

  logic signed [31:0] error_fixed;
  logic signed [31:0] proportional;
  logic signed [31:0] integral_step;
  logic signed [31:0] held_code;
  logic signed [31:0] integrator_next;
  logic signed [31:0] preloaded;

  // a shift field of 0 turns its term off
  function automatic logic signed [31:0] shifted(input logic signed [31:0] value, input logic [3:0] shift);
    shifted = (shift == 4'd0) ? 32'sd0 : (value >>> shift);
  endfunction

  function automatic logic signed [31:0] saturated(input logic signed [31:0] value);
    saturated = (value < 32'sd0) ? 32'sd0 : (value > INTEGRATOR_MAX) ? INTEGRATOR_MAX : value;
  endfunction

  // round half up, then clamp to the code range
  function automatic logic [8:0] code_of(input logic signed [31:0] value);
    logic signed [31:0] rounded;
    rounded = (value + HALF) >>> 10;
    code_of = (rounded < 32'sd0) ? 9'd0 : (rounded > 32'sd511) ? 9'd511 : rounded[8:0];
  endfunction

  always_comb begin
    error_fixed = 32'(error) <<< 10;
    proportional = (shifted(error_fixed, kp_shift_a) + shifted(error_fixed, kp_shift_b)) <<< kp_boost;
    integral_step = (shifted(error_fixed, ki_shift_c) + shifted(error_fixed, ki_shift_d)) <<< ki_boost;

    // the integrator stops while the output sits beyond a rail in the step's direction,
    // so a long excursion does not wind it up past the code range
    held_code = ($signed({13'd0, integrator}) + proportional + HALF) >>> 10;
    if ((held_code < 32'sd0 && integral_step < 32'sd0) || (held_code > 32'sd511 && integral_step > 32'sd0))
      integral_step = 32'sd0;

    integrator_next = saturated($signed({13'd0, integrator}) + integral_step);
    preloaded = saturated($signed({13'd0, integrator}) + preload_step);
  end

  assign fine_next = code_of(integrator_next + proportional);
  assign fine_held = code_of($signed({13'd0, integrator}));
  assign fine_preloaded = code_of(preloaded);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      integrator <= 19'd0;
    else if (load)
      integrator <= {load_code, 10'd0};
    else if (preload)
      integrator <= preloaded[18:0];
    else if (update)
      integrator <= integrator_next[18:0];

endmodule
