`timescale 1ps/1ps

module logic_plant_gate;

  logic ref_clk = 1'b0;
  logic ph_en = 1'b0;
  wire [6:0] gro_state;
  wire [5:0] gro_count;
  wire tdc_sign, tdc_busy, div_clk;

  // band 11 at FINE 256, N = 16, the divider running from the first edge
  plant plant (
    .ref_clk          (ref_clk),
    .band             (5'd11),
    .fine_thermometer (15'h00ff),
    .fine_binary      (5'd0),
    .bias_en          (1'b1),
    .dco_en           (1'b1),
    .ph_en            (ph_en),
    .div_run          (1'b1),
    .tdc_en           (1'b0),
    .tdc_trim         (1'b0),
    .tdc_reset        (1'b0),
    .ratio            (2'd2),
    .gro_state        (gro_state),
    .gro_count        (gro_count),
    .tdc_sign         (tdc_sign),
    .tdc_busy         (tdc_busy),
    .div_clk          (div_clk)
  );

  initial begin
    wait (plant.loaded);
    forever #(plant.ref_period_ps / 2.0) ref_clk = ~ref_clk;
  end

  always @(posedge div_clk)
    $display("div %.3f", $realtime);

  // PH_EN rises on a REF edge, as the sequencer's flop drives it
  initial begin
    wait (plant.loaded);
    repeat (24) @(posedge ref_clk);
    ph_en = 1'b1;
    $display("ph_en %.3f", $realtime);
    repeat (24) @(posedge ref_clk);
    $finish;
  end

endmodule
