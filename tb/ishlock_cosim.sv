`timescale 1ps/1ps

// Bit order of the d_cosim vectors (ports [0:n], so index 0 is the first node
// on the d_cosim line):
//   from_analog   0 ref, 1 rst_n, 2 sign, 3 busy, 4..10 s0..s6, 11..16 ca0..ca5
//   code_bits     0..4 band0..band4, 5..19 t1..t15, 20..24 b0..b4
//   control_bits  0 bias_en, 1 dco_en, 2 ph_en, 3 div_run, 4 tdc_en, 5 tdc_trim,
//                 6 tdc_reset, 7 ratio0, 8 ratio1, 9 lock, 10 cal_fail
// The outputs are split in two vectors because the Icarus shim of d_cosim
// passes each port as one 32-bit word and hangs on a wider one. The shim
// orders inputs before outputs and outputs by declaration, so d_cosim sees
// the 36 outputs as code_bits followed by control_bits.
module ishlock_cosim (
  input  wire [0:16] from_analog,
  output wire [0:24] code_bits,
  output wire [0:10] control_bits
);

  wire        ref_clk = from_analog[0];
  wire        rst_n = from_analog[1];
  wire        tdc_sign = from_analog[2];
  wire        tdc_busy = from_analog[3];
  wire [6:0]  gro_state;
  wire [5:0]  gro_count;

  wire [4:0]  band;
  wire [15:1] fine_thermometer;
  wire [4:0]  fine_binary;
  wire [1:0]  ratio;
  wire [15:0] reg_rdata;
  wire        bias_en, dco_en, ph_en, div_run, tdc_en, tdc_trim, tdc_reset, lock, cal_fail;

  logic       standby = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic       reg_write = 1'b0;

  // presets, every one a plusarg in lower case because ngspice lowers sim_args
  integer band_preset;
  integer fine_preset;
  integer ratio_preset;
  integer n_ref_preset;
  integer target_preset;
  integer kp_a;
  integer kp_b;
  integer ki_c;
  integer ki_d;
  integer release_preset;
  integer awake_preset;

  // A run started in lock has the bias and the ring running from its operating point, so the
  // wrapper shows the enables high and the codes at their presets until the logic, which leaves
  // reset with both low, drives the same values itself. dco_en is shown only once reset is
  // released, because dco_en low is the only reset of the phase path's enable flops. Shown high
  // through the supply ramp, they powered up enabled and the gated phases drove the lane inputs
  // while ph_en was low.
  logic       awake = 1'b0;
  wire  [4:0] band_shown = awake ? band_preset[4:0] : band;
  wire  [4:0] binary_shown = awake ? fine_preset[4:0] : fine_binary;
  wire  [15:1] thermometer_preset;
  wire  [15:1] thermometer_shown = awake ? thermometer_preset : fine_thermometer;

  for (genvar i = 0; i < 7; i++) begin : state_bits
    assign gro_state[i] = from_analog[4 + i];
  end
  for (genvar i = 0; i < 6; i++) begin : count_bits
    assign gro_count[i] = from_analog[11 + i];
  end

  for (genvar i = 0; i < 5; i++) begin : band_out
    assign code_bits[i] = band_shown[i];
    assign code_bits[20 + i] = binary_shown[i];
  end
  for (genvar i = 1; i <= 15; i++) begin : thermometer_out
    assign thermometer_preset[i] = (fine_preset[8:5] >= i);
    assign code_bits[4 + i] = thermometer_shown[i];
  end

  assign control_bits = {bias_en | awake, dco_en | (awake & rst_n), ph_en, div_run, tdc_en, tdc_trim,
                         tdc_reset, ratio[0], ratio[1], lock, cal_fail};

  always @(posedge ref_clk)
    if (awake && bias_en && dco_en && band == band_preset[4:0] && logic_core.fine == fine_preset[8:0])
      awake <= 1'b0;

  ishlock_logic logic_core (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .standby          (standby),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_write        (reg_write),
    .reg_rdata        (reg_rdata),
    .gro_state        (gro_state),
    .gro_count        (gro_count),
    .tdc_sign         (tdc_sign),
    .tdc_busy         (tdc_busy),
    .band             (band),
    .fine_thermometer (fine_thermometer),
    .fine_binary      (fine_binary),
    .bias_en          (bias_en),
    .dco_en           (dco_en),
    .ph_en            (ph_en),
    .div_run          (div_run),
    .tdc_en           (tdc_en),
    .tdc_trim         (tdc_trim),
    .tdc_reset        (tdc_reset),
    .ratio            (ratio),
    .lock             (lock),
    .cal_fail         (cal_fail)
  );

  initial begin
    if (!$value$plusargs("band=%d", band_preset)) $fatal(1, "missing plusarg +band");
    if (!$value$plusargs("fine=%d", fine_preset)) $fatal(1, "missing plusarg +fine");
    if (!$value$plusargs("ratio=%d", ratio_preset)) $fatal(1, "missing plusarg +ratio");
    if (!$value$plusargs("nref=%d", n_ref_preset)) $fatal(1, "missing plusarg +nref");
    if (!$value$plusargs("target=%d", target_preset)) $fatal(1, "missing plusarg +target");
    if (!$value$plusargs("kpa=%d", kp_a)) $fatal(1, "missing plusarg +kpa");
    if (!$value$plusargs("kpb=%d", kp_b)) $fatal(1, "missing plusarg +kpb");
    if (!$value$plusargs("kic=%d", ki_c)) $fatal(1, "missing plusarg +kic");
    if (!$value$plusargs("kid=%d", ki_d)) $fatal(1, "missing plusarg +kid");
    if (!$value$plusargs("release=%d", release_preset)) $fatal(1, "missing plusarg +release");
    if (!$value$plusargs("awake=%d", awake_preset)) $fatal(1, "missing plusarg +awake");
    awake = (awake_preset != 0);
    $display("ishlock_cosim presets band=%0d fine=%0d ratio=%0d nref=%0d target=%0d kpa=%0d kpb=%0d kic=%0d kid=%0d release=%0d",
             band_preset, fine_preset, ratio_preset, n_ref_preset, target_preset,
             kp_a, kp_b, ki_c, ki_d, release_preset);

    // Presets are forced onto the register block's outputs from time zero, so a run spends no
    // reference cycles on register writes and leaves reset straight into a manual start.
    force logic_core.band_preset   = band_preset[4:0];
    force logic_core.fine_preset   = fine_preset[8:0];
    force logic_core.ratio_setting = ratio_preset[1:0];
    force logic_core.n_ref_preset  = n_ref_preset[9:0];
    force logic_core.target        = target_preset[9:0];
    force logic_core.kp_shift_a    = kp_a[3:0];
    force logic_core.kp_shift_b    = kp_b[3:0];
    force logic_core.ki_shift_c    = ki_c[3:0];
    force logic_core.ki_shift_d    = ki_d[3:0];
    force logic_core.release_delay = release_preset[3:0];
    force logic_core.manual        = 1'b1;

    // the ratio is forced at the divider too, so it holds from time zero as the presets do;
    // otherwise the sequencer would show the reset ratio until the start takes the register
    force logic_core.ratio         = ratio_preset[1:0];
    standby = 1'b0;
  end

endmodule
