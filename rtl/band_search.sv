`timescale 1ns/1ps

// Placeholder: band search is not implemented yet, so it never loads a band
// and never restarts the divider.
module band_search (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        sample_sign,
  input  logic        sample_busy,
  input  logic [9:0]  stages,
  input  logic [4:0]  band,
  output logic        active,
  output logic        band_load,
  output logic [4:0]  band_next,
  output logic        div_restart,
  output logic        done
);

  assign active      = 1'b0;
  assign band_load   = 1'b0;
  assign band_next   = 5'd0;
  assign div_restart = 1'b0;
  assign done        = 1'b0;

endmodule
