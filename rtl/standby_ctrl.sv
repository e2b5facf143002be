`timescale 1ns/1ps

// First cut: STANDBY is synchronised and holds the sequencer idle, so every
// exit is a cold start. Code retention, clock gating and the fast wake come
// later; their outputs stay inactive.
module standby_ctrl (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic standby,
  input  logic codes_valid,
  output logic run_request,
  output logic clock_enable,
  output logic hold_codes,
  output logic wake
);

  logic [1:0] standby_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      standby_sync <= 2'b11;
    else
      standby_sync <= {standby_sync[0], standby};

  assign run_request  = !standby_sync[1];
  assign clock_enable = 1'b1;
  assign hold_codes   = 1'b0;
  assign wake         = 1'b0;

endmodule
