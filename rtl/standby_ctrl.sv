`timescale 1ns/1ps

module standby_ctrl (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic standby,
  input  logic parked,
  input  logic gain_settled,
  input  logic lock_gained,
  input  logic codes_clear,
  input  logic ratio_pending,
  output logic run_request,
  output logic standby_synced,
  output logic clock_enable,
  output logic codes_valid
);

  logic [1:0] standby_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      standby_sync <= 2'b11;
    else
      standby_sync <= {standby_sync[0], standby};

  assign standby_synced = standby_sync[1];
  assign run_request    = !standby_synced;

  // the clock stops once the sequencer has parked its outputs low, and runs on
  // while the TDC gain is being formed, so the start after reset keeps its
  // timing whatever STANDBY does
  assign clock_enable = !(standby_synced && parked) || !gain_settled;

  // a RATIO write during standby makes the exit a cold start
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      codes_valid <= 1'b0;
    else if (codes_clear || (standby_synced && ratio_pending))
      codes_valid <= 1'b0;
    else if (lock_gained)
      codes_valid <= 1'b1;

endmodule
