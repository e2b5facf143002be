`timescale 1ns/1ps

module codes (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        band_load,
  input  logic [4:0]  band_next,
  input  logic        fine_load,
  input  logic [8:0]  fine_next,
  output logic [4:0]  band,
  output logic [8:0]  fine,
  output logic [15:1] fine_thermometer,
  output logic [4:0]  fine_binary
);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band <= 5'd0;
      fine <= 9'd0;
    end else begin
      if (band_load)
        band <= band_next;
      if (fine_load)
        fine <= fine_next;
    end

  // FINE[8:5] thermometer coded, 32 LSB a segment
  for (genvar segment = 1; segment <= 15; segment++) begin : thermometer
    assign fine_thermometer[segment] = (fine[8:5] >= 4'(segment));
  end

  assign fine_binary = fine[4:0];

endmodule
