`timescale 1ns/1ps

// Placeholder: lock detection is not implemented yet, so LOCK and CODES_VALID
// stay low and the normal gains are used throughout.
module lock_detect (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               update,
  input  logic signed [18:0] error,
  output logic               lock,
  output logic               loss,
  output logic               codes_valid,
  output logic               acquire
);

  assign lock        = 1'b0;
  assign loss        = 1'b0;
  assign codes_valid = 1'b0;
  assign acquire     = 1'b0;

endmodule
