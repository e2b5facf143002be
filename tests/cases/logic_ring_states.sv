`timescale 1ps/1ps

module logic_ring_states;

  logic ref_clk = 1'b0;
  wire [6:0] gro_state;
  wire [5:0] gro_count;
  wire tdc_sign, tdc_busy, div_clk;

  plant plant (
    .ref_clk          (ref_clk),
    .band             (5'd0),
    .fine_thermometer (15'd0),
    .fine_binary      (5'd0),
    .bias_en          (1'b0),
    .dco_en           (1'b0),
    .ph_en            (1'b0),
    .div_run          (1'b0),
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

  // every ring position of the counter's range, parked as a window would leave it
  initial begin
    wait (plant.loaded);
    for (int transitions = 0; transitions < 896; transitions++) begin
      plant.ring = transitions + 0.5;
      plant.show_ring();
      #1;
      $display("ring %0d %b %0d", transitions, gro_state, gro_count);
    end
    $finish;
  end

endmodule
