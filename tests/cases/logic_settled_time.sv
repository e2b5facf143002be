`timescale 1ps/1ps

module logic_settled_time;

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

  // windows settling from a large error, with late spikes in some, each logged at time = its index
  initial begin
    int seed, count, cut;
    real target, error, settled;
    string line;
    seed = 7;
    target = 30.0;
    for (int trial = 0; trial < 300; trial++) begin
      plant.clear_log();
      count = 4 + $urandom(seed) % 40;
      seed = seed + 1;
      cut = $urandom % (count + 1);
      for (int i = 0; i < count; i++) begin
        error = (i < cut ? 40.0 : 8.0) + ($urandom % 2000) / 100.0;
        if ($urandom % 13 == 0)
          error = error + 90.0;
        plant.record(($urandom % 2) ? target + error : target - error);
        plant.logged_time[i] = i;
      end
      settled = plant.settled_time(target, 20.0, 8);
      line = $sformatf("settled %.0f %.3f", settled, target);
      for (int i = 0; i < count; i++)
        line = {line, $sformatf(" %.3f", plant.logged_offset[i])};
      $display("%s", line);
    end
    $finish;
  end

endmodule
