`timescale 1ps/1ps

// Bit order of the d_cosim vectors (ports [0:n], so index 0 is the first node
// on the d_cosim line):
//   from_analog   0 ref, 1 rst_n, 2 sign, 3 busy, 4..10 s0..s6, 11..16 ca0..ca5,
//                 17..22 cb0..cb5
//   code_bits     0..4 band0..band4, 5..19 t1..t15, 20..24 b0..b4
//   control_bits  0 bias_en, 1 dco_en, 2 ph_en, 3 div_run, 4 tdc_en, 5 tdc_trim,
//                 6 tdc_reset, 7 ratio0, 8 ratio1, 9 lock, 10 cal_fail
// The outputs are split in two vectors because the Icarus shim of d_cosim
// passes each port as one 32-bit word and hangs on a wider one. The shim
// orders inputs before outputs and outputs by declaration, so d_cosim sees
// the 36 outputs as code_bits followed by control_bits.
module ishlock_cosim (
  input  wire [0:22] from_analog,
  output wire [0:24] code_bits,
  output wire [0:10] control_bits
);

  localparam logic [3:0] ADDR_BAND    = 4'd0;
  localparam logic [3:0] ADDR_FINE    = 4'd1;
  localparam logic [3:0] ADDR_RATIO   = 4'd2;
  localparam logic [3:0] ADDR_NREF    = 4'd3;
  localparam logic [3:0] ADDR_TARGET  = 4'd4;
  localparam logic [3:0] ADDR_GAINS   = 4'd5;
  localparam logic [3:0] ADDR_RELEASE = 4'd6;

  wire        ref_clk = from_analog[0];
  wire        rst_n = from_analog[1];
  wire        tdc_sign = from_analog[2];
  wire        tdc_busy = from_analog[3];
  wire [6:0]  gro_state;
  wire [5:0]  gro_count_a;
  wire [5:0]  gro_count_b;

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

  // presets, plusargs in lower case because ngspice lowers sim_args
  integer band_preset = 16;
  integer fine_preset = 256;
  integer ratio_preset = 2;
  integer n_ref_preset = 330;
  integer target_preset = 24;
  integer kp_a = 1;
  integer kp_b = 4;
  integer ki_c = 6;
  integer ki_d = 7;
  integer release_preset = 4;

  for (genvar i = 0; i < 7; i++) begin : state_bits
    assign gro_state[i] = from_analog[4 + i];
  end
  for (genvar i = 0; i < 6; i++) begin : count_bits
    assign gro_count_a[i] = from_analog[11 + i];
    assign gro_count_b[i] = from_analog[17 + i];
  end

  for (genvar i = 0; i < 5; i++) begin : band_out
    assign code_bits[i] = band[i];
    assign code_bits[20 + i] = fine_binary[i];
  end
  for (genvar i = 1; i <= 15; i++) begin : thermometer_out
    assign code_bits[4 + i] = fine_thermometer[i];
  end

  assign control_bits = {bias_en, dco_en, ph_en, div_run, tdc_en, tdc_trim, tdc_reset,
                         ratio[0], ratio[1], lock, cal_fail};

  ishlock_logic logic_core (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .standby          (standby),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_write        (reg_write),
    .reg_rdata        (reg_rdata),
    .gro_state        (gro_state),
    .gro_count_a      (gro_count_a),
    .gro_count_b      (gro_count_b),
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
    void'($value$plusargs("band=%d", band_preset));
    void'($value$plusargs("fine=%d", fine_preset));
    void'($value$plusargs("ratio=%d", ratio_preset));
    void'($value$plusargs("nref=%d", n_ref_preset));
    void'($value$plusargs("target=%d", target_preset));
    void'($value$plusargs("kpa=%d", kp_a));
    void'($value$plusargs("kpb=%d", kp_b));
    void'($value$plusargs("kic=%d", ki_c));
    void'($value$plusargs("kid=%d", ki_d));
    void'($value$plusargs("release=%d", release_preset));
    $display("ishlock_cosim presets band=%0d fine=%0d ratio=%0d nref=%0d target=%0d kpa=%0d kpb=%0d kic=%0d kid=%0d release=%0d",
             band_preset, fine_preset, ratio_preset, n_ref_preset, target_preset,
             kp_a, kp_b, ki_c, ki_d, release_preset);
  end

  task automatic write_register(input logic [3:0] address, input integer value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value[15:0];
    reg_write = 1'b1;
  endtask

  // Hold STANDBY until every preset is written, so the logic leaves idle with
  // the run's codes and the start-up is a cold start. Repeated after each reset.
  always begin
    wait (rst_n === 1'b1);
    repeat (3) @(posedge ref_clk);
    write_register(ADDR_NREF, n_ref_preset);
    write_register(ADDR_BAND, band_preset);
    write_register(ADDR_FINE, fine_preset);
    write_register(ADDR_RATIO, ratio_preset);
    write_register(ADDR_TARGET, target_preset);
    write_register(ADDR_GAINS, (ki_d << 12) | (ki_c << 8) | (kp_b << 4) | kp_a);
    write_register(ADDR_RELEASE, release_preset);
    @(negedge ref_clk);
    reg_write = 1'b0;
    standby = 1'b0;
    $display("%0t ps ishlock_cosim presets written", $time);
    wait (rst_n === 1'b0);
    reg_write = 1'b0;
    standby = 1'b1;
  end

endmodule
