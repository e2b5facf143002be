`timescale 1ns/1ps

// latch-based clock gate: the latch is open while the clock is low, so an
// enable that changes in the high phase cannot cut a pulse short
module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  logic enable_latched;

  always_latch
    if (!clock)
      enable_latched = enable;

  assign gated_clock = clock & enable_latched;

endmodule
