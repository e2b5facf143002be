`timescale 1ns/1ps

// Placeholder: the trim is not implemented yet, so the window stays normal and
// the gain comes from the N_REF register.
module tdc_trim (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       sample_busy,
  input  logic [9:0] stages,
  output logic       trim_mode,
  output logic [9:0] n_ref_measured,
  output logic       n_ref_valid,
  output logic       done,
  output logic       fail
);

  assign trim_mode      = 1'b0;
  assign n_ref_measured = 10'd0;
  assign n_ref_valid    = 1'b0;
  assign done           = 1'b0;
  assign fail           = 1'b0;

endmodule
